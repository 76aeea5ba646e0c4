# Tests of the sizing choice

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from sizing import design, mna, noise
from sizing.kit import KitError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


@pytest.fixture(scope="module")
def values():
    return mna.design(design.F0, design.Q_TARGET, design.OMEGA_Z, 1.2e6, design.GM_RP, 40e6)


UNITS = {"C1": 25.0, "C2": 7.5, "C3": 12.0}


def result(dr=90.0, vx=0.010, vy=0.3, area=100.0):
    return {"noise": {"dr_db": dr}, "swing_half": {"vx_peak": vx}, "swing_full": {"vy_peak": vy},
            "area": area}


def test_budgets_at_and_just_past_each_limit():
    limit = design.DR_MIN + design.DR_MARGIN
    cases = {
        "dr at limit": (result(dr=limit), []),
        "dr just below": (result(dr=limit - 0.01), ["DR"]),
        "vx at limit": (result(vx=design.VX_PEAK_MAX), []),
        "vx just above": (result(vx=design.VX_PEAK_MAX + 1e-5), ["vx"]),
        "vy at limit": (result(vy=design.VY_PEAK_MAX), []),
        "vy just above": (result(vy=design.VY_PEAK_MAX + 1e-4), ["vy"]),
    }
    for name, (case, expected) in cases.items():
        found = [reason.split()[0] for reason in design.failures(case)]
        print(f"{name}: {design.failures(case)}")
        assert found == expected, f"{name}: {found}"


def test_choice_takes_the_smallest_meeting_candidate_in_either_order():
    small = dict(result(area=100.0), failures=[])
    large = dict(result(area=200.0), failures=[])
    smaller_failing = dict(result(area=50.0), failures=["DR 80.0 dB"])
    for order in ([small, large, smaller_failing], [smaller_failing, large, small]):
        assert design.choose(order) is small
    with pytest.raises(design.SizingError):
        design.choose([smaller_failing])


def test_worst_of_a_held_table_in_either_order():
    one = {"rows": {27.0: {"f0_err": -0.05, "q": 0.9}, 125.0: {"f0_err": 0.08, "q": 1.1}}}
    two = {"rows": {27.0: {"f0_err": 0.02, "q": 0.8}, 125.0: {"f0_err": -0.09, "q": 1.0}}}
    assert design.worst({"a": one, "b": two}) == design.worst({"b": two, "a": one}) == (-0.09, 0.08, 0.8)


def test_held_limits_at_and_just_past():
    edge = design.F0_LIMIT - design.F0_MARGIN
    q_edge = design.Q_MIN + design.Q_MARGIN

    def table(f0_err, q):
        return {"tt": {"rows": {27.0: {"f0_err": f0_err, "q": q}}}}

    assert design.within(table(edge, q_edge))
    assert design.within(table(-edge, q_edge))
    assert not design.within(table(edge + 1e-4, q_edge))
    assert not design.within(table(-edge - 1e-4, q_edge))
    assert not design.within(table(0.0, q_edge - 1e-4))


def test_r2_factor_brings_f0_to_nominal_at_every_corner(kit, values):
    option = design.OPTIONS[design.CHOSEN_OPTION]
    span, needed = design.r2_span(values, kit, option, UNITS)
    for corner, factor in needed.items():
        scaled = design.filter_at(values, kit, option, UNITS, corner, 27.0, factor)
        omega0, _ = mna.omega0_q(scaled)
        _, c_corner = design.PROCESS[corner]
        r_corner = c_corner
        sp = design.resistor_ratio(kit, {option["r_p"]: 1.0}, design.PROCESS[corner][0], 27.0)
        s2 = design.resistor_ratio(kit, option["r2"], design.PROCESS[corner][0], 27.0)
        sc = design.capacitor_ratio(kit, UNITS["C1"], c_corner)
        hand = 1 / (sp * s2 * sc ** 2)
        print(f"{corner}: R2 x {factor:.4f} (hand {hand:.4f}) gives f0 {omega0 / (2 * math.pi):.3f} Hz")
        assert abs(omega0 / (2 * math.pi) / mna.omega0_q(values)[0] * 2 * math.pi - 1) < 1e-9
        assert factor == pytest.approx(hand, rel=0.02)
    assert span[0] < min(needed.values()) and span[1] > max(needed.values())


