# Tests of the ideal modulator model

import math
import os
import re
import time

import numpy as np
import pytest
import scipy.linalg
import scipy.signal

from benches import ngspice
from sizing import loop

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RUNS = os.path.join(ROOT, "build", "sizing-runs", "loop-tran")
PLAN = {"R_IN": 400e3, "R_DAC": 400e3, "R2": 20e6, "Gm": 10e-6,
        "C1": 21e-12, "C2": 1.3e-12, "C3": 0.85e-12}
T = loop.PERIOD
PATTERN = "++-+--+-++--+-+++--+-+-++---+-++-+--+++-+--+-+-+++--+-++--+-+-+-"


def levels():
    assert len(PATTERN) == 64
    return np.array([1 if mark == "+" else -1 for mark in PATTERN])


def transfer(values, frequency, column):
    # Evaluate (sI - A)^-1 b for one input column
    a, b = loop.state_space(values)
    return np.array([np.linalg.solve(2j * math.pi * f * np.eye(2) - a, b[:, column])
                     for f in frequency])


# Check the input values

def test_missing_key_raises():
    for key in loop.KEYS:
        values = dict(PLAN)
        del values[key]
        with pytest.raises(loop.LoopError, match=key):
            loop.simulate(values, 0.9, 64)
        print(f"without {key}: refused")


def test_garbled_values_raise():
    for key, bad in (("C1", -21e-12), ("R2", 0.0), ("Gm", float("nan")), ("C3", "0.85p"),
                     ("R_IN", None), ("C2", float("inf"))):
        values = dict(PLAN, **{key: bad})
        with pytest.raises(loop.LoopError, match=key):
            loop.state_space(values)
        print(f"{key} = {bad!r}: refused")
    with pytest.raises(loop.LoopError):
        loop.state_space([PLAN])


def test_garbled_arguments_raise():
    with pytest.raises(loop.LoopError):
        loop.simulate(PLAN, 0.9, 64, substeps=0)
    with pytest.raises(loop.LoopError):
        loop.simulate(PLAN, 0.9, 0)
    for bad in (float("nan"), "0.9", None):
        with pytest.raises(loop.LoopError, match="amplitude"):
            loop.simulate(PLAN, bad, 64)
    with pytest.raises(loop.LoopError):
        loop.simulate(PLAN, 0.9, 64, f_in=loop.FS / 2)
    with pytest.raises(loop.LoopError):
        loop.open_loop(PLAN, [1, 0, -1])
    with pytest.raises(loop.LoopError):
        loop.spectrum(np.ones(65536), loop.FS, window="rectangular")
    with pytest.raises(loop.LoopError):
        loop.largest_step(np.zeros(34), 16)
    print("zero sub-steps, an empty record, a bad amplitude, f_in at fs/2, a level of 0, "
          "an unknown window and a ragged trace: refused")


# Check the filter against the closed-form transfer functions

def test_state_space_matches_thesis_formula():
    v = PLAN
    r_p = v["R_IN"] * v["R_DAC"] / (v["R_IN"] + v["R_DAC"])
    inverse_square = r_p * v["R2"] * (v["C1"] * v["C2"] + v["C1"] * v["C3"] + v["C2"] * v["C3"])
    inverse_q = (r_p * (v["C1"] + v["C3"]) + v["R2"] * (v["C2"] + v["C3"])
                 - v["Gm"] * v["R2"] * r_p * v["C3"])
    frequency = np.logspace(1, 7, 25)
    s = 2j * math.pi * frequency
    denominator = 1 + s * inverse_q + s ** 2 * inverse_square
    divider = v["R_IN"] / (v["R_IN"] + v["R_DAC"])
    expected_y = divider * v["Gm"] * v["R2"] * (1 + s * v["C3"] / v["Gm"]) / denominator
    expected_x = divider * (1 + s * v["R2"] * (v["C2"] + v["C3"])) / denominator
    response = transfer(v, frequency, 1)
    error_y = np.max(np.abs(response[:, 1] / expected_y - 1))
    error_x = np.max(np.abs(response[:, 0] / expected_x - 1))
    f0 = 1 / (2 * math.pi * math.sqrt(inverse_square))
    quality = math.sqrt(inverse_square) / inverse_q
    print(f"f0 = {f0:.1f} Hz, Q = {quality:.3f}, vy/vdac error {error_y:.2e}, "
          f"vx/vdac error {error_x:.2e}")
    assert error_y < 1e-9 and error_x < 1e-9, f"{error_y:.2e}, {error_x:.2e}"


