# Rail check of every bench

import re
from pathlib import Path

import pytest

from benches import ngspice

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = sorted((ROOT / "cace" / "templates").glob("*.sch"))
DECKS = sorted((ROOT / "benches" / "decks").glob("*.sp"))
CHECK = re.compile(r"^( *)\* check every node.*?\n(?:\1.*\n)*?\1end\n", re.M)
BANDS = re.compile(r"if vecmax\(v\(\$node\)\) le (\S+) & vecmin\(v\(\$node\)\) ge (\S+)\n")
WRITES = re.compile(r"^ *echo .*(?:\.data|= \$)", re.M)


INCLUDE = re.compile(r"^\.include CACE\{root\}/(benches/decks/\S+)$", re.M)


def plain(text):
    """Control text of a template or deck, with CACE's escapes undone."""
    return text.replace("\\{", "{").replace("\\}", "}")


def source(path):
    """Text of a template or deck, followed by each bench deck that a template includes."""
    text = plain(path.read_text())
    return text + "".join("\n" + (ROOT / name).read_text() for name in INCLUDE.findall(text))


def blocks(path):
    return [match.group(0) for match in CHECK.finditer(source(path))]


@pytest.mark.parametrize("path", TEMPLATES + DECKS, ids=lambda path: path.name)
def test_every_bench_checks_its_nodes(path):
    """Each bench runs the check after its analyses and writes its results only inside the rails."""
    text = source(path)
    found = blocks(path)
    print(f"{path.name}: {len(found)} checks")
    assert found, f"{path.name} has no rail check"
    assert "set outside = 0" in text
    writes = WRITES.findall(text)
    assert writes, f"{path.name} writes no result"
    for write in writes:
        before = text[:text.index(write)]
        guard = re.findall(r"^ *if (.*)$", before, re.M)[-1]
        assert "$outside eq 0" in guard or "($outside eq 0)" in before.rsplit("\nlet ok", 1)[-1], \
            f"{path.name}: '{write.strip()}' is not guarded by the rail check"


def deck(block, volts, control=0):
    """A node at volts through a divider, then the check, then a result only inside the rails.

    The node's name is longer than the column of ngspice's listing, which then joins the colon
    to the name.
    """
    body = "\n".join(line.strip() for line in block.splitlines())
    body = re.sub(r"display > \S+", "display > rails.txt", body)
    body = re.sub(r"grep ': voltage' \S+ \|", "grep ': voltage' rails.txt |", body)
    return f"""* rail check at {volts} V
V1 top 0 {volts}
R1 top node_of_a_long_name_past_the_column 1k
R2 node_of_a_long_name_past_the_column 0 1e12
Vctl ctl_counter 0 {control}
.control
set outside = 0
op
{body}
if $outside eq 0
  echo written
end
.endc
.end
"""


def run(tmp_path, block, volts, listing=True, control=0):
    text = deck(block, volts, control)
    if not listing:
        text = re.sub(r"(?m)^display > .*\n", "", text)
    output = ngspice.run(tmp_path / f"rails_{volts}_{listing}_{control}", text)
    return "written" in output.split("\n")


@pytest.mark.parametrize("path", [ROOT / "cace" / "templates" / "gmr.sch",
                                  ROOT / "benches" / "decks" / "comparator.sp"],
                         ids=lambda path: path.name)
def test_check_just_inside_and_just_past_each_rail(path, tmp_path):
    """A node 10 mV inside either end of the band leaves a result, 10 mV past it none."""
    block = blocks(path)[0]
    high, low = (float(value) for value in BANDS.search(block).groups())
    cases = [(high - 0.01, True), (high + 0.01, False), (low + 0.01, True), (low - 0.01, False)]
    for volts, written in cases:
        got = run(tmp_path, block, f"{volts:.3f}")
        print(f"{path.name}: node at {volts:.3f} V, result {'written' if got else 'withheld'}")
        assert got == written, f"a node at {volts:.3f} V against {low} V to {high} V"


def test_every_check_is_the_same(tmp_path):
    """All checks but the band and the listing's file are one text, so the tests above cover each."""
    forms = set()
    for path in TEMPLATES + DECKS:
        for block in blocks(path):
            text = "\n".join(line.strip() for line in block.splitlines())
            text = re.sub(r"\S*rails\S*\.txt", "LISTING", text)
            text = BANDS.sub("BAND\n", text)
            text = re.sub(r"leaves \S+ V to \S+ V", "leaves BAND", text)
            text = re.sub(r"^\* check every node.*", "* check", text)
            forms.add(text)
    assert len(forms) == 1, "\n\n".join(sorted(forms))


def test_no_listing_withholds_the_result(tmp_path):
    """Where the listing of nodes is missing, no node is read, and the result is withheld."""
    block = blocks(ROOT / "cace" / "templates" / "gmr.sch")[0]
    assert run(tmp_path, block, "0.9")
    assert not run(tmp_path, block, "0.9", listing=False)


def test_bench_signals_are_not_checked(tmp_path):
    """A bench's own signal node (named ctl_) may leave the rails, a circuit node may not."""
    block = blocks(ROOT / "cace" / "templates" / "gmr.sch")[0]
    assert run(tmp_path, block, "0.9", control=11)
    assert not run(tmp_path, block, "11", control=0.9)
