# Temperature correction tests

import dataclasses
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import ngspice
from benches.tempco import TempcoError, body_length_offset, correct, read_netlist, spice_number
from sizing.kit import CORNERS
from sizing.tests.scratch_kit import kit_copy

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "tempco-runs"
CASES = ROOT / "tests" / "cases" / "tempco"
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 125.0}
STRIP = "sky130_fd_pr__res_xhigh_po_0p35 l=200"
# The correction also opens the res_xhigh_po card of the rescap tree
RESISTOR_CARDS = ["rescap/sky130_fd_pr__model__res.model.spice"]
LENGTH = re.compile(r"(?<![^\s+])[lL]\s*=\s*([^\s=]+)")

def run_ngspice(name, deck):
    """Run a deck in its own folder under build/tempco-runs and return its output."""
    return ngspice.run(RUNS / name, deck)


def read_strips(name, kit, section, strips):
    """Resistance of every strip at every test temperature, as {(strip, temperature): ohm}."""
    sources = "".join(f"v{strip} n{strip} 0 1.0\n{text}" for strip, text in strips.items())
    vectors = " ".join(f"r{strip}" for strip in strips)
    measures = "\n".join(f"let r{strip} = -v(n{strip})/i(v{strip})" for strip in strips)
    deck = f"""* res_xhigh_po strips over temperature
.lib {kit.combined_library} {section}
{sources}
.control
set num_threads=1
set numdgt=9
foreach t {' '.join(f'{t:g}' for t in TEMPERATURES.values())}
option temp=$t
op
{measures}
echo "temperature $t"
print {vectors}
end
.endc
.end
"""
    output = run_ngspice(name, deck)
    readings = {}
    blocks = re.split(r"^temperature (\S+)\s*$", output, flags=re.M)
    for temperature, text in zip(blocks[1::2], blocks[2::2]):
        for strip in strips:
            found = re.search(rf"^r{strip} = (\S+)", text, re.M)
            if found:
                readings[strip, float(temperature)] = float(found.group(1))
    expected = len(strips) * len(TEMPERATURES)
    assert len(readings) == expected, f"{name}: {len(readings)} of {expected} readings:\n{output}"
    return readings


def strip_line(strip):
    return f"x{strip} n{strip} 0 0 {STRIP}\n"


def lengths(line):
    return [spice_number(value) for value in LENGTH.findall(line)]


# Library in use

def test_combined_library_reads_flat(kit):
    readings = read_strips("flat", kit, "tt", {"flat": strip_line("flat")})
    room = readings["flat", 27.0]
    drift = {t: readings["flat", t] / room - 1.0 for t in TEMPERATURES.values()}
    print("\ncombined tt, uncorrected: "
          + ", ".join(f"{t:g} C {readings['flat', t]:.6e} ohm" for t in TEMPERATURES.values()))
    assert max(abs(value) for value in drift.values()) < 1e-3, (
        f"a 0.35 x 200 um res_xhigh_po drifts {drift} against 27 C, so the kit now applies "
        f"the body's temperature coefficients itself and the correction would count twice")


# Kit factor

def test_xhigh_factor(kit):
    for corner in CORNERS:
        assert kit.xhigh_factor(kit.body_tnom, corner) == 1.0, corner
        for temperature in TEMPERATURES.values():
            ratio = kit.xhigh_factor(temperature, corner) / kit.xhigh_factor(27.0, corner)
            expected = kit.xhigh_ratio(temperature, corner)
            assert ratio == pytest.approx(expected, rel=1e-12), (corner, temperature, ratio, expected)
    hot = kit.xhigh_factor(125.0)
    print(f"\nnom: factor at 125 C {hot:.6f}, at -40 C {kit.xhigh_factor(-40.0):.6f}")
    assert hot == pytest.approx(1.0 - 2.47e-3 * 100.0 + 2.7e-6 * 100.0 ** 2, rel=1e-12), hot
    with pytest.raises(ValueError, match="unknown corner"):
        kit.xhigh_factor(27.0, "typical")


def test_body_length_offset(kit):
    offset = body_length_offset(kit)
    print(f"\nleff = l - {offset:g} um")
    assert offset == pytest.approx(0.0592, rel=1e-12), offset


# Corrected strips in ngspice