def test_feedback_sign_is_negative():
    gain = loop.dac_gain(PLAN)
    a, b = loop.state_space(PLAN)
    static = -np.linalg.solve(a, b[:, 1])[1]
    print(f"H_DAC(0) = {static:.4f}, formula {gain:.4f}")
    assert gain > 0 and abs(static / gain - 1) < 1e-12, f"{static}, {gain}"

    # A run of +1 decisions must pull vy below zero
    run = loop.open_loop(PLAN, np.ones(2000, dtype=int))
    print(f"after 2000 periods of d = +1: vx = {run['vx'][-1]:.4f} V, vy = {run['vy'][-1]:.3f} V")
    assert run["vy"][-1] < 0 and run["vx"][-1] < 0, f"vy = {run['vy'][-1]}"

    # Closed loop, the tone in the bits must follow vin with a gain of +1
    amplitude = 0.9
    result = loop.simulate(PLAN, amplitude, 65536)
    phase = 2 * math.pi * result["f_in"] * np.arange(65536) * T
    gain_in_phase = 2 * np.mean(result["bits"] * np.sin(phase)) * loop.REFERENCE / amplitude
    print(f"in-phase signal gain {gain_in_phase:.4f}")
    assert abs(gain_in_phase - 1) < 0.01, f"{gain_in_phase:.4f}"


# Check the discretisation against scipy

def test_step_matches_cont2discrete():
    a, b = loop.state_space(PLAN)
    ad, bd, _, _, _ = scipy.signal.cont2discrete((a, b, np.eye(2), np.zeros((2, 2))), T,
                                                 method="zoh")
    count = 600
    state = np.zeros(2)
    expected = [state]
    for _ in range(count):
        state = ad @ state + bd[:, 1] * -loop.REFERENCE
        expected.append(state)
    expected = np.array(expected)
    run = loop.open_loop(PLAN, np.ones(count, dtype=int))
    scale = np.max(np.abs(expected), axis=0)
    error = max(np.max(np.abs(run["vx"] - expected[:, 0])) / scale[0],
                np.max(np.abs(run["vy"] - expected[:, 1])) / scale[1])
    print(f"DAC step over {count} periods: vy reaches {expected[-1, 1]:.3f} V, "
          f"relative error {error:.2e}")
    assert error < 1e-9, f"{error:.2e}"


def test_delayed_substeps_match_cont2discrete():
    substeps = 4
    a, b = loop.state_space(PLAN)
    ad, bd, _, _, _ = scipy.signal.cont2discrete((a, b, np.eye(2), np.zeros((2, 2))),
                                                 T / substeps, method="zoh")
    pattern = levels()

    # Hold the old level for the first sub-step after each edge
    dac = np.repeat(-loop.REFERENCE * pattern, substeps)
    dac = np.concatenate(([0.0], dac[:-1]))
    state = np.zeros(2)
    expected = [state]
    for level in dac:
        state = ad @ state + bd[:, 1] * level
        expected.append(state)
    expected = np.array(expected)
    run = loop.open_loop(PLAN, pattern, substeps=substeps, delay=T / substeps)
    scale = np.max(np.abs(expected), axis=0)
    error = max(np.max(np.abs(run["vx"] - expected[:, 0])) / scale[0],
                np.max(np.abs(run["vy"] - expected[:, 1])) / scale[1])
    print(f"delay T/4 at {substeps} sub-steps: relative error {error:.2e}")
    assert error < 1e-9, f"{error:.2e}"