def test_gm_factor_brings_q_to_target(kit, values):
    option = design.OPTIONS[design.CHOSEN_OPTION]
    span, _ = design.r2_span(values, kit, option, UNITS)
    gms, needed = design.gm_span(values, kit, option, UNITS, span)
    steps = design.r2_steps(span)
    for corner, factor in needed.items():
        best = min(steps, key=lambda scale: abs(mna.omega0_q(
            design.filter_at(values, kit, option, UNITS, corner, 27.0, scale))[0] / (2 * math.pi * design.F0) - 1))
        scaled = design.filter_at(values, kit, option, UNITS, corner, 27.0, best, factor)
        _, q = mna.omega0_q(scaled)
        print(f"{corner}: Gm x {factor:.4f} gives Q {q:.6f}")
        assert abs(q - design.Q_TARGET) < 1e-9
    assert gms[0] < min(needed.values()) and gms[1] > max(needed.values())


def test_gm_steps_are_monotonic_and_span_the_bank():
    steps = design.gm_steps((0.9, 1.1))
    assert len(steps) == design.GM_CODES
    assert steps[0] == pytest.approx(0.9) and steps[-1] == pytest.approx(1.1)
    assert all(b > a for a, b in zip(steps, steps[1:]))
    gaps = np.diff(steps)
    assert gaps[-1] > gaps[0], "Gm follows 1/R_bias, so its steps grow"


def test_held_f0_against_a_hand_calculation(kit, values):
    # At tt the codes stay near nominal; at 125 C f0 moves as 1/sqrt of the
    # two materials' ratios, which the hand calculation takes from the card
    option = design.OPTIONS[design.CHOSEN_OPTION]
    scaled = design.filter_at(values, kit, option, UNITS, "tt", 125.0)
    omega0, _ = mna.omega0_q(scaled)
    hand = 1 / math.sqrt(kit.high_ratio(125.0) * kit.xhigh_ratio(125.0))
    nominal, _ = mna.omega0_q(values)
    print(f"f0 at 125 C: {omega0 / nominal:.5f} of 27 C, hand {hand:.5f}")
    assert omega0 / nominal == pytest.approx(hand, rel=1e-9)


def test_mim_unit_gives_its_share(kit):
    for value, units in ((5e-12, 4), (0.3e-12, 2), (1e-12, 6)):
        side = design.mim_unit(value, units, kit)
        got = units * kit.mim_capacitance(side, side)
        print(f"{value:.3g} F in {units} units of {side} um: {got:.4g} F")
        assert got == pytest.approx(value, rel=2e-3)


def test_resistor_noise_against_a_hand_calculation(values):
    f = design.frequencies()
    psd = mna.noise_psd(values, f, temperature=design.ROOM)
    hand = 4 * design.BOLTZMANN * design.ROOM * values["R_IN"] * (design.BAND - design.F_LOW)
    got = design.integrate(f, psd["R_IN"])
    print(f"R_IN noise {got:.4g} V2, hand {hand:.4g} V2")
    assert got == pytest.approx(hand, rel=5e-3)


def test_input_device_thermal_floor_against_weak_inversion(tmp_path):
    # Far above the flicker corner the density is 4kT gamma/gm, with gamma
    # = n/2 in weak inversion and n = I/(gm UT). The kit's model adds excess
    # thermal noise in moderate inversion, so the power may lie up to 2.5
    # times the hand value, never below it.
    device = noise.device_noise("nfet_01v8", design.INPUT_W, design.INPUT_L, 1.2e-6,
                                band=(1e6, 1e7), points=5, name="test-thermal")
    kt = design.BOLTZMANN * design.ROOM
    n = device["current"] / (device["gm"] * kt / 1.602176634e-19)
    hand = 4 * kt * (n / 2) / device["gm"]
    floor = device["density"][0] ** 2
    print(f"gm {device['gm']:.4g} S, n {n:.3f}, density {floor:.4g} V2/Hz, hand {hand:.4g}, "
          f"ratio {floor / hand:.2f}")
    assert 1.0 <= floor / hand <= 2.5, floor / hand