@pytest.mark.parametrize("corner, section", [("nom", "tt"), ("high", "hh")])
def test_corrected_strip_follows_card(kit, corner, section):
    assert section in kit.sections[f"parameters_res_{corner}.spice"], kit.sections
    strips = {"flat": strip_line("flat")}
    for strip, temperature in TEMPERATURES.items():
        strips[strip], count = correct(strip_line(strip), temperature, corner, kit)
        assert count == 1, f"{strip}: {count} instances scaled"
    readings = read_strips(f"strip-{section}", kit, section, strips)
    print(f"\n{section}, rs {kit.xhigh_rs[corner]:g}: corrected R(27) = "
          f"{readings['room', 27.0]:.6e} ohm, flat {readings['flat', 27.0]:.6e} ohm")

    # Compare each corrected strip with the flat one, which reads the card's value at tnom
    for strip, temperature in TEMPERATURES.items():
        simulated = readings[strip, temperature] / readings["flat", temperature]
        factor = kit.xhigh_factor(temperature, corner)
        print(f"{temperature:g} C: corrected over flat {simulated:.5f}, card factor {factor:.5f}")
        assert abs(simulated / factor - 1.0) < 1e-3, (
            f"{section} {temperature:g} C: corrected over flat {simulated:.5f} against {factor:.5f}")

    # Read each strip at the temperature it was corrected for
    room = readings["room", 27.0]
    for strip, temperature in TEMPERATURES.items():
        simulated = readings[strip, temperature] / room
        card = kit.xhigh_ratio(temperature, corner)
        print(f"{temperature:g} C: simulated R(T)/R(27) {simulated:.5f}, card {card:.5f}")
        assert abs(simulated / card - 1.0) < 0.01, (
            f"{section} {temperature:g} C: simulated {simulated:.5f} against card {card:.5f}")
    if corner == "nom":
        for strip, hand in (("cold", 1.178), ("hot", 0.784)):
            simulated = readings[strip, TEMPERATURES[strip]] / room
            assert abs(simulated / hand - 1.0) < 0.005, (
                f"{TEMPERATURES[strip]:g} C: simulated {simulated:.5f} against {hand}")


# Netlist rewriting

@pytest.mark.parametrize("temperature, corner", [(125.0, "nom"), (-40.0, "low")])
def test_mixed_netlist(kit, temperature, corner):
    source = (CASES / "mixed.spice").read_text()
    text, count = correct(source, temperature, corner, kit)
    factor = kit.xhigh_factor(temperature, corner)
    offset = body_length_offset(kit)
    print(f"\n{temperature:g} C {corner}: {count} instances, factor {factor:.6f}")
    print(text)
    assert count == 3, f"{count} instances scaled, expected 3"

    # Expect the header first, then the case with only the xhigh lengths changed
    header, *lines = text.splitlines()
    original = source.splitlines()
    assert header.startswith("* tempco:") and f"{factor:.6f}" in header, header
    assert len(lines) == len(original), f"{len(lines)} lines against {len(original)}"
    changed = ("XR1 ", "+ L = ", "xr5 ")
    for old, new in zip(original, lines):
        if not old.startswith(changed):
            assert new == old, f"'{old}' became '{new}'"
            continue
        assert LENGTH.sub("l=#", new) == LENGTH.sub("l=#", old), f"'{old}' became '{new}'"
        (old_length,), (new_length,) = lengths(old), lengths(new)
        scale = (new_length - offset) / (old_length - offset)
        assert scale == pytest.approx(factor, rel=1e-8), f"'{old}' became '{new}', {scale:.8f}"


@pytest.mark.parametrize("line, length", [
    pytest.param("XRS2 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=981.64", 981.64, id="bamres"),
    pytest.param("X14 n4 n3 vss sky130_fd_pr__res_xhigh_po_0p35 l=1.96328k", 1963.28, id="magic"),
    pytest.param("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 L=200 mult=1 m=1", 200.0, id="xschem"),
    pytest.param("xr1 a b vss sky130_fd_pr__res_xhigh_po_5p73 params: l=0.0593", 0.0593,
                 id="past-offset"),
])
def test_netlist_styles(kit, line, length):
    text, count = correct(line + "\n", 125.0, "nom", kit)
    first, header = text.splitlines()
    offset = body_length_offset(kit)
    (scaled,) = lengths(first)
    print(f"\n{line} -> {first}")
    assert count == 1 and header.startswith("* tempco: 1 "), text
    assert scaled == pytest.approx(offset + (length - offset) * 0.78, rel=1e-9), first