def test_sine_input_matches_phasor_solution():
    f_in = loop.FS / 32
    amplitude = 0.9
    a, b = loop.state_space(PLAN)
    omega = 2 * math.pi * f_in

    # Add the free response that cancels the phasor solution at t = 0
    phasor = np.linalg.solve(1j * omega * np.eye(2) - a, b[:, 0])
    times = np.arange(65) * T
    expected = np.array([amplitude * np.imag(phasor * np.exp(1j * omega * t)
                                             - scipy.linalg.expm(a * t) @ phasor)
                         for t in times])
    run = loop.open_loop(PLAN, np.zeros(64, dtype=int) + 1, amplitude=amplitude, f_in=f_in)
    dac = loop.open_loop(PLAN, np.zeros(64, dtype=int) + 1)
    response = np.column_stack((run["vx"] - dac["vx"], run["vy"] - dac["vy"]))
    scale = np.max(np.abs(expected), axis=0)
    error = np.max(np.abs(response - expected) / scale)
    print(f"sine of {f_in / 1e3:.0f} kHz over 64 periods: relative error {error:.2e}")
    assert error < 1e-9, f"{error:.2e}"


# Check the discretisation against ngspice

def deck(pattern, delay, amplitude, f_in, title):
    ramp = 1e-12
    points = []
    for k, level in enumerate(pattern):
        value = -loop.REFERENCE * level
        switch = k * T + delay
        if switch == 0:
            points.append((0.0, value))
        else:
            previous = points[-1][1] if points else 0.0
            if not points:
                points.append((0.0, 0.0))
            points.append((switch - ramp / 2, previous))
            points.append((switch + ramp / 2, value))
    pwl = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    # Measure from the first edge after t = 0, where ngspice has no interval yet
    edges = len(pattern) + 1
    measures = "\n".join(f"meas tran edge{k} find v(vy) at={k * T:.9e}" for k in range(1, edges))
    v = PLAN
    return (f"* {title}\n"
            f"Vin vin 0 SIN(0 {amplitude} {f_in} 0 0 0)\n"
            f"Vdac vdac 0 PWL({pwl})\n"
            f"Rin vin vx {v['R_IN']}\n"
            f"Rdac vdac vx {v['R_DAC']}\n"
            f"C1 vx 0 {v['C1']}\n"
            f"C3 vx vy {v['C3']}\n"
            f"Gota 0 vy vx 0 {v['Gm']}\n"
            f"R2 vy 0 {v['R2']}\n"
            f"C2 vy 0 {v['C2']}\n"
            f".ic v(vx)=0 v(vy)=0\n"
            f".options reltol=1e-6 abstol=1e-15 vntol=1e-9\n"
            f".control\n"
            f"set num_threads=1\n"
            f"tran 20p {(edges - 1 + 0.5) * T:.9e} 0 20p uic\n"
            f"{measures}\n"
            f"quit\n"
            f".endc\n"
            f".end\n")


def run_ngspice(name, text, edges):
    output = ngspice.run(os.path.join(RUNS, name), text)
    values = {}
    for match in re.finditer(r"^\s*edge(\d+)\s*=\s*(\S+)", output, re.M):
        values[int(match.group(1))] = float(match.group(2))
    missing = [k for k in range(1, edges) if k not in values]
    assert not missing, f"ngspice {name} gave no value at edges {missing[:5]}"
    return np.array([values[k] for k in range(1, edges)])


@pytest.mark.parametrize("fraction", [0.0, 0.3])
def test_edges_match_ngspice(fraction):
    os.makedirs(RUNS, exist_ok=True)
    delay = fraction * T
    amplitude = 0.9
    f_in = loop.FS / 32
    pattern = levels()
    name = f"delay-{fraction:g}"
    started = time.perf_counter()
    spice = run_ngspice(name, deck(pattern, delay, amplitude, f_in, f"loop filter, delay {fraction:g} T"),
                        len(pattern) + 1)
    model = loop.open_loop(PLAN, pattern, amplitude=amplitude, f_in=f_in, delay=delay)["vy"][1:]
    span = np.max(spice) - np.min(spice)
    error = np.max(np.abs(model - spice)) / span
    print(f"delay {fraction:g} T: v(vy) spans {span * 1e3:.2f} mV at the edges, largest "
          f"difference {error * 100:.4f} % of it, ngspice took {time.perf_counter() - started:.2f} s")
    assert span > 0 and error < 1e-3, f"{error * 100:.4f} % of {span:.4g} V"