def test_ota_noise_counts_both_devices_and_refers_the_loads(values):
    ota = design.OtaNoise()
    f = np.array([1e3])
    parts = ota.parts(values["Gm"], f)
    device, load = ota.cache[(round(ota.current(values["Gm"]), 12), 27.0)]
    pair = 2 * np.interp(np.log(f), np.log(device["frequency"]), device["density"] ** 2)
    loads = 2 * np.interp(np.log(f), np.log(load["frequency"]), load["density"] ** 2) \
        * (load["gm"] / (2 * values["Gm"])) ** 2
    tail = 4 * design.BOLTZMANN * design.ROOM * 2 * (design.DEGENERATION - 1) / device["gm"]
    print(f"pair {parts['pair'][0]:.4g}, loads {parts['loads'][0]:.4g}, tail {parts['tail'][0]:.4g} V2/Hz")
    assert parts["pair"][0] == pytest.approx(pair[0], rel=1e-12)
    assert parts["loads"][0] == pytest.approx(loads[0], rel=1e-12)
    assert parts["tail"][0] == pytest.approx(tail, rel=1e-12)
    assert ota.current(values["Gm"], 125.0) / ota.current(values["Gm"], 27.0) == pytest.approx(398.15 / 300.15)


def test_noise_refuses_a_wrong_kit_and_a_bad_device():
    with pytest.raises(noise.NoiseError):
        noise.library(kit="nokit")
    with pytest.raises(noise.NoiseError):
        noise.library(pdk_root="/nonexistent")
    with pytest.raises(noise.NoiseError):
        noise.device_noise("nfet_03v3", 1, 1, 1e-6)
    with pytest.raises(noise.NoiseError):
        noise.device_noise("nfet_01v8", 1, 1, -1e-6)


def test_study_refuses_a_missing_kit(tmp_path):
    with pytest.raises(KitError):
        design.run(pdk_root=str(tmp_path), log=lambda line: None)


@pytest.fixture(scope="module")
def study():
    return design.run(log=lambda line: None)


def test_committed_files_equal_what_make_sizing_writes(study):
    files = design.cell_files(study)
    files["doc/sizing.md"] = design.report(study)
    for path, fresh in files.items():
        with open(os.path.join(ROOT, path)) as channel:
            committed = channel.read()
        print(f"{path}: {len(fresh)} characters")
        assert fresh == committed, f"{path} differs from what make sizing writes"


def test_mim_cells_hold_the_chosen_capacitance(study):
    kit = study["kit"]
    values = study["values"]
    wanted = {"mim_c1": values["C1"] / 2, "mim_c2": values["C2"] / 2, "mim_c3": 2 * values["C3"]}
    for cell, value in wanted.items():
        params = study["chosen"]["cells"][cell]["params"]
        side = float(params["unit"])
        units = len("".join(params["pattern"])) // 2
        held = units * kit.mim_capacitance(side, side)
        print(f"{cell}: {units} units of {side} um hold {held:.4g} F, chosen {value:.4g} F")
        assert held == pytest.approx(value, rel=2e-3)


def test_chosen_values_meet_every_budget(study):
    chosen = study["chosen"]
    print(f"DR {chosen['noise']['dr_db']:.2f} dB at {chosen['worst_temperature']:g} C, "
          f"vx {chosen['swing_half']['vx_peak'] * 1e3:.2f} mV, area {chosen['area']:.0f} um2")
    assert chosen["failures"] == []
    assert design.within(study["held_combined"]) and design.within(study["held_ngspice"])


def test_command_fails_on_a_missing_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sizing", "--out", str(tmp_path / "out")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env=environment)
    print(result.stderr)
    assert result.returncode == 1 and "sizing: failed" in result.stderr
    assert not (tmp_path / "out").exists()


def test_drawn_r2_with_the_ota_outputs_across_it_gives_the_model_r2():
    # Review finding F1: the OTA's output resistance of each side lies across
    # R2. 40.816 MOhm drawn, in parallel with 2 x 1 GOhm, is 40 MOhm.
    drawn = design.r2_drawn(40e6)
    assert drawn == pytest.approx(40e6 / (1 - 40e6 / 2e9), rel=1e-12)
    assert 1 / (1 / drawn + 1 / (2 * design.R_OUT)) == pytest.approx(40e6, rel=1e-12)
    assert design.r2_drawn(2 * design.R_OUT * 0.999) > 0
    with pytest.raises(design.SizingError):
        design.r2_drawn(2 * design.R_OUT)


def test_thesis_check_refuses_a_difference_and_an_empty_comparison():
    rows = design.thesis_check({"3.8": ("1/ω0²", True), "3.9": ("1/(ω0 Q)", True)})
    assert rows == [("3.8", "1/ω0²"), ("3.9", "1/(ω0 Q)")]
    for comparison in ({"3.8": ("1/ω0²", True), "3.9": ("1/(ω0 Q)", False)},
                       {"3.9": ("1/(ω0 Q)", False), "3.8": ("1/ω0²", True)}, {}):
        with pytest.raises(design.SizingError):
            design.thesis_check(comparison)