def test_deck_title_kept(kit):
    deck = (f"resistor strip deck\n.lib {kit.combined_library} tt\n.temp 125\n"
            f".options temp=125 reltol=1e-4\nxr a 0 0 {STRIP}\n.end\n")
    text, count = correct(deck, 125.0, "nom", kit)
    lines = text.splitlines()
    print(f"\n{lines[:2]}")
    assert count == 1, text
    assert lines[0] == "resistor strip deck" and lines[1].startswith("* tempco:"), text


@pytest.mark.parametrize("netlist, message", [
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l={lr}\n", "cannot read the length",
                 id="parameter"),
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=200um\n", "unknown suffix", id="suffix"),
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=\n", "cannot read the length",
                 id="empty"),
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po w=0.35\n", "has no l", id="no-length"),
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=200\n+ l=300\n", "gives l 2 times",
                 id="two-lengths"),
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=0.0592\n", "not longer than",
                 id="at-offset"),
    pytest.param("xr a b 0 sky130_fd_pr__res_xhigh_po_0p50 l=200\n", "not a res_xhigh_po variant",
                 id="variant"),
    pytest.param("* tempco: done before\nxr a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=200\n",
                 "already corrected", id="twice"),
    pytest.param("deck\n.temp 27\n", "sets 27 C, not 125 C", id="temp"),
    pytest.param("deck\n.option temp=125.001\n", "sets 125.001 C, not 125 C", id="option-temp"),
    pytest.param("deck\n.temp hot\n", "cannot read the temperature", id="garbled-temp"),
    pytest.param("deck\n.lib NGSPICE tt\n", "count twice", id="ngspice-library"),
])
def test_netlist_refused(kit, netlist, message):
    netlist = netlist.replace("NGSPICE", str(kit.ngspice_library))
    with pytest.raises(TempcoError, match=re.escape(message)) as error:
        correct(netlist, 125.0, "nom", kit)
    print(f"\n{error.value}")
    assert "\n" not in str(error.value), str(error.value)


@pytest.mark.parametrize("temperature, corner, message", [
    (27.0, "typical", "unknown corner 'typical'"),
    (27.0, "NOM", "unknown corner 'NOM'"),
    (float("nan"), "nom", "not a finite number"),
    ("27", "nom", "not a finite number"),
])
def test_arguments_refused(kit, temperature, corner, message):
    with pytest.raises(TempcoError, match=re.escape(message)) as error:
        correct(strip_line("x"), temperature, corner, kit)
    print(f"\n{error.value}")


def test_factor_past_zero(kit):
    linear = dataclasses.replace(kit, body_tc2=0.0)
    text, count = correct(strip_line("x"), 429.0, "nom", linear)
    print(f"\n429 C without tc2: {text.splitlines()[0]}")
    assert count == 1, text
    with pytest.raises(TempcoError, match="is not positive") as error:
        correct(strip_line("x"), 430.0, "nom", linear)
    print(f"430 C without tc2: {error.value}")


def test_other_devices_only(kit):
    netlist = "* r\nXR3 c d vss sky130_fd_pr__res_high_po_0p35 L=149.795\n"
    text, count = correct(netlist, -40.0, "high", kit)
    print(f"\n{text}")
    assert count == 0 and text.splitlines()[1:] == netlist.splitlines(), text
    assert text.startswith("* tempco: 0 "), text


# Kit failures

