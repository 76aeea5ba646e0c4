# Loop break in a netlist

import pytest

from benches import loopbreak
from benches.loopbreak import BreakError

NETLIST = """* test
.subckt amp vdd vss outp outn
x1 a outp b vss sense
x2 outp outn vdd load
.ends
.subckt sense d g s b
.ends
"""


def test_instance_sees_new_ports():
    text = loopbreak.cut(NETLIST, "amp", "x1", {"outp": "sp"}, "amp_loop")
    assert ".subckt amp_loop vdd vss outp outn sp" in text
    assert "x1 a sp b vss sense" in text
    assert "x2 outp outn vdd load" in text
    assert ".subckt sense d g s b" in text


@pytest.mark.parametrize("subckt, instance, pins, message", [
    ("nokit", "x1", {"outp": "sp"}, "found 0 times"),
    ("amp", "x9", {"outp": "sp"}, "found 0 times in 'amp'"),
    ("amp", "x1", {"outn": "sn"}, "does not connect to net 'outn'"),
    ("amp", "x1", {"outp": "outn"}, "is a port of 'amp' already"),
])
def test_wrong_break_fails(subckt, instance, pins, message):
    with pytest.raises(BreakError, match=message):
        loopbreak.cut(NETLIST, subckt, instance, pins, "amp_loop")


def test_unclosed_subckt_fails():
    with pytest.raises(BreakError, match="no .ends"):
        loopbreak.cut(NETLIST.replace(".ends\n.subckt sense", ".subckt sense", 1).replace(".ends\n", ""),
                      "amp", "x1", {"outp": "sp"}, "amp_loop")


def test_plan_file(tmp_path):
    path = tmp_path / "plan"
    path.write_text("# loop\nsubckt amp\nname amp_loop\ninstance x1\npin outp sp\n")
    assert loopbreak.read_plan(path) == {"subckt": "amp", "name": "amp_loop", "instance": "x1",
                                         "pins": {"outp": "sp"}}
    path.write_text("subckt amp\nname amp_loop\ninstance x1\npin outp\n")
    with pytest.raises(BreakError, match="plan:4: cannot read"):
        loopbreak.read_plan(path)
    path.write_text("subckt amp\nname amp_loop\ninstance x1\n")
    with pytest.raises(BreakError, match="no 'pin' line"):
        loopbreak.read_plan(path)
    with pytest.raises(BreakError, match="cannot read"):
        loopbreak.read_plan(tmp_path / "missing")


def test_command_writes_the_copy(tmp_path, capsys):
    plan = tmp_path / "plan"
    plan.write_text("subckt amp\nname amp_loop\ninstance x1\npin outp sp\n")
    source = tmp_path / "in.spice"
    source.write_text(NETLIST)
    assert loopbreak.main([str(plan), str(source), str(tmp_path / "out.spice")]) == 0
    assert "x1 a sp b vss sense" in (tmp_path / "out.spice").read_text()
    assert loopbreak.main([str(plan), str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "loopbreak:" in capsys.readouterr().err
