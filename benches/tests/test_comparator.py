# Comparator datasheet against hand calculations and second simulations

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
import yaml

from benches import ngspice

ROOT = Path(__file__).resolve().parents[2]
SHEET = ROOT / "cace" / "comparator.yaml"
TEMPLATES = ROOT / "cace" / "templates"
NETLIST = ROOT / "build" / "extracted" / "comparator.spice"
DECK = ROOT / "benches" / "decks" / "comparator.sp"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module", autouse=True)
def extracted():
    """The layout's netlist as signoff extracts it, which the datasheet characterises."""
    print("\nextracting the comparator's layout")
    subprocess.run(["signoff", "extract", "signoff/bamres.toml", "comparator"], cwd=ROOT, check=True)
    assert NETLIST.exists(), NETLIST


def sheet():
    return yaml.safe_load(SHEET.read_text())


def defaults():
    values = {name: spec["typical"] for name, spec in sheet()["default_conditions"].items()}
    values.update(PDK_ROOT=pdk_root(), PDK="sky130A")
    return values


def pdk_root():
    from sizing.kit import read_kit
    return read_kit().combined_library.parents[3]


def render(template, values):
    """Plain deck from the code block of a CACE template."""
    text = (TEMPLATES / template).read_text()
    code = text[text.index('value=".lib') + len('value="'):text.rindex('"}')]
    code = code.replace("\\{", "{").replace("\\}", "}")
    return "* rendered " + template + "\n" + re.sub(r"CACE\{(\w+)\}", lambda match: str(values[match.group(1)]), code) \
        + "\n.end\n"