@pytest.mark.parametrize("file, pattern, replacement, message", [
    pytest.param(None, None, None, None, id="intact"),
    pytest.param("continuous/models_resistors.spice", None, None,
                 "models_resistors.spice: file not found", id="no-models"),
    pytest.param("rescap/sky130_fd_pr__model__res.model.spice", None, None,
                 "sky130_fd_pr__model__res.model.spice: cannot read", id="no-variants"),
    pytest.param("continuous/models_resistors.spice", r"resbody r tc1 = \{[^}]*\} ", "resbody r ",
                 "resbody has no tc1", id="no-tc1"),
    pytest.param("continuous/models_resistors.spice", r"leff = \{l-", "leff = {2*l-",
                 "is not l less an offset", id="leff"),
    pytest.param("continuous/models_resistors.spice", r"rbody0 = \{(\w+)\*leff", r"rbody0 = {\1*(leff+1)",
                 "is not sw_sky130_fd_pr__res_xhigh_po_rs*leff/(width)", id="rbody0"),
    pytest.param("continuous/models_resistors.spice", r"rhead0 = \{188.2/", "rhead0 = {188.2*l/",
                 "depends on l", id="rhead0"),
    pytest.param("continuous/models_resistors.spice", r"resbody r = \{rbody\*", "resbody r = {rhead*",
                 "the body instance rbody does not scale rbody", id="body-instance"),
    pytest.param("rescap/sky130_fd_pr__model__res.model.spice",
                 r"(sky130_fd_pr__res_xhigh_po l=)l( w=0.69)", r"\g<1>1\2",
                 "sky130_fd_pr__res_xhigh_po_0p69 does not pass l", id="variant-length"),
])
def test_damaged_kit(tmp_path, monkeypatch, kit, file, pattern, replacement, message):
    target = kit_copy(tmp_path, kit, extra=RESISTOR_CARDS)
    monkeypatch.setenv("PDK_ROOT", str(target.parent))
    if file is None:
        text, count = correct(strip_line("x"), 27.0, "nom")
        print(f"\nscratch kit: {text.splitlines()[0]}")
        assert count == 1, text
        return
    path = target / "libs.tech" / "combined" / file
    if pattern is None:
        path.unlink()
    else:
        damaged, changes = re.subn(pattern, replacement, path.read_text(), count=1)
        assert changes == 1, f"{file}: nothing matched {pattern}"
        path.write_text(damaged)
    with pytest.raises(TempcoError, match=re.escape(message)) as error:
        correct(strip_line("x"), 27.0, "nom")
    print(f"\n{error.value}")
    assert "\n" not in str(error.value), str(error.value)


def test_no_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TempcoError, match="sky130.lib.spice: file not found") as error:
        correct(strip_line("x"), 27.0)
    print(f"\n{error.value}")


# Input files

@pytest.mark.parametrize("name, content, message", [
    ("missing.spice", None, "cannot read (No such file or directory)"),
    ("folder", "folder", "cannot read (Is a directory)"),
    ("binary.spice", b"xr a b 0 \0\0", "not a text file"),
    ("latin.spice", b"* r\xe9sistance\n", "not UTF-8 text"),
])
def test_unreadable_input(tmp_path, name, content, message):
    path = tmp_path / name
    if content == "folder":
        path.mkdir()
    elif content is not None:
        path.write_bytes(content)
    with pytest.raises(TempcoError, match=re.escape(message)) as error:
        read_netlist(path)
    print(f"\n{error.value}")


# Command

def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "benches.tempco", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"\nexit {result.returncode}: {result.stdout}{result.stderr}")
    return result


def test_command(kit):
    output = RUNS / "command" / "mixed.spice"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    result = run_command("--temp", 125, "--res", "nom", CASES / "mixed.spice", output)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and result.stderr == "", (lines, result.stderr)
    assert re.match(r"tempco: scaled 3 \S+ instances by 0\.780000 for 125 C", lines[0]), lines[0]
    assert output.read_text().startswith("* tempco: 3 "), output.read_text()


@pytest.mark.parametrize("arguments, message", [
    (["--temp", "27", "--res", "typical", CASES / "mixed.spice"], "unknown corner 'typical'"),
    (["--temp", "27", "--res", "nom", CASES / "missing.spice"], "missing.spice: cannot read"),
    (["--temp", "warm", "--res", "nom", CASES / "mixed.spice"], "temperature 'warm' is not a number"),
])
def test_command_refused(tmp_path, arguments, message):
    output = tmp_path / "out.spice"
    result = run_command(*arguments, output)
    lines = result.stderr.splitlines()
    assert result.returncode == 1, f"exit {result.returncode}"
    assert len(lines) == 1 and lines[0].startswith("tempco: ") and message in lines[0], lines
    assert result.stdout == "" and not output.exists(), result.stdout