# Check the closed loop

def test_tone_and_noise_of_plan_values():
    for dbfs in (-6, -60):
        result = loop.sqnr(PLAN, dbfs)
        print(f"{dbfs} dBFS: tone {result['signal_dbfs']:.3f} dBFS, SQNDR {result['sqndr_db']:.2f} dB, "
              f"in-band noise {result['noise_power']:.3e} V^2 "
              f"({math.sqrt(result['noise_power']) * 1e6:.3f} uV rms)")
        bits = result["bits"]
        assert bits.dtype == np.int8 and len(bits) == 65536 and set(np.unique(bits)) == {-1, 1}
        if dbfs == -6:
            assert abs(result["signal_dbfs"] + 6) < 0.5, f"{result['signal_dbfs']:.3f} dBFS"
            assert result["sqndr_db"] > 90, f"SQNDR {result['sqndr_db']:.2f} dB"


def test_noise_rises_with_band_as_second_order():
    bits = loop.sqnr(PLAN, -6)["bits"]
    noise = {band: loop.analyse(bits, loop.FS, 19, band)["noise_power"] for band in (20e3, 40e3)}
    rise = 10 * math.log10(noise[40e3] / noise[20e3])

    # Compare with the linear model, where the noise follows 1 / |H_DAC|^2
    frequency = np.arange(3, 129) * loop.FS / 65536
    weight = 1 / np.abs(transfer(PLAN, frequency, 1)[:, 1]) ** 2
    linear = 10 * math.log10(np.sum(weight) / np.sum(weight[frequency <= 20e3]))
    print(f"in-band noise {noise[20e3]:.3e} V^2 to 20 kHz, {noise[40e3]:.3e} V^2 to 40 kHz, "
          f"rise {rise:.2f} dB (linear model {linear:.2f} dB, ideal second order 15 dB)")
    assert 9 < rise < 21, f"rise {rise:.2f} dB"


def test_record_length_limit():
    accepted = loop.spectrum(np.ones(65536), loop.FS)
    print(f"65536 samples: {accepted['band_bins']} bins up to 20 kHz")
    assert accepted["band_bins"] == 64
    with pytest.raises(loop.LoopError, match="fewer than 64"):
        loop.spectrum(np.ones(65535), loop.FS)
    with pytest.raises(loop.LoopError, match="fewer than 64"):
        loop.sqnr(PLAN, -6, n=32768)
    print("65535 and 32768 samples: refused")


def test_tone_bin_limits():
    bits = loop.sqnr(PLAN, -6)["bits"]
    for good in (5, 62):
        loop.analyse(bits, loop.FS, good)
    for bad in (4, 63):
        with pytest.raises(loop.LoopError, match=f"bin {bad}"):
            loop.analyse(bits, loop.FS, bad)
    print("tone bins 5 and 62 accepted, 4 and 63 refused")


def test_spectrum_scale_of_a_sine():
    count = 65536
    amplitude = 0.5
    samples = amplitude * np.sin(2 * math.pi * 19 * np.arange(count) / count)
    power = loop.spectrum(samples, loop.FS, full_scale=1.0)["power"]
    tone = np.sum(power[17:22])
    print(f"sine of {amplitude} V: {tone:.6f} V^2 over bins 17 to 21")
    assert abs(tone / (amplitude ** 2 / 2) - 1) < 1e-9, f"{tone}"


def test_full_record_length():
    # The time is printed for information only; no limit is set on it.
    started = time.perf_counter()
    run = loop.simulate(PLAN, 0.9, 65536)
    elapsed = time.perf_counter() - started
    print(f"65,536 periods plus {loop.SETTLE} settling at one sub-step: {elapsed:.3f} s")
    assert len(run["bits"]) == 65536 and len(run["vy"]) == 65537


