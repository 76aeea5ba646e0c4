# Time-domain model of the ideal modulator

import math

import numpy as np
import scipy.linalg
import scipy.signal

FS = 20.48e6
PERIOD = 1.0 / FS
REFERENCE = 1.8
FULL_SCALE = 1.8
RECORD = 65536
TONE_BIN = 19
SETTLE = 4096
MIN_BAND_BINS = 64
DC_BINS = 2
KEYS = ("R_IN", "R_DAC", "R2", "C1", "C2", "C3", "Gm")
WINDOWS = {"hann": 2}


class LoopError(Exception):
    pass


def check_values(values):
    """Return the component values as floats, or raise LoopError."""
    if not isinstance(values, dict):
        raise LoopError(f"values must be a dict, not {type(values).__name__}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise LoopError(f"values lack {', '.join(missing)}")
    checked = {}
    for key in KEYS:
        try:
            number = float(values[key])
        except (TypeError, ValueError):
            raise LoopError(f"{key} = {values[key]!r} is not a number") from None
        if not (math.isfinite(number) and number > 0):
            raise LoopError(f"{key} = {values[key]!r} must be positive and finite")
        checked[key] = number
    return checked


def state_space(values):
    """Continuous state-space of the loop filter.

    The single-OTA resonator of "A power-efficient Delta-Sigma ADC with a
    passive input stage for audio applications", Section 3.3, in its
    single-ended form. States are [v(vx), v(vy)] and inputs [vin, vdac].
    Returns (A, B), with dx/dt = A x + B u.
    """
    v = check_values(values)
    capacitance = np.array([[v["C1"] + v["C3"], -v["C3"]],
                            [-v["C3"], v["C2"] + v["C3"]]])
    conductance = np.array([[1 / v["R_IN"] + 1 / v["R_DAC"], 0.0],
                            [-v["Gm"], 1 / v["R2"]]])
    injection = np.array([[1 / v["R_IN"], 1 / v["R_DAC"]],
                          [0.0, 0.0]])
    a = -np.linalg.solve(capacitance, conductance)
    b = np.linalg.solve(capacitance, injection)
    return a, b


def dac_gain(values):
    """DC gain from vdac to vy, (R_IN / (R_IN + R_DAC)) Gm R2."""
    v = check_values(values)
    return v["R_IN"] / (v["R_IN"] + v["R_DAC"]) * v["Gm"] * v["R2"]


def _check_timing(substeps, delay, f_in):
    if isinstance(substeps, bool) or not isinstance(substeps, (int, np.integer)) or substeps < 1:
        raise LoopError(f"substeps = {substeps!r} must be a whole number of at least 1")
    if not (math.isfinite(delay) and 0.0 <= delay < PERIOD):
        raise LoopError(f"delay = {delay!r} s must lie in [0, T) with T = {PERIOD:.6g} s")
    if not (math.isfinite(f_in) and 0.0 <= f_in < FS / 2):
        raise LoopError(f"f_in = {f_in!r} Hz must lie in [0, fs/2)")


def period_maps(values, f_in, substeps=1, delay=0.0):
    """Exact maps from the state at a clock edge to the sub-steps of the period.

    Returns an array P of shape (substeps + 1, 2, 6). Entry j gives the state
    [vx, vy] at t_k + j T / substeps as P[j] @ [vx, vy, s, c, v_old, v_new],
    where s = A sin(w t_k) and c = A cos(w t_k) are the input phase at the
    edge, v_old is the DAC level held until the delay and v_new the level
    after it. The sine is integrated exactly by a quadrature oscillator in
    the augmented matrix rather than held per sub-step, so the long runs at
    one sub-step per period see no half-period delay or droop of the input.
    """
    _check_timing(substeps, delay, f_in)
    a, b = state_space(values)
    omega = 2 * math.pi * f_in

    # Augment with a quadrature oscillator for vin and a held DAC input
    system = np.zeros((5, 5))
    system[:2, :2] = a
    system[:2, 2] = b[:, 0]
    system[:2, 4] = b[:, 1]
    system[2, 3] = omega
    system[3, 2] = -omega

    # Split the period at every sub-step and at the DAC switching time
    grid = [j * PERIOD / substeps for j in range(substeps + 1)]
    bounds = sorted(set(grid) | {delay})
    map_now = np.zeros((4, 6))
    map_now[:4, :4] = np.eye(4)
    maps = {0.0: map_now.copy()}
    for start, stop in zip(bounds[:-1], bounds[1:]):
        step = scipy.linalg.expm(system * (stop - start))
        held = 4 if start < delay else 5
        map_next = step[:4, :4] @ map_now
        map_next[:, held] += step[:4, 4]
        map_now = map_next
        maps[stop] = map_now.copy()
    return np.array([maps[t][:2] for t in grid])


def _drive(amplitude, f_in, first, count):
    # Use the edge index for the phase so that long records keep a clean tone
    k = np.arange(first, first + count, dtype=float)
    phase = 2 * math.pi * f_in * PERIOD * k
    return amplitude * np.sin(phase), amplitude * np.cos(phase)


def _run(maps, sine, cosine, levels=None):
    edge = maps[-1]
    a00, a01, a10, a11 = edge[0, 0], edge[0, 1], edge[1, 0], edge[1, 1]
    old_x, old_y, new_x, new_y = edge[0, 4], edge[1, 4], edge[0, 5], edge[1, 5]
    drive_x = (edge[0, 2] * sine + edge[0, 3] * cosine).tolist()
    drive_y = (edge[1, 2] * sine + edge[1, 3] * cosine).tolist()
    count = len(drive_x)
    forced = None if levels is None else [int(level) for level in levels]

    # Step edge to edge in plain floats, numpy per period is far slower
    x = y = 0.0
    dac_old = 0.0
    xs = [0.0] * (count + 1)
    ys = [0.0] * (count + 1)
    bits = [0] * count
    for k in range(count):
        xs[k] = x
        ys[k] = y
        if forced is None:
            d = 1 if y > 0.0 else -1
        else:
            d = forced[k]
        bits[k] = d
        dac = -REFERENCE * d
        x, y = (a00 * x + a01 * y + drive_x[k] + old_x * dac_old + new_x * dac,
                a10 * x + a11 * y + drive_y[k] + old_y * dac_old + new_y * dac)
        dac_old = dac
    xs[count] = x
    ys[count] = y
    return np.array(bits, dtype=np.int8), np.array(xs), np.array(ys)


def _expand(maps, xs, ys, bits, sine, cosine, first):
    # Rebuild the sub-step states from the edge states in one product
    count = len(bits)
    substeps = len(maps) - 1
    levels = -REFERENCE * bits.astype(float)
    dac = levels[first:]
    dac_old = np.concatenate(([0.0], levels[:-1]))[first:]
    edges = np.column_stack((xs[first:count], ys[first:count], sine[first:], cosine[first:],
                             dac_old, dac))
    states = np.einsum("kp,jsp->kjs", edges, maps[:substeps])
    vx = np.append(states[:, :, 0].ravel(), xs[count])
    vy = np.append(states[:, :, 1].ravel(), ys[count])
    time = np.arange(len(vx)) * (PERIOD / substeps)
    return vx, vy, time


def _default_tone(f_in):
    return TONE_BIN * FS / RECORD if f_in is None else float(f_in)


def _check_count(name, number, least):
    if isinstance(number, bool) or not isinstance(number, (int, np.integer)) or number < least:
        raise LoopError(f"{name} = {number!r} must be a whole number of at least {least}")


def simulate(values, amplitude, periods, f_in=None, substeps=1, delay=0.0, settle=SETTLE):
    """Closed-loop run of the modulator with the ideal loop filter.

    vin = amplitude sin(2 pi f_in t) in volts, with t = 0 at the first edge
    of the record; f_in defaults to bin 19 of a 65,536-sample record. The
    comparator decides d = +1 if v(vy) > 0 else -1 at each edge and the DAC
    drives -1.8 d V from delay after the edge. The settle periods before the
    record are run and dropped, starting from zero state and a 0 V DAC.

    Returns a dict with bits (int8, one per period), vx, vy and time at every
    sub-step of the record including the edge after the last period
    (periods * substeps + 1 points), and fs, substeps, f_in, amplitude.
    """
    f_in = _default_tone(f_in)
    if not isinstance(amplitude, (int, float, np.number)) or not math.isfinite(amplitude):
        raise LoopError(f"amplitude = {amplitude!r} V is not a finite number")
    _check_count("periods", periods, 1)
    _check_count("settle", settle, 0)
    maps = period_maps(values, f_in, substeps, delay)
    sine, cosine = _drive(float(amplitude), f_in, -settle, settle + periods)
    bits, xs, ys = _run(maps, sine, cosine)
    vx, vy, time = _expand(maps, xs, ys, bits, sine, cosine, settle)
    return {"bits": bits[settle:], "vx": vx, "vy": vy, "time": time, "fs": FS,
            "substeps": substeps, "f_in": f_in, "amplitude": float(amplitude)}


def open_loop(values, levels, amplitude=0.0, f_in=None, substeps=1, delay=0.0):
    """Run the loop filter with a fixed DAC pattern instead of the comparator.

    levels holds one decision (+1 or -1) per period and the DAC drives
    -1.8 d V, exactly as in simulate. The run starts at t = 0 from zero state
    with the DAC at 0 V until the first switching time. Returns the same dict
    as simulate.
    """
    f_in = _default_tone(f_in)
    levels = np.asarray(levels)
    if levels.ndim != 1 or len(levels) < 1 or not np.all(np.isin(levels, (-1, 1))):
        raise LoopError("levels must be a non-empty sequence of +1 and -1")
    maps = period_maps(values, f_in, substeps, delay)
    sine, cosine = _drive(float(amplitude), f_in, 0, len(levels))
    bits, xs, ys = _run(maps, sine, cosine, levels)
    vx, vy, time = _expand(maps, xs, ys, bits, sine, cosine, 0)
    return {"bits": bits, "vx": vx, "vy": vy, "time": time, "fs": FS,
            "substeps": substeps, "f_in": f_in, "amplitude": float(amplitude)}


def largest_step(v, substeps):
    """Largest |v(t) - v(t_edge)| for t within the period after any edge.

    v holds periods * substeps + 1 samples, the edge of each period followed
    by its sub-steps, and the edge after the last period. The sample at the
    next edge is part of the period, so a jump held to the end is counted.
    """
    v = np.asarray(v, dtype=float)
    _check_count("substeps", substeps, 1)
    if v.ndim != 1 or len(v) < substeps + 1 or (len(v) - 1) % substeps:
        raise LoopError(f"{len(v)} samples are not a whole number of periods of {substeps} "
                        f"sub-steps plus the closing edge")
    periods = (len(v) - 1) // substeps
    within = np.empty((periods, substeps + 1))
    within[:, :substeps] = v[:-1].reshape(periods, substeps)
    within[:, substeps] = v[substeps::substeps]
    return float(np.max(np.abs(within[:, 1:] - within[:, :1])))


def swings(values, amplitude_dbfs, periods=RECORD, substeps=16, delay=0.0, settle=SETTLE):
    """Swings of v(vx) and v(vy) with a 5937.5 Hz tone at amplitude_dbfs.

    rms and peak are taken over the sub-step samples of the record. The step
    of a node is the largest |v(t) - v(t_edge)| over t within the period after
    each clock edge (up to and including the next edge), over the record,
    sampled at the sub-steps, so substeps of 16 or more are needed to catch it.
    """
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    run = simulate(values, amplitude, periods, substeps=substeps, delay=delay, settle=settle)
    result = {}
    for node in ("vx", "vy"):
        trace = run[node]
        result[f"{node}_rms"] = float(np.sqrt(np.mean(trace[:-1] ** 2)))
        result[f"{node}_peak"] = float(np.max(np.abs(trace)))
        result[f"{node}_step_max"] = largest_step(trace, substeps)
    return result


def _band_bins(count, fs, band):
    # Allow for rounding when the band edge falls exactly on a bin
    bins = int(math.floor(band * count / fs * (1 + 1e-12)))
    if bins < MIN_BAND_BINS:
        raise LoopError(f"{count} samples give {bins} bins up to {band:g} Hz, "
                        f"fewer than {MIN_BAND_BINS}")
    return bins


def _check_tone(bin, band_bins, spread):
    _check_count("bin", bin, 1)
    if bin - spread <= DC_BINS or bin + spread > band_bins:
        raise LoopError(f"bin {bin} must keep {spread} bins clear of the DC bins 0 to {DC_BINS} "
                        f"and of the band edge at bin {band_bins}")


def spectrum(bits, fs, band=20e3, window="hann", full_scale=FULL_SCALE):
    """One-sided power spectrum of a bitstream, in V^2 per bin.

    The bits are scaled by full_scale, the input amplitude in volts that the
    full-scale bitstream stands for. The window is normalised for noise, so
    summing bins gives power, and a coherent tone's power is the sum over its
    bin and two bins either side. Refuses records with fewer than 64 bins in
    the band.
    """
    if window not in WINDOWS:
        raise LoopError(f"window {window!r} is not supported, use one of {', '.join(WINDOWS)}")
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or not np.all(np.isfinite(bits)):
        raise LoopError("bits must be a one-dimensional finite sequence")
    if not (math.isfinite(fs) and fs > 0 and math.isfinite(band) and 0 < band < fs / 2):
        raise LoopError(f"fs = {fs!r} Hz and band = {band!r} Hz must satisfy 0 < band < fs/2")
    count = len(bits)
    resolution = fs / count
    band_bins = _band_bins(count, fs, band)

    taper = scipy.signal.get_window(window, count, fftbins=True)
    transform = np.fft.rfft(bits * full_scale * taper)
    power = 2 * np.abs(transform) ** 2 / (count * np.sum(taper ** 2))
    power[0] /= 2
    return {"frequency": np.arange(len(power)) * resolution, "power": power,
            "resolution": resolution, "band_bins": band_bins, "window": window}


def analyse(bits, fs, bin, band=20e3, window="hann", full_scale=FULL_SCALE):
    """SQNDR and in-band noise of a bitstream with a coherent tone on bin.

    The noise counts the bins from 3 up to band, less the tone and two bins
    either side, and the excluded bins are not filled in. Powers are in V^2
    referred to the input. Returns sqndr_db, noise_power, signal_power,
    signal_dbfs, noise_bins and band.
    """
    result = spectrum(bits, fs, band, window, full_scale)
    power = result["power"]
    spread = WINDOWS[window]
    _check_tone(bin, result["band_bins"], spread)
    tone = np.arange(bin - spread, bin + spread + 1)
    noise = np.setdiff1d(np.arange(DC_BINS + 1, result["band_bins"] + 1), tone)
    signal_power = float(np.sum(power[tone]))
    noise_power = float(np.sum(power[noise]))
    if not (signal_power > 0 and noise_power > 0):
        raise LoopError(f"signal power {signal_power:g} V^2 and noise power {noise_power:g} V^2 "
                        f"must both be positive")
    return {"sqndr_db": 10 * math.log10(signal_power / noise_power), "noise_power": noise_power,
            "signal_power": signal_power,
            "signal_dbfs": 10 * math.log10(signal_power / (FULL_SCALE ** 2 / 2)),
            "noise_bins": len(noise), "band": band}


def sqnr(values, amplitude_dbfs, n=RECORD, bin=TONE_BIN, band=20e3, substeps=1, delay=0.0,
         settle=SETTLE, window="hann"):
    """SQNDR of the ideal modulator with a coherent tone on bin of n samples.

    The bitstream is referred to the input with full scale 1.8 R_IN / R_DAC
    volts, which is 1.8 V peak when R_IN = R_DAC. Returns the dict of analyse
    plus the bits.
    """
    # Refuse a short record or a stray tone before the run
    v = check_values(values)
    _check_count("n", n, 1)
    if window not in WINDOWS:
        raise LoopError(f"window {window!r} is not supported, use one of {', '.join(WINDOWS)}")
    _check_tone(bin, _band_bins(n, FS, band), WINDOWS[window])
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    run = simulate(values, amplitude, n, f_in=bin * FS / n, substeps=substeps, delay=delay,
                   settle=settle)
    result = analyse(run["bits"], FS, bin, band, window, REFERENCE * v["R_IN"] / v["R_DAC"])
    result["bits"] = run["bits"]
    return result
