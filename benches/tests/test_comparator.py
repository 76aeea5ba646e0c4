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
    (folder / "root" / "benches" / "decks").mkdir(parents=True)
    shutil.copy(DECK, folder / "root" / "benches" / "decks" / DECK.name)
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


MODEL = ROOT / "tests" / "cases" / "comparator_model.sp"


def run_deck(folder, model):
    """The sign-off bench on a comparator netlist at tt and 27 C; its output, or None on a failed run."""
    values = defaults()
    deck = DECK.read_text().split("\n", 1)[1]
    text = (f"* comparator bench at tt and 27 C\n"
            f".lib {values['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".include {values['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n"
            f".temp 27\n.param vdd=1.8\n{model}\n{deck}")
    try:
        return ngspice.run(folder, text)
    except ngspice.NgspiceError:
        return None


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def model_delay(v, th, tau=200e-12, gain=10, tlatch=20e-12):
    """Delay of the behavioural model from the clock edge to the output latched at th."""
    s0 = gain * v
    return tau * math.log(th / s0) + tau / 2 * math.log((1 - s0 * s0) / (1 - th * th)) + tlatch * math.log(2)


@pytest.mark.parametrize("th_q, th_qb, qplus, qminus", [(0.5, 0.7, "3f", "1f"), (0.7, 0.5, "1f", "3f")],
                         ids=["qb_later_plus_kick", "q_later_minus_kick"])
def test_deck_against_a_model_of_known_delay_and_kick(tmp_path, th_q, th_qb, qplus, qminus):
    """The sign-off bench on a behavioural comparator, with each figure worked out by hand.

    The later output latches at 0.7 of full regeneration, whichever of q and qb it is, and the
    larger differential kick (1.5 fC) comes with one sign or the other.
    """
    model = MODEL.read_text().replace("th_q=0.5 th_qb=0.7 qbase=8f qplus=3f qminus=1f",
                                      f"th_q={th_q} th_qb={th_qb} qbase=8f qplus={qplus} qminus={qminus}")
    output = run_deck(tmp_path / "model", model)
    assert output is not None, "the bench failed on the behavioural comparator"
    bench = figures(output)
    print(bench)

    # The model's trip point is 0, so the bench's estimate shortens the input of one sign
    trip = abs(bench["trip_mv"]) * 1e-3
    assert trip < 2e-6, trip
    levels = [10e-3, 1e-3, 100e-6, 10e-6]
    delays = [model_delay(v - trip, 0.7) for v in levels]
    x = [math.log(1 / v) for v in levels[1:]]
    y = delays[1:]
    mx, my = sum(x) / 3, sum(y) / 3
    tau = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sum((a - mx) ** 2 for a in x)
    vmin = defaults()["osr"] / 2 / 10 ** ((80 + 10) / 10) / (2 / (math.sqrt(2 * math.pi) * 2.08e-3))
    atmin = delays[3] + tau * math.log(10e-6 / vmin)
    print(f"hand: {delays[0] * 1e9:.4f} and {delays[3] * 1e9:.4f} ns, tau {tau * 1e12:.2f} ps, "
          f"{atmin * 1e9:.4f} ns at v_min")
    assert bench["delay_10m_ns"] == pytest.approx(delays[0] * 1e9, rel=0.01)
    assert bench["delay_10u_ns"] == pytest.approx(delays[3] * 1e9, rel=0.01)
    assert bench["tau_ps"] == pytest.approx(tau * 1e12, rel=0.02)
    assert bench["delay_min_ns"] == pytest.approx(atmin * 1e9, rel=0.01)
    assert bench["kick_diff_fc"] == pytest.approx(1.5, rel=0.02)
    assert bench["kick_common_fc"] == pytest.approx(-9.5, rel=0.02)
    assert bench["idd_ua"] == pytest.approx(4.5, rel=0.01)


def test_deck_refuses_a_comparator_of_the_wrong_sense(tmp_path):
    """The sign-off bench writes no figure for a comparator whose q follows inn."""
    model = MODEL.read_text().replace(".subckt comparator ", ".subckt comparator_right ", 1)
    model += ("\n.subckt comparator vdd vss inp inn clk q qb\n"
              "xright vdd vss inp inn clk qb q comparator_right\n.ends\n")

    # The trip point search runs away with the sense flipped, so the measures
    # may fail outright, which ngspice reports as an error
    output = run_deck(tmp_path / "wrong", model)
    if output is None:
        output = (tmp_path / "wrong" / "deck.sp.out").read_text()
    print(output[-800:])
    assert "decided the wrong way" in output or "out of interval" in output
    assert "delay_min_ns =" not in output and "kick_diff_fc =" not in output