# Check the swings

def test_largest_step_picks_the_greatest():
    early = np.zeros(3 * 4 + 1)
    early[2] = 0.5
    early[9] = -0.2
    late = np.zeros(3 * 4 + 1)
    late[2] = 0.2
    late[9] = -0.5
    assert loop.largest_step(early, 4) == 0.5
    assert loop.largest_step(late, 4) == 0.5

    # Count the closing edge of the last period
    closing = np.zeros(3 * 4 + 1)
    closing[12] = 0.7
    assert loop.largest_step(closing, 4) == pytest.approx(0.7)

    # Measure from the edge, not from zero
    offset = np.full(3 * 4 + 1, 1.0)
    offset[5] = 1.3
    assert loop.largest_step(offset, 4) == pytest.approx(0.3)
    print("largest step found first, last, at the closing edge and from an offset")


def test_swings_of_plan_values():
    results = {}
    for dbfs in (-6, 0):
        started = time.perf_counter()
        result = loop.swings(PLAN, dbfs)
        results[dbfs] = result
        print(f"{dbfs} dBFS ({time.perf_counter() - started:.2f} s): " +
              ", ".join(f"{key} {value * 1e3:.2f} mV" for key, value in result.items()))

        # Bound the vx step by the charge that the resistors can move in one period
        amplitude = loop.FULL_SCALE * 10 ** (dbfs / 20)
        current = amplitude / PLAN["R_IN"] + loop.REFERENCE / PLAN["R_DAC"]
        series = PLAN["C2"] * PLAN["C3"] / (PLAN["C2"] + PLAN["C3"])
        estimate = current * T / (PLAN["C1"] + series)
        print(f"  vx step estimate from the resistor current {estimate * 1e3:.2f} mV")
        assert abs(result["vx_step_max"] / estimate - 1) < 0.05, \
            f"vx step {result['vx_step_max'] * 1e3:.2f} mV against {estimate * 1e3:.2f} mV"
        for key, value in result.items():
            assert math.isfinite(value) and value > 0, f"{key} = {value}"
        assert result["vx_peak"] >= result["vx_rms"] and result["vy_peak"] >= result["vy_rms"]

    # At full scale the loop filter output carries the long runs of equal bits
    full = results[0]
    assert full["vx_rms"] < full["vy_rms"] / 5, \
        f"vx_rms {full['vx_rms'] * 1e3:.2f} mV, vy_rms {full['vy_rms'] * 1e3:.2f} mV"


# Check the excess loop delay

def mean_sqndr(delay):
    # Pool five amplitudes, because one record scatters by about 1.5 dB
    signal = noise = 0.0
    single = []
    for dbfs in (-6.5, -6.25, -6.0, -5.75, -5.5):
        result = loop.sqnr(PLAN, dbfs, delay=delay)
        signal += result["signal_power"]
        noise += result["noise_power"]
        single.append(result["sqndr_db"])
    return 10 * math.log10(signal / noise), single


def test_excess_loop_delay():
    pooled = {}
    for fraction in (0.0, 0.1):
        pooled[fraction], single = mean_sqndr(fraction * T)
        print(f"delay {fraction:g} T: pooled SQNDR {pooled[fraction]:.2f} dB, single records "
              + ", ".join(f"{value:.1f}" for value in single) + " dB")
    shift = pooled[0.1] - pooled[0.0]
    assert abs(shift) < 3, f"SQNDR moved by {shift:.2f} dB"

    # Run just below one period and refuse a full period or a negative delay
    late = loop.sqnr(PLAN, -6, delay=0.99 * T)
    print(f"delay 0.99 T: SQNDR {late['sqndr_db']:.2f} dB")
    for bad in (T, 1.01 * T, -1e-12):
        with pytest.raises(loop.LoopError, match="delay"):
            loop.simulate(PLAN, 0.9, 64, delay=bad)
    print("delay of T, 1.01 T and -1 ps refused")