def header(values):
    """Models, the flip-flop library and the extracted netlist at tt and 27 C."""
    return (f"* comparator at tt and 27 C\n"
            f".lib {values['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".include {values['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            f".include {NETLIST}\n.temp 27\n")


@pytest.fixture(scope="module")
def decision(tmp_path_factory):
    """The datasheet's decision bench at tt and 27 C on the extracted netlist, as {result: value}."""
    folder = tmp_path_factory.mktemp("comparator_tran")
    dut = folder / "root" / "build" / "cace" / "comparator" / "dut"
    dut.mkdir(parents=True)
    shutil.copy(NETLIST, dut / "comparator_extracted_27.spice")
    values = defaults()
    values.update(root=folder / "root", simpath=folder / "run", filename="tran", N=0)
    ngspice.run(folder / "run", render("comparator_tran.sch", values))
    fields = [float(field) for field in (folder / "run" / "tran_0.data").read_text().split()]
    names = sheet()["parameters"]["decision"]["tool"]["ngspice"]["variables"]
    assert len(fields) == len(names), fields
    print("\n" + ", ".join(f"{name} {value:.4g}" for name, value in zip(names, fields)))
    return dict(zip(names, fields))


def cross_coupled(netlist):
    """Instance paths and models of the nfet and the pfet of the cross-coupled pair that drive on."""
    top = re.search(r"^\.subckt comparator .*?\n(.*?)^\.ends", netlist, re.M | re.S).group(1)
    found = []
    for line in top.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        if gate == "op" and {drain, source} in ({"on", "p"}, {"on", "vdd"}):
            found.append((f"xdut.{words[0]}".lower(), model))
    return found


def test_tau_against_hand_calculation(decision, tmp_path):
    """The fitted time constant against C/gm of the cross-coupled pair at its metastable point.

    With clk high and equal inputs the operating point is the metastable one (on = op). gm is
    the sum of the nfet and pfet gm on node on, and C the capacitance of on against a
    differential test current at 1 GHz.
    """
    values = defaults()
    devices = cross_coupled(NETLIST.read_text())
    assert sorted(model for path, model in devices) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"], devices
    gm = " + ".join(f"@m.{path}.m{model}[gm]" for path, model in devices)
    deck = header(values) + f"""
Vdd vdd 0 1.8
Vclk clk 0 1.8
Vp inp 0 0.9
Vn inn 0 0.9
xdut vdd 0 inp inn clk q qb comparator
Xfp 0 q 0 0 vdd vdd fpq fpqn sky130_fd_sc_hd__dfxbp_1
Xfn 0 qb 0 0 vdd vdd fnq fnqn sky130_fd_sc_hd__dfxbp_1
Iap 0 xdut.on dc 0 ac 1
Ian 0 xdut.op dc 0 ac 1 180
.control
set num_threads=1
op
let gm = {gm}
echo hand on $&v(xdut.on) op $&v(xdut.op) gm $&gm
ac lin 1 1e9 1e9
let c = imag(1 / v(xdut.on)) / (2 * pi * 1e9)
echo hand c $&c
.endc
.end
"""
    output = ngspice.run(tmp_path / "hand", deck)
    on, op, gm = map(float, re.search(r"^hand on (\S+) op (\S+) gm (\S+)", output, re.M).groups())
    capacitance = float(re.search(r"^hand c (\S+)", output, re.M).group(1))
    hand = capacitance / gm * 1e12
    ratio = decision["tau"] / hand
    print(f"on {on:.3f} V, op {op:.3f} V, gm {gm * 1e6:.1f} uS, C {capacitance * 1e15:.2f} fF: "
          f"C/gm {hand:.1f} ps against {decision['tau']:.1f} ps fitted, ratio {ratio:.2f}")
    assert on == pytest.approx(op, abs=1e-3), (on, op)
    assert 0.5 < ratio < 2, f"tau {decision['tau']:.1f} ps against C/gm {hand:.1f} ps"


def test_smallest_input_from_the_dr_row(decision):
    """v_min of the bench against the derivation written out here."""
    values = defaults()
    rate = values["osr"] / 2 / 10 ** ((values["dr"] + values["margin"]) / 10)
    density = 1 / (math.sqrt(2 * math.pi) * values["vy_rms"])
    vmin = rate / (2 * density) * 1e9
    print(f"rate {rate:.3g} per period, density {density:.1f} per volt, v_min {vmin:.3f} nV, "
          f"bench {decision['v_min']:.3f} nV")
    assert decision["v_min"] == pytest.approx(vmin, rel=1e-3)
    assert decision["delay_min"] == pytest.approx(
        decision["delay_1n"] + decision["tau"] * 1e-3 * math.log(1e-9 / (vmin * 1e-9)), rel=1e-3)


def test_delay_against_a_single_decision(decision, tmp_path):
    """The delay at 10 mV against one decision from the operating point, each output timed alone."""
    values = defaults()
    deck = header(values) + """
Vdd vdd 0 1.8
Vclk clk 0 pulse(0 1.8 5n 100p 100p 20n 50n)
Vp inp 0 0.905
Vn inn 0 0.895
xdut vdd 0 inp inn clk q qb comparator
Xfp 0 q 0 0 vdd vdd fpq fpqn sky130_fd_sc_hd__dfxbp_1
Xfn 0 qb 0 0 vdd vdd fnq fnqn sky130_fd_sc_hd__dfxbp_1
.ic v(q)=0 v(qb)=1.8
.control
set num_threads=1
tran 2p 10n 0 10p
meas tran up trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1
meas tran down trig v(clk) val=0.9 rise=1 targ v(qb) val=0.9 fall=1
echo single $&up $&down
.endc
.end
"""
    output = ngspice.run(tmp_path / "single", deck)
    up, down = map(float, re.search(r"^single (\S+) (\S+)", output, re.M).groups())
    later = max(up, down) * 1e9
    print(f"q rises {up * 1e9:.4f} ns, qb falls {down * 1e9:.4f} ns after the edge; "
          f"bench {decision['delay_10m']:.4f} ns")
    assert decision["delay_10m"] == pytest.approx(later, rel=0.05)


def test_kick_against_a_series_capacitor(decision, tmp_path):
    """The common kick at 10 mV against the step it leaves on 10 pF in series with each input."""
    values = defaults()
    deck = header(values) + """
Vdd vdd 0 1.8
Vclk clk 0 pulse(0 1.8 5n 100p 100p 24.3n 48.83n)
Vp sp 0 0.905
Vn sn 0 0.895
Cp sp inp 10p
Cn sn inn 10p
Rp sp inp 1e12
Rn sn inn 1e12
Ctwo inp inn 474f
xdut vdd 0 inp inn clk q qb comparator
Xfp 0 q 0 0 vdd vdd fpq fpqn sky130_fd_sc_hd__dfxbp_1
Xfn 0 qb 0 0 vdd vdd fnq fnqn sky130_fd_sc_hd__dfxbp_1
.control
set num_threads=1
tran 2p 25n 0 20p
meas tran before find v(inp) at=4.9n
meas tran after find v(inp) at=25n
meas tran beforen find v(inn) at=4.9n
meas tran aftern find v(inn) at=25n
let common = 0.5 * ((after - before) + (aftern - beforen))
echo series $&common
.endc
.end
"""
    output = ngspice.run(tmp_path / "series", deck)
    common = float(re.search(r"^series (\S+)", output, re.M).group(1))
    # charge left on each input by the comparator, C2 carrying none of the common part
    charge = common * 10e-12 * 1e15
    print(f"common step {common * 1e3:.3f} mV on 10 pF, {charge:.2f} fC; bench {decision['kick_cm_10m']:.2f} fC")
    assert decision["kick_cm_10m"] == pytest.approx(charge, rel=0.15)


def test_deck_refuses_a_comparator_of_the_wrong_sense(tmp_path):
    """The sign-off bench writes no figure for a comparator whose q follows inn."""
    values = defaults()
    swapped = NETLIST.read_text().replace(".subckt comparator ", ".subckt comparator_layout ", 1)
    deck = DECK.read_text().split("\n", 1)[1]
    text = (f"* comparator bench on a comparator of the wrong sense\n"
            f".lib {values['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".include {values['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            f".temp 27\n.param vdd=1.8\n{swapped}\n"
            f".subckt comparator vdd vss inp inn clk q qb\n"
            f"xlayout vdd vss inp inn clk qb q comparator_layout\n.ends\n{deck}")
    # The trip point search runs away with the sense flipped, so the measures
    # may fail outright, which ngspice reports as an error
    try:
        output = ngspice.run(tmp_path / "wrong", text)
    except ngspice.NgspiceError:
        output = (tmp_path / "wrong" / "deck.sp.out").read_text()
    print(output[-800:])
    assert "decided the wrong way" in output or "out of interval" in output
    assert "delay_min_ns =" not in output and "kick_diff_fc =" not in output
