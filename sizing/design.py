# Loop-filter sizing

import math

import numpy as np

from . import area, loop, mna, noise

FS = 20.48e6
BAND = 20e3
F_LOW = 20.0
FULL_SCALE = 1.8
SIGNAL_POWER = FULL_SCALE ** 2 / 2
BOLTZMANN = 1.380649e-23
ROOM = 300.15

# Targets of the filter: the NTF zero at f_BW/sqrt(3), the loop-filter zero
# 15 % below fs/1.5 rad/s for the spread of Gm and C3, and Gm R_P = 2
F0 = BAND / math.sqrt(3)
Q_TARGET = 1.0
OMEGA_Z = 0.85 * FS / 1.5
GM_RP = 2.0

# Budgets. DR keeps 6 dB above the specification's 80 dB. The vx limit is
# the linear range assumed for the tail-resistor pair (x = v/(2 n UT) of
# 0.28 before linearisation), to be checked by the OTA's own bench; the vy
# limit is the output range of a cascoded OTA at 1.8 V, differential.
DR_MIN = 80.0
DR_MARGIN = 6.0
VX_PEAK_MAX = 0.020
VY_PEAK_MAX = 0.6
F0_LIMIT = 0.15
Q_MIN = 0.6
TEMPERATURES = (-40.0, 27.0, 125.0)

# OTA assumptions, for the OTA's own bench to confirm. The input devices
# have 160 um2 of gate each and sit with their sources 0.35 V above the
# substrate (vx at 0.9 V less their vgs). The tail resistor takes the
# device's gm down by 1.71, so the device carries gm = 1.71 x the per-side
# Gm, and its own thermal noise adds to the pair's. The loads are pfets of
# 4 um by 16 um, low in gm for their current, and every output is cascoded
# to at least 1 GOhm.
INPUT_W = 40.0
INPUT_L = 4.0
INPUT_VSB = 0.35
LOAD_W = 4.0
LOAD_L = 16.0
DEGENERATION = 1.71
REFERENCE_CURRENT = 1.2e-6
R_OUT = 1e9

# Excess loop delay of the retimed DAC, the top of the range that the
# review's loop model allowed
LOOP_DELAY = 5e-9


class SizingError(Exception):
    pass


# Noise

def frequencies(points=400):
    return np.geomspace(F_LOW, BAND, points)


def integrate(f, psd):
    return float(np.trapezoid(psd, f))


class OtaNoise:
    """Input-referred noise of the OTA at the current its Gm asks for.

    The constant-gm bias holds gm, so in weak inversion the current follows
    absolute temperature from the gm over current of the input device at
    1.2 uA and 27 C. ngspice .noise runs on the kit's models give the
    densities of the input device and the load at that current.
    """

    def __init__(self, pdk_root=None):
        self.pdk_root = pdk_root
        self.reference = noise.device_noise("nfet_01v8", INPUT_W, INPUT_L, REFERENCE_CURRENT,
                                            vsb=INPUT_VSB, pdk_root=pdk_root, name="ota-reference")
        self.cache = {}

    def current(self, gm_single, temperature=27.0):
        device_gm = DEGENERATION * 2 * gm_single
        return REFERENCE_CURRENT * device_gm / self.reference["gm"] * (temperature + 273.15) / ROOM

    def prepare(self, gms, temperature):
        """Run the devices at every Gm of a scan at one temperature, in one batch each."""
        wanted = sorted({round(self.current(gm, temperature), 12) for gm in gms
                         if (round(self.current(gm, temperature), 12), temperature) not in self.cache})
        if not wanted:
            return
        tag = f"{temperature:g}".replace("-", "m")
        inputs = noise.device_noises("nfet_01v8", INPUT_W, INPUT_L, wanted, vsb=INPUT_VSB,
                                     temp=temperature, pdk_root=self.pdk_root, name=f"ota-input-{tag}")
        loads = noise.device_noises("pfet_01v8", LOAD_W, LOAD_L, wanted, temp=temperature,
                                    pdk_root=self.pdk_root, name=f"ota-load-{tag}")
        for current, device, load in zip(wanted, inputs, loads):
            self.cache[(current, temperature)] = (device, load)

    def parts(self, gm_single, f, temperature=27.0):
        """Differential input-referred PSDs (V^2/Hz) of the pair, its tail resistor and its loads."""
        key = (round(self.current(gm_single, temperature), 12), temperature)
        if key not in self.cache:
            self.prepare([gm_single], temperature)
        device, load = self.cache[key]
        side = 2 * gm_single
        kt = BOLTZMANN * (temperature + 273.15)
        tail = 2 * (DEGENERATION - 1) / device["gm"]

        def density(result):
            return np.interp(np.log(f), np.log(result["frequency"]), result["density"] ** 2)

        return {
            "pair": 2 * density(device),
            "tail": np.full_like(f, 4 * kt * tail),
            "loads": 2 * density(load) * (load["gm"] / side) ** 2,
        }

    def psd(self, gm_single, f, temperature=27.0):
        return sum(self.parts(gm_single, f, temperature).values())


def at_temperature(values, kit, temperature):
    """Values at a temperature: R_P in its material, R2 in its own, Gm R_P held."""
    scale_p = kit.high_ratio(temperature) if INPUT_TYPE == "res_high_po" else kit.xhigh_ratio(temperature)
    scale_2 = kit.xhigh_ratio(temperature)
    scaled = dict(values)
    scaled["R_IN"] *= scale_p
    scaled["R_DAC"] *= scale_p
    scaled["R2"] *= scale_2
    scaled["Gm"] /= scale_p
    return scaled


def noise_budget(values, ota, quantisation, kit=None, temperature=27.0):
    """Input-referred noise powers (V^2) over 20 Hz to 20 kHz, and the DR they leave."""
    f = frequencies()
    hot = values if kit is None else at_temperature(values, kit, temperature)
    kelvin = temperature + 273.15
    thermal = mna.noise_psd(hot, f, gamma=1.0, temperature=kelvin)

    # Weight the OTA's own density by the filter's input-referred gain
    weight = thermal["OTA"] / (4 * BOLTZMANN * kelvin / hot["Gm"])
    parts = ota.parts(values["Gm"], f, temperature)
    budget = {
        "R_IN": integrate(f, thermal["R_IN"]),
        "R_DAC": integrate(f, thermal["R_DAC"]),
        "R2": integrate(f, thermal["R2"]),
        "OTA pair": integrate(f, parts["pair"] * weight),
        "OTA tail": integrate(f, parts["tail"] * weight),
        "OTA loads": integrate(f, parts["loads"] * weight),
        "quantisation": quantisation,
    }
    total = sum(budget.values())
    budget["total"] = total
    budget["dr_db"] = 10 * math.log10(SIGNAL_POWER / total)
    return budget


def snr_db(power):
    return 10 * math.log10(SIGNAL_POWER / power)


# Cells that carry the filter

# Common-centroid patterns of two capacitors with n units each
MIM_PATTERNS = {
    2: ["AB", "BA"],
    4: ["AABB", "BBAA"],
    6: ["AAABBB", "BBBAAA"],
    8: ["AAAABBBB", "BBBBAAAA"],
    12: ["AAABBB", "BBBAAA", "BBBAAA", "AAABBB"],
    16: ["AAAABBBB", "BBBBAAAA", "BBBBAAAA", "AAAABBBB"],
}
MIM_UNIT_MIN = 2.0
MIM_UNIT_MAX = 30.0
MIM_DUMMY = 2.0

# Poly resistors: R_IN and R_DAC in res_high_po, R2 in res_xhigh_po
INPUT_TYPE = "res_high_po"
INPUT_WIDTH = 0.35
R2_TYPE = "res_xhigh_po"
R2_WIDTH = 0.35
R2_SWITCH_L = 0.5


def mim_unit(value, units, kit, corner="nom"):
    """Side in um, on the 5 nm grid, of a square unit that gives value / units."""
    ca = kit.mim_ca[corner]
    offset = kit.mim_offset[corner][0]
    side = math.sqrt(value / units / ca) - offset
    return round(side * 200) / 200


def mim_options(names, value, kit):
    """Parameter dicts of the mim_array cells that draw two capacitors of one value."""
    options = []
    for units, pattern in MIM_PATTERNS.items():
        side = mim_unit(value, units, kit)
        if MIM_UNIT_MIN <= side <= MIM_UNIT_MAX:
            options.append({"primitive": "mim_array", "unit": f"{side:g}", "dummy": f"{MIM_DUMMY:g}",
                            "capacitors": list(names), "pattern": pattern})
    if not options:
        raise SizingError(f"no mim_array draws two capacitors of {value:.4g} F")
    return options


def r2_drawn(r2):
    """Drawn R2 that, with both OTA outputs' R_OUT across it, gives the model's R2."""
    if r2 >= 2 * R_OUT:
        raise SizingError(f"R2 of {r2:.3g} ohm is not below the OTA's 2 x {R_OUT:.3g} ohm")
    return r2 / (1 - r2 / (2 * R_OUT))


def r2_trim(values, span):
    """res_trim parameters of R2 for a span (low, high) of R2 over its nominal drawn value."""
    low, high = span
    drawn = r2_drawn(values["R2"])
    unit = (high - low) * drawn / 31
    return {"primitive": "res_trim", "type": R2_TYPE, "width": f"{R2_WIDTH:g}", "bits": 5,
            "unit": f"{unit:.0f}", "fixed": f"{low * drawn:.0f}", "switch_l": f"{R2_SWITCH_L:g}"}


def input_array(values, strips):
    """res_array parameters of R_IN,D and R_DAC,D of both sides."""
    pattern = "ABCDDCBA" * (strips // 2)
    return {"primitive": "res_array", "type": INPUT_TYPE, "width": f"{INPUT_WIDTH:g}",
            "resistors": ["rin_p", "rin_n", "rdac_p", "rdac_n"], "value": f"{values['R_IN'] / 2:.0f}",
            "pattern": pattern}


def filter_cells(values, kit, span):
    """Every option of every loop-filter cell, as {cell: [params, ...]}.

    C1 and C2 float between the two sides as two anti-parallel halves, and
    C3,D = 2 C3 sits on each side.
    """
    return {
        "mim_c1": mim_options(("c1a", "c1b"), values["C1"] / 2, kit),
        "mim_c2": mim_options(("c2a", "c2b"), values["C2"] / 2, kit),
        "mim_c3": mim_options(("c3p", "c3n"), 2 * values["C3"], kit),
        "res_in_dac": [input_array(values, strips) for strips in (2, 4)],
        "res_r2": [r2_trim(values, span)],
    }


def smallest_cells(candidates, kit, span):
    """The smallest option of every cell of every candidate, planned in one batch."""
    batch = {}
    for index, values in enumerate(candidates):
        for cell, options in filter_cells(values, kit, span).items():
            for number, params in enumerate(options):
                batch[f"{cell}_{index}_{number}"] = params
    sizes = area.areas(batch)
    chosen = []
    for index, values in enumerate(candidates):
        cells = {}
        for cell, options in filter_cells(values, kit, span).items():
            best = min(range(len(options)), key=lambda number: sizes[f"{cell}_{index}_{number}"][2])
            width, height, square = sizes[f"{cell}_{index}_{best}"]
            cells[cell] = {"params": options[best], "width": width, "height": height, "area": square}
        chosen.append(cells)
    return chosen


# Evaluation of a candidate

def evaluate(values, ota, sizes, kit):
    """Every figure of one candidate: its filter, noise, swings and area."""
    omega0, q = mna.omega0_q(values)
    quantisation = loop.sqnr(values, -60.0, delay=LOOP_DELAY)
    budgets = {temperature: noise_budget(values, ota, quantisation["noise_power"], kit, temperature)
               for temperature in TEMPERATURES}
    worst_temperature = min(budgets, key=lambda temperature: budgets[temperature]["dr_db"])
    half = loop.swings(values, -6.0, delay=LOOP_DELAY)
    full = loop.swings(values, 0.0, delay=LOOP_DELAY)
    total = sum(cell["area"] for name, cell in sizes.items())
    return {
        "values": values,
        "f0": omega0 / (2 * math.pi),
        "q": q,
        "omega_z": mna.zero(values),
        "dq_dgm": mna.dq_dgm(values),
        "dc_gain": mna.dc_gain(values),
        "noise": budgets[worst_temperature],
        "noise_by_temperature": budgets,
        "worst_temperature": worst_temperature,
        "swing_half": half,
        "swing_full": full,
        "cells": sizes,
        "area": total,
        "ota_current": ota.current(values["Gm"]),
    }


def failures(result):
    """Budgets a candidate misses, as short reasons."""
    reasons = []
    if result["noise"]["dr_db"] < DR_MIN + DR_MARGIN:
        reasons.append(f"DR {result['noise']['dr_db']:.1f} dB")
    if result["swing_half"]["vx_peak"] > VX_PEAK_MAX:
        reasons.append(f"vx {result['swing_half']['vx_peak'] * 1e3:.1f} mV")
    if result["swing_full"]["vy_peak"] > VY_PEAK_MAX:
        reasons.append(f"vy {result['swing_full']['vy_peak'] * 1e3:.0f} mV")
    return reasons


def candidates(r_in_values, r2_values):
    """Values of every R_IN and R2 that meets the targets, both roots of each."""
    found = []
    for r_in in r_in_values:
        for r2 in r2_values:
            for values in mna.design_candidates(F0, Q_TARGET, OMEGA_Z, r_in, GM_RP, r2):
                found.append(values)
    return found


def scan(kit, ota, span, r_in_values, r2_values, log=print):
    """Evaluate every candidate; returns the results in scan order."""
    found = candidates(r_in_values, r2_values)
    if not found:
        raise SizingError("no candidate meets f0, Q and omega_z")
    log(f"sizing: {len(found)} candidates, planning their cells")
    sizes = smallest_cells(found, kit, span)
    for temperature in TEMPERATURES:
        ota.prepare([values["Gm"] for values in found], temperature)
    results = []
    for values, cells in zip(found, sizes):
        result = evaluate(values, ota, cells, kit)
        result["failures"] = failures(result)
        log(f"sizing: R_IN {values['R_IN'] / 1e3:6.0f} k  R2 {values['R2'] / 1e6:5.1f} M  "
            f"C1 {values['C1'] * 1e12:6.2f} p  C2 {values['C2'] * 1e12:5.2f} p  "
            f"C3 {values['C3'] * 1e12:5.3f} p  DR {result['noise']['dr_db']:5.1f} dB  "
            f"vx {result['swing_half']['vx_peak'] * 1e3:5.1f} mV  "
            f"area {result['area']:8.0f} um2  {', '.join(result['failures']) or 'meets'}")
        results.append(result)
    return results


def choose(results):
    """The smallest candidate that meets every budget."""
    meeting = [result for result in results if not result["failures"]]
    if not meeting:
        raise SizingError("no candidate meets every budget")
    return min(meeting, key=lambda result: result["area"])


# Process and temperature

# R and C corners of the specification's corners, and the crossings of R
# against C that the trim must also reach
PROCESS = {
    "tt": ("nom", "nom"),
    "ss_hot": ("high", "high"),
    "ff_cold": ("low", "low"),
    "r_high_c_low": ("high", "low"),
    "r_low_c_high": ("low", "high"),
}
TRIM_TEMPERATURE = 27.0
R2_CODES = 32
GM_CODES = 16

# Materials of R_P (with R_bias, so that Gm R_P holds) and of R2, as
# {type: fraction}
OPTIONS = {
    "plan": {"r_p": "res_xhigh_po", "r2": {"res_xhigh_po": 1.0}},
    "r2_iso": {"r_p": "res_xhigh_po", "r2": {"res_xhigh_po": None, "res_iso_pw": None}},
    "r2_high": {"r_p": "res_xhigh_po", "r2": {"res_xhigh_po": None, "res_high_po": None}},
    "r_p_high": {"r_p": "res_high_po", "r2": {"res_xhigh_po": 1.0}},
}


def sheet_ratio(kit, kind, corner):
    """Sheet resistance of a type at an R corner over its nominal one."""
    table = {"res_xhigh_po": kit.xhigh_rs, "res_high_po": kit.high_rs, "res_iso_pw": kit.pw_rs}[kind]
    return table[corner] / table["nom"]


def temperature_ratio(kit, kind, corner, temperature, library="combined"):
    """R(T)/R(27 C) of a type, under the combined card or the kit's ngspice library."""
    if kind == "res_xhigh_po":
        if library == "combined":
            return kit.xhigh_ratio(temperature, corner)
        return kit.ngspice_xhigh_ratio(temperature)
    if kind == "res_high_po":
        return kit.high_ratio(temperature) if library == "combined" else kit.ngspice_high_ratio(temperature)
    return kit.iso_pw_ratio(temperature)


def resistor_ratio(kit, mix, corner, temperature, library="combined"):
    """R over its nominal drawn value for a mix {type: fraction} at a corner and temperature."""
    return sum(fraction * sheet_ratio(kit, kind, corner) *
               temperature_ratio(kit, kind, corner, temperature, library)
               for kind, fraction in mix.items())


def capacitor_ratio(kit, side, corner):
    """Capacitance of a square MIM unit of this side at a C corner over nominal."""
    return kit.mim_capacitance(side, side, corner) / kit.mim_capacitance(side, side, "nom")


def filter_at(values, kit, option, units, corner, temperature, r2_scale=1.0, gm_scale=1.0,
              library="combined"):
    """Values of the filter at a corner and temperature, with trim scales of R2 and Gm.

    Gm follows 1/R_bias, and R_bias is drawn in the material of R_P, so Gm
    R_P holds over process and temperature; gm_scale is the trim's own step.
    """
    r_corner, c_corner = PROCESS[corner]
    scale_p = resistor_ratio(kit, {option["r_p"]: 1.0}, r_corner, temperature, library)
    scale_2 = resistor_ratio(kit, option["r2"], r_corner, temperature, library)
    scaled = dict(values)
    scaled["R_IN"] = values["R_IN"] * scale_p
    scaled["R_DAC"] = values["R_DAC"] * scale_p
    scaled["R2"] = values["R2"] * scale_2 * r2_scale
    scaled["Gm"] = values["Gm"] / scale_p * gm_scale
    for name in ("C1", "C2", "C3"):
        scaled[name] = values[name] * capacitor_ratio(kit, units[name], c_corner)
    return scaled


def r2_steps(span):
    low, high = span
    return [low + (high - low) * code / (R2_CODES - 1) for code in range(R2_CODES)]


def gm_steps(span):
    """Gm over its nominal for each code of a bank R_bias = fixed + code x unit.

    Gm follows 1/R_bias, so its steps are uneven but monotonic.
    """
    low, high = span
    r_high, r_low = 1 / low, 1 / high
    return [1 / (r_high - (r_high - r_low) * code / (GM_CODES - 1)) for code in range(GM_CODES)]


def trim(values, kit, option, units, corner, r2_span, gm_span):
    """Codes of R2 and Gm that a 27 C trim finds at a corner: R2 for f0, Gm for Q, R2 again.

    The search is exhaustive over each code, which the study can afford;
    the bench's search is a bisection.
    """
    r2_code = (R2_CODES - 1) // 2
    gm_code = (GM_CODES - 1) // 2
    r2_list = r2_steps(r2_span)
    gm_list = gm_steps(gm_span)

    def at(r2_code, gm_code):
        scaled = filter_at(values, kit, option, units, corner, TRIM_TEMPERATURE,
                           r2_list[r2_code], gm_list[gm_code])
        omega0, q = mna.omega0_q(scaled)
        return omega0 / (2 * math.pi), q

    for _ in range(2):
        r2_code = min(range(R2_CODES), key=lambda code: abs(at(code, gm_code)[0] / F0 - 1))
        gm_code = min(range(GM_CODES), key=lambda code: abs(at(r2_code, code)[1] - Q_TARGET)
                      if at(r2_code, code)[1] > 0 else math.inf)
    return r2_code, gm_code


def held(values, kit, option, units, r2_span, gm_span, library="combined"):
    """f0 error and Q at every corner and temperature with the 27 C codes held."""
    table = {}
    for corner in PROCESS:
        r2_code, gm_code = trim(values, kit, option, units, corner, r2_span, gm_span)
        rows = {}
        for temperature in TEMPERATURES:
            scaled = filter_at(values, kit, option, units, corner, temperature,
                               r2_steps(r2_span)[r2_code], gm_steps(gm_span)[gm_code], library)
            omega0, q = mna.omega0_q(scaled)
            rows[temperature] = {"f0_err": omega0 / (2 * math.pi) / F0 - 1, "q": q}
        table[corner] = {"r2_code": r2_code, "gm_code": gm_code, "rows": rows}
    return table


def worst(table):
    """The worst f0 error either way and the least Q over a held table."""
    errors = [row["f0_err"] for entry in table.values() for row in entry["rows"].values()]
    qs = [row["q"] for entry in table.values() for row in entry["rows"].values()]
    return min(errors), max(errors), min(qs)


# Trim span

TRIM_STEPS_MARGIN = 2
GM_BIAS_ERROR = 0.10
F0_MARGIN = 0.03
Q_MARGIN = 0.1


def r2_span(values, kit, option, units):
    """Span of R2 over its drawn value that brings f0 to nominal at every corner at 27 C.

    omega0^2 goes as 1/R2, so a corner whose omega0 is k times the nominal
    values' asks for R2 x k^2; with every C scaled alike by sC that is
    1/(sP s2 sC^2), where sP and s2 are the corner's ratios of R_P and R2.
    Two steps are added at each end.
    """
    needed = {}
    for corner in PROCESS:
        # Each capacitor moves with its own unit, so take the exact ratio of omega0
        omega0, _ = mna.omega0_q(filter_at(values, kit, option, units, corner, TRIM_TEMPERATURE))
        needed[corner] = (omega0 / (2 * math.pi * F0)) ** 2 * (2 * math.pi * F0) ** 2 / mna.omega0_q(values)[0] ** 2
    low, high = min(needed.values()), max(needed.values())
    step = (high - low) / (R2_CODES - 1 - 2 * TRIM_STEPS_MARGIN)
    return (low - TRIM_STEPS_MARGIN * step, high + TRIM_STEPS_MARGIN * step), needed


def gm_span(values, kit, option, units, span):
    """Span of Gm over nominal that brings Q to its target at every corner once R2 is trimmed.

    Q's denominator is linear in Gm, so the Gm it needs is exact. The span
    adds the bias generator's own error either way.
    """
    needed = {}
    r2_list = r2_steps(span)
    for corner in PROCESS:
        best = min(r2_list, key=lambda scale: abs(mna.omega0_q(
            filter_at(values, kit, option, units, corner, TRIM_TEMPERATURE, scale))[0] / (2 * math.pi * F0) - 1))
        scaled = filter_at(values, kit, option, units, corner, TRIM_TEMPERATURE, best)
        omega0, _ = mna.omega0_q(scaled)
        r_p = scaled["R_IN"] * scaled["R_DAC"] / (scaled["R_IN"] + scaled["R_DAC"])
        first = r_p * (scaled["C1"] + scaled["C3"]) + scaled["R2"] * (scaled["C2"] + scaled["C3"])
        slope = scaled["R2"] * r_p * scaled["C3"]
        gm = (first - 1 / (omega0 * Q_TARGET)) / slope
        needed[corner] = gm / scaled["Gm"]
    low = min(needed.values()) * (1 - GM_BIAS_ERROR)
    high = max(needed.values()) * (1 + GM_BIAS_ERROR)
    return (low, high), needed


def option_mix(option, fraction):
    """The option with its R2 split at fraction of the second material."""
    kinds = list(option["r2"])
    if len(kinds) == 1:
        return dict(option)
    return {"r_p": option["r_p"], "r2": {kinds[0]: 1 - fraction, kinds[1]: fraction}}


def within(table):
    low, high, least = worst(table)
    return (low >= -(F0_LIMIT - F0_MARGIN) and high <= F0_LIMIT - F0_MARGIN
            and least >= Q_MIN + Q_MARGIN)


def temperature_options(values, kit, units):
    """Every material option with its least R2 split that meets f0 and Q, or None."""
    results = {}
    for name, option in OPTIONS.items():
        fractions = [0.0] if len(option["r2"]) == 1 else [step / 20 for step in range(1, 21)]
        found = None
        for fraction in fractions:
            mix = option_mix(option, fraction)
            span, _ = r2_span(values, kit, mix, units)
            gms, _ = gm_span(values, kit, mix, units, span)
            table = held(values, kit, mix, units, span, gms)
            if within(table):
                found = {"option": mix, "fraction": fraction, "r2_span": span, "gm_span": gms,
                         "table": table}
                break
            found = {"option": mix, "fraction": fraction, "r2_span": span, "gm_span": gms,
                     "table": table, "misses": True}
        results[name] = found
    return results


# The study

R_IN_GRID = (0.6e6, 0.8e6, 1.0e6, 1.2e6, 1.4e6, 1.6e6, 2.0e6)
R2_GRID = (20e6, 25e6, 30e6, 35e6, 40e6, 45e6, 50e6, 60e6)
CHOSEN_OPTION = "r_p_high"
MIM_DENSITY = 1.1e-15
OTHER_BLOCKS = {
    "OTA, CMFB and bias (plan)": 4000.0,
    "comparator, latch, DAC and clock (plan)": 1500.0,
}
ROUTING = 0.20


def cell_units(cells):
    """Unit side of each capacitor's MIM array, in um."""
    return {"C1": float(cells["mim_c1"]["params"]["unit"]),
            "C2": float(cells["mim_c2"]["params"]["unit"]),
            "C3": float(cells["mim_c3"]["params"]["unit"])}


def option_areas(values, kit, options):
    """Area of the resistors of each material option: R_IN and R_DAC, and R2 at its span.

    An R2 split at a fraction f is taken as a trim chain of res_xhigh_po
    over (1 - f) of R2 and a pair of strips of the other material holding
    f of R2 at the top of the span, which slightly overstates it.
    """
    batch = {}
    for name, found in options.items():
        option = found["option"]
        low, high = found["r2_span"]
        extra = {kind: fraction for kind, fraction in option["r2"].items() if kind != R2_TYPE}
        share = 1 - sum(extra.values())
        if share > 0:
            chain = dict(values)
            chain["R2"] = values["R2"] * share
            batch[f"{name}_r2"] = r2_trim(chain, (low, high))
        for kind, fraction in extra.items():
            width = "2.65" if kind == "res_iso_pw" else "0.35"
            batch[f"{name}_{kind}"] = {"primitive": "res_array", "type": kind, "width": width,
                                      "resistors": ["r2a", "r2b"],
                                      "value": f"{fraction * high * values['R2'] / 2:.0f}",
                                      "pattern": "ABBA"}
        inputs = input_array(values, 4)
        inputs["type"] = option["r_p"]
        batch[f"{name}_inputs"] = inputs
    sizes = area.areas(batch)
    return {name: sum(size[2] for key, size in sizes.items() if key.startswith(name + "_"))
            for name in options}


def run(pdk_root=None, log=print):
    """The whole study; returns everything the report and the cells need."""
    from .kit import read_kit
    kit = read_kit(pdk_root)
    ota = OtaNoise(pdk_root)

    # Scan with a first R2 span from the plan's values and 20 um units
    starting = mna.design(F0, Q_TARGET, OMEGA_Z, 0.8e6, GM_RP, 20e6)
    first_units = {"C1": 20.0, "C2": 20.0, "C3": 20.0}
    option = OPTIONS[CHOSEN_OPTION]
    span, _ = r2_span(starting, kit, option, first_units)
    results = scan(kit, ota, span, R_IN_GRID, R2_GRID, log)
    chosen = choose(results)
    values = chosen["values"]

    # Span and cells again with the chosen units
    units = cell_units(chosen["cells"])
    span, needed_r2 = r2_span(values, kit, option, units)
    gms, needed_gm = gm_span(values, kit, option, units, span)
    cells = smallest_cells([values], kit, span)[0]
    chosen = evaluate(values, ota, cells, kit)
    chosen["failures"] = failures(chosen)
    units = cell_units(cells)

    # Temperature under both libraries, and the other material options
    options = temperature_options(values, kit, units)
    held_combined = held(values, kit, option, units, span, gms)
    held_ngspice = held(values, kit, option, units, span, gms, library="ngspice")
    resistor_areas = option_areas(values, kit, options)
    if not within(held_combined) or not within(held_ngspice):
        raise SizingError("the chosen values miss f0 or Q over temperature")

    # The vx swing against the loop delay, for the comparator and the clock
    delays = {}
    for delay in (0.0, LOOP_DELAY, 0.5 / FS):
        swing = loop.swings(values, -6.0, delay=delay)
        delays[delay] = (swing["vx_peak"], swing["vy_peak"])

    # The MNA solution against the thesis, and the cross-connected C3
    thesis = thesis_check(mna.thesis_comparison())
    cross_omega0, cross_q = mna.omega0_q(values, cross=True)
    cross = {"f0": cross_omega0 / (2 * math.pi), "q": cross_q, "omega_z": mna.zero(values, cross=True)}

    # Fully passive reference at the same R_P and f0
    r_p = values["R_IN"] / 2
    passive = {q: mna.passive_design(F0, q, r_p) for q in (0.3, 0.4, 0.45)}

    log(f"sizing: chose R_IN {values['R_IN'] / 1e3:.0f} k, R2 {values['R2'] / 1e6:.1f} M, "
        f"area {chosen['area']:.0f} um2, DR {chosen['noise']['dr_db']:.1f} dB")
    return {
        "kit": kit, "values": values, "chosen": chosen, "results": results, "units": units,
        "r2_span": span, "needed_r2": needed_r2, "gm_span": gms, "needed_gm": needed_gm,
        "options": options, "resistor_areas": resistor_areas, "held_combined": held_combined,
        "held_ngspice": held_ngspice, "passive": passive, "delays": delays,
        "thesis": thesis, "cross": cross,
    }


def thesis_check(comparison):
    """The rows of the thesis comparison; fails unless every form equals the MNA solution."""
    differing = [number for number, (_, equal) in comparison.items() if not equal]
    if not comparison or differing:
        raise SizingError("the MNA solution differs from the thesis in Equation "
                          + (", ".join(differing) or "(none compared)"))
    return [(number, quantity) for number, (quantity, _) in comparison.items()]


# Report and parameter files

HEADER = "Generated by make sizing (sizing/design.py); change the study, not this file."
POLY_CAP = 0.106e-15


def fmt(value, digits=3):
    return f"{value:.{digits}g}"


def si(value, unit, digits=3):
    prefixes = [(1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "µ"), (1e-9, "n"),
                (1e-12, "p"), (1e-15, "f")]
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def cell_file(name, params, title):
    lines = [f"# {title}", f"# {HEADER}"]
    for key, value in params.items():
        if isinstance(value, list):
            if key == "pattern" and len(value) > 1:
                lines.append("pattern {")
                lines += [f"    {row}" for row in value]
                lines.append("}")
            else:
                lines.append(f"{key} {{{' '.join(value)}}}")
        else:
            lines.append(f"{key} {value}")
    return "\n".join(lines) + "\n"


def cell_files(study):
    cells = study["chosen"]["cells"]
    titles = {
        "mim_c1": "C1, floating, as two anti-parallel halves",
        "mim_c2": "C2, floating, as two anti-parallel halves",
        "mim_c3": "C3,D of both sides",
        "res_in_dac": "R_IN,D and R_DAC,D of both sides, interdigitated",
        "res_r2": "R2, floating, a fixed part and a 5-bit trim chain",
    }
    return {f"cells/{name}.tcl": cell_file(name, cells[name]["params"], titles[name]) for name in titles}


def r2_parasitic(values, kit):
    """Poly-to-substrate capacitance of R2 at its nominal code, from the card's area law.

    The body's length follows from the sheet resistance over the width that
    the card narrows it to; the capacitance covers the drawn strip width
    less the card's 0.056 um.
    """
    width = R2_WIDTH - 0.056
    narrowed = width - 0.0672 * max(0.69 - R2_WIDTH, 0)
    length = values["R2"] * narrowed / kit.xhigh_rs["nom"]
    return POLY_CAP * length * width


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def report(study):
    kit = study["kit"]
    values = study["values"]
    chosen = study["chosen"]
    budget = chosen["noise"]
    cells = chosen["cells"]
    r_p = values["R_IN"] / 2
    gm = values["Gm"]
    half, full = chosen["swing_half"], chosen["swing_full"]
    low, high = study["r2_span"]
    gm_low, gm_high = study["gm_span"]
    filter_area = chosen["area"]
    others = sum(OTHER_BLOCKS.values())
    modulator = (filter_area + others) * (1 + ROUTING)
    out = []

    out.append("# Loop-filter sizing\n")
    out.append(f"<!-- {HEADER} -->\n")
    out.append(
        "This page gives the values that the loop filter is built with, and why. Every figure on it "
        "comes from the run of `make sizing` that wrote it, which also writes the parameter files of "
        "the filter's cells. The study solves the single-ended filter of the thesis \"A power-efficient "
        "Delta-Sigma ADC with a passive input stage for audio applications\", Section 3.3, by MNA "
        "(`sizing/mna.py`), runs the ideal modulator in time (`sizing/loop.py`), takes the input pair's "
        "noise from an ngspice .noise run on the kit's combined library (`sizing/noise.py`), reads the "
        "resistor and MIM cards from the kit (`sizing/kit.py`), and plans every cell with the BAMRES "
        "primitives to get its area (`sizing/area.py`).\n")

    out.append("## Chosen values\n")
    out.append(
        "The single-ended model holds differential quantities. Each side of the circuit carries half of "
        "R_IN and R_DAC, C3,D = 2 C3 sits on each side, and C1, C2 and R2 float between the sides. The "
        f"model's R2 includes the OTA's output resistance of {si(R_OUT, 'Ω')} on each side, so R2 is drawn "
        "slightly larger.\n")
    out.append(table(["Element", "Single-ended", "In the circuit", "Cell"], [
        ["R_IN, R_DAC", si(values["R_IN"], "Ω"), f"{si(values['R_IN'] / 2, 'Ω')} on each side, `{INPUT_TYPE}`", "`res_in_dac`"],
        ["R2", si(values["R2"], "Ω"), f"{si(r2_drawn(values['R2']), 'Ω')} drawn, floating at the nominal code, `{R2_TYPE}`, trim {low:.3f} to {high:.3f} of it", "`res_r2`"],
        ["C1", si(values["C1"], "F"), f"{si(values['C1'], 'F')} floating, two halves", "`mim_c1`"],
        ["C2", si(values["C2"], "F"), f"{si(values['C2'], 'F')} floating, two halves", "`mim_c2`"],
        ["C3", si(values["C3"], "F"), f"C3,D = {si(2 * values['C3'], 'F')} on each side", "`mim_c3`"],
        ["Gm", si(gm, "S"), f"{si(2 * gm, 'S')} on each side", "`ota`"],
    ]))
    out.append("")
    out.append(table(["Figure", "Value", "Target"], [
        ["f0", si(chosen["f0"], "Hz", 4), f"f_BW/√3 = {si(F0, 'Hz', 4)}"],
        ["Q", f"{chosen['q']:.3f}", f"{Q_TARGET:g}"],
        ["ωz = Gm/C3", f"{chosen['omega_z'] / 1e6:.2f} Mrad/s", f"0.85 fs/1.5 = {OMEGA_Z / 1e6:.2f} Mrad/s"],
        ["Gm R_P", f"{gm * r_p:.2f}", f"{GM_RP:g}"],
        ["DC gain of H_DAC, Gm R2/2", f"{chosen['dc_gain']:.1f}", ""],
        ["∂Q/∂Gm", f"{chosen['dq_dgm'] * 1e-6:.3f} per µS, {chosen['dq_dgm'] * gm / chosen['q']:.1f} % of Q for 1 % of Gm", ""],
    ]))
    out.append("")

    out.append("## For the blocks\n")
    out.append(
        "Swings are differential, from a noise-free run of the ideal loop of 65,536 clock periods with "
        "16 steps in each. The step is the largest change of the node within one clock period after an "
        f"edge. The DAC follows each decision after {LOOP_DELAY * 1e9:g} ns of excess loop delay. The OTA's current "
        f"assumes an input pair in weak inversion whose tail resistor divides its gm by {DEGENERATION}.\n")
    out.append(table(["Figure", "−6 dBFS", "0 dBFS"], [
        ["vx rms", si(half["vx_rms"], "V"), si(full["vx_rms"], "V")],
        ["vx peak", si(half["vx_peak"], "V"), si(full["vx_peak"], "V")],
        ["vx largest step in one period", si(half["vx_step_max"], "V"), si(full["vx_step_max"], "V")],
        ["vy rms", si(half["vy_rms"], "V"), si(full["vy_rms"], "V")],
        ["vy peak", si(half["vy_peak"], "V"), si(full["vy_peak"], "V")],
        ["vy largest step in one period", si(half["vy_step_max"], "V"), si(full["vy_step_max"], "V")],
    ]))
    out.append("")
    out.append(table(["Excess loop delay", "vx peak at −6 dBFS", "vy peak at −6 dBFS"],
                     [[f"{delay * 1e9:.1f} ns", si(vx, "V"), si(vy, "V")]
                      for delay, (vx, vy) in study["delays"].items()]))
    out.append("")
    out.append(table(["Block figure", "Value"], [
        ["Transconductance of each side", si(2 * gm, "S")],
        ["Resistance that R2 presents to each side", f"{si(values['R2'] / 2, 'Ω')} to the common mode at the nominal code"],
        ["Load of each OTA output", f"C2 = {si(values['C2'], 'F')} floating, C3,D = {si(2 * values['C3'], 'F')} to vx"],
        ["Input pair current, each side", f"{si(chosen['ota_current'], 'A')} at 27 °C, following absolute temperature"],
        ["OTA output resistance, each side", f"at least {si(R_OUT, 'Ω')}, which the model puts across R2; the input pair must be cascoded"],
        ["Excess loop delay", f"{LOOP_DELAY * 1e9:g} ns in the swings and the quantisation noise"],
        ["Input devices", f"`nfet_01v8`, {INPUT_W:g} µm by {INPUT_L:g} µm ({INPUT_W * INPUT_L:g} µm² of gate)"],
        ["R_bias material", f"`{OPTIONS[CHOSEN_OPTION]['r_p']}`, the material of R_P"],
        ["gm_trim range", f"Gm from {gm_low:.3f} to {gm_high:.3f} of nominal in 16 codes"],
        ["r2_trim range", f"R2 from {low:.3f} to {high:.3f} of {si(values['R2'], 'Ω')} in 32 codes"],
    ]))
    out.append("")

    out.append("## Noise and dynamic range\n")
    out.append(
        "Each source is referred to the input through its MNA transfer and integrated from 20 Hz to 20 kHz, "
        "with the resistors at their value and the temperature of each column. The OTA terms come from "
        "ngspice .noise runs of the input device (with its source 0.35 V above the substrate) and of the "
        f"load ({LOAD_W:g} µm by {LOAD_L:g} µm `pfet_01v8`) at the current of that temperature: both input "
        "devices, both loads referred to the input through their gm over the per-side Gm, and the tail "
        "resistor's thermal noise. The quantisation term is the in-band noise of the ideal loop at −60 dBFS "
        f"with {LOOP_DELAY * 1e9:g} ns of excess loop delay. Full scale is a differential sine of 1.8 V peak.\n")
    temperatures = list(chosen["noise_by_temperature"])
    header = ["Source"] + [f"{temperature:g} °C" for temperature in temperatures]
    rows = []
    for name, label in (("R_IN", "R_IN"), ("R_DAC", "R_DAC"), ("R2", "R2"), ("OTA pair", "OTA input pair"),
                        ("OTA tail", "OTA tail resistor"), ("OTA loads", "OTA loads"),
                        ("quantisation", "Quantisation"), ("total", "Total")):
        rows.append([label] + [f"{chosen['noise_by_temperature'][t][name]:.3g} V²" for t in temperatures])
    rows.append(["DR estimate"] + [f"{chosen['noise_by_temperature'][t]['dr_db']:.1f} dB" for t in temperatures])
    out.append(table(header, rows))
    out.append("")
    out.append(
        f"The worst estimate of DR is {budget['dr_db']:.1f} dB, at {chosen['worst_temperature']:g} °C, against "
        f"the specification's {DR_MIN:g} dB, and the study keeps {DR_MARGIN:g} dB of it for what the model "
        "leaves out (the CMFB, the bias and the comparator among them). The input pair's flicker noise sets "
        "most of the OTA's share, and no chopper removes it in this release.\n")

    out.append("## The choice\n")
    out.append(
        "ω0, Q and ωz fix the filter's dynamics, so two free values remain: R_IN (with Gm = "
        f"{GM_RP:g}/R_P and every capacitor scaling with it) and R2. A higher R_IN costs noise and resistor "
        "area and saves capacitor area; a higher R2 shrinks C1 and raises the vx swing. The study plans "
        "every candidate's cells and keeps the smallest that meets every budget:\n")
    out.append(table(["Budget", "Limit"], [
        ["DR estimate", f"at least {DR_MIN + DR_MARGIN:g} dB"],
        ["vx peak at −6 dBFS", f"at most {VX_PEAK_MAX * 1e3:g} mV, the linear range assumed for the OTA"],
        ["vy peak at 0 dBFS", f"at most {VY_PEAK_MAX:g} V, the output range of a cascoded OTA"],
        ["f0 with the 27 °C codes held", f"within ±{(F0_LIMIT - F0_MARGIN) * 100:g} %"],
        ["Q with the 27 °C codes held", f"at least {Q_MIN + Q_MARGIN:g}"],
    ]))
    out.append("")
    rows = []
    ranked = sorted(study["results"], key=lambda item: item["area"])
    for result in ranked[:10]:
        v = result["values"]
        rows.append([si(v["R_IN"], "Ω"), si(v["R2"], "Ω"), si(v["C1"], "F"), si(v["C2"], "F"),
                     si(v["C3"], "F"), f"{result['noise']['dr_db']:.1f}",
                     f"{result['swing_half']['vx_peak'] * 1e3:.1f}", f"{result['area']:.0f}",
                     ", ".join(result["failures"]) or "meets"])
    out.append(table(["R_IN", "R2", "C1", "C2", "C3", "DR (dB)", "vx (mV)", "Cells (µm²)", "Budgets"], rows))
    out.append("")
    missing = sum(1 for result in ranked if result["failures"])
    out.append(
        f"These are the ten smallest of {len(ranked)} candidates, of which {missing} miss a budget. The "
        "area is flat near the choice, so the OTA's needs (a larger Gm for lower noise, or a smaller vx "
        "swing) can move it a step without much cost. The last two budgets apply to the chosen values "
        "over process and temperature, below.\n")

    out.append("## Temperature\n")
    out.append(
        "The part is trimmed once at 27 °C and holds its codes. f0 goes as 1/√(R_P R2 C²), and MIM does "
        "not move with temperature, so the drift of R_P R2 sets the drift of f0. The combined library's "
        "card gives `res_xhigh_po` tc1 = "
        f"{kit.body_tc1_constant:.3g} − {-kit.body_tc1_slope:.3g}·rs per kelvin about {kit.body_tnom:g} °C, "
        f"so R moves by ×{kit.xhigh_ratio(-40):.3f} at −40 °C and ×{kit.xhigh_ratio(125):.3f} at 125 °C against "
        "27 °C at the typical sheet resistance. Gm follows 1/R_bias, and R_bias is drawn in the material "
        "of R_P, so Gm R_P holds and Q moves only with R2/R_P.\n")
    out.append(
        "The table compares the materials. Each row takes the least split of R2 that meets the limits, "
        "trims at 27 °C at every corner and holds the codes at −40 and 125 °C. The resistor area is that "
        "of R_IN, R_DAC and R2 at its trim span.\n")
    rows = []
    names = {"plan": "R_P and R2 in `res_xhigh_po`",
             "r2_iso": "R2 partly `res_iso_pw`",
             "r2_high": "R2 partly `res_high_po`",
             "r_p_high": "R_P and R_bias in `res_high_po`, R2 in `res_xhigh_po`"}
    for name, found in study["options"].items():
        worst_low, worst_high, least = worst(found["table"])
        rows.append([names[name], f"{found['fraction']:.2f}", f"{worst_low * 100:+.1f} %",
                     f"{worst_high * 100:+.1f} %", f"{least:.2f}", f"{study['resistor_areas'][name]:.0f}",
                     "misses" if found.get("misses") else "meets"])
    out.append(table(["Materials", "Split of R2", "f0 low", "f0 high", "Least Q", "Resistors (µm²)", "Limits"], rows))
    out.append("")
    out.append(
        "Only R_P in `res_high_po` meets the limits without adding much area. A split of R2 into "
        "`res_iso_pw` would also meet them, but at many times the area, and the combined library cannot "
        "simulate `res_iso_pw` in ngspice 45 (finding P1 of the design review), so no bench could "
        "rest on it. The study therefore draws R_IN, R_DAC and R_bias in `res_high_po` and R2 in "
        "`res_xhigh_po`.\n")
    for label, held_table in (("combined library", study["held_combined"]),
                              ("kit's ngspice library, whose `res_xhigh_po` body carries "
                               f"tc1 = {kit.ngspice_body_tc1:g}", study["held_ngspice"])):
        out.append(f"With the chosen values under the {label}:\n")
        rows = []
        for corner, entry in held_table.items():
            cells_row = [corner, str(entry["r2_code"]), str(entry["gm_code"])]
            for temperature in TEMPERATURES:
                row = entry["rows"][temperature]
                cells_row.append(f"{row['f0_err'] * 100:+.1f} %, {row['q']:.2f}")
            rows.append(cells_row)
        out.append(table(["Corner (R, C)", "r2 code", "gm code", "−40 °C: f0, Q", "27 °C: f0, Q", "125 °C: f0, Q"], rows))
        out.append("")

    out.append("## Trim span\n")
    out.append(
        "The R and C corners move f0 far more than temperature does, so R2 carries the trim of f0 and "
        "no C bank is needed. At a corner whose R_P, R2 and C are sP, s2 and sC times nominal, f0 is "
        "nominal when R2 is drawn at 1/(sP s2 sC²) of its value:\n")
    rows = []
    option = OPTIONS[CHOSEN_OPTION]
    for corner, (r_corner, c_corner) in PROCESS.items():
        sp = resistor_ratio(kit, {option["r_p"]: 1.0}, r_corner, TRIM_TEMPERATURE)
        s2 = resistor_ratio(kit, option["r2"], r_corner, TRIM_TEMPERATURE)
        sc = capacitor_ratio(kit, study["units"]["C1"], c_corner)
        rows.append([corner, f"{sp:.4f}", f"{s2:.4f}", f"{sc:.4f}", f"{study['needed_r2'][corner]:.4f}",
                     f"{study['needed_gm'][corner]:.4f}"])
    out.append(table(["Corner", "sP", "s2", "sC", "R2 factor", "Gm factor for Q = 1"], rows))
    out.append("")
    out.append(
        f"The R2 chain spans {low:.3f} to {high:.3f} of its drawn value, two steps beyond the extremes, "
        f"in 32 codes of {(high - low) / 31:.4f} each, so f0 lands within ±{(high - low) / 31 / 4 * 100:.1f} % "
        f"at 27 °C. Gm must then move from {min(study['needed_gm'].values()):.3f} to "
        f"{max(study['needed_gm'].values()):.3f} of nominal to bring Q back to {Q_TARGET:g}; the gm_trim bank "
        f"spans {gm_low:.3f} to {gm_high:.3f}, which adds ±{GM_BIAS_ERROR:.0%} for the bias generator's own error. "
        "A common C bank in place of the R2 chain would scale every capacitor from "
        f"{math.sqrt(low):.3f} to {math.sqrt(high):.3f} of its value, because f0 goes as 1/C but only as "
        "1/√R2. Drawn at its top, it would add about "
        f"{(math.sqrt(high) - 1) * (values['C1'] + values['C2'] + 4 * values['C3']) / MIM_DENSITY:.0f} µm² "
        "of MIM at 1.1 fF/µm² before its switches, which at 0.9 V are weak (finding P2 of the design "
        "review), where the R2 chain adds its part above the nominal value: "
        f"{(high - 1) * cells['res_r2']['area'] / high:.0f} µm² of the `res_r2` cell.\n")
    out.append(
        f"The R2 strips carry about {si(r2_parasitic(values, kit), 'F')} of poly-to-substrate capacitance at the "
        "nominal code, from the card's area law, which the ideal model leaves out. It adds to C2 in "
        "part, and the 27 °C trim absorbs its shift of f0 and Q.\n")

    out.append("## Area\n")
    rows = [[f"`{name}`", f"{cell['width']:.2f} × {cell['height']:.2f}", f"{cell['area']:.0f}"]
            for name, cell in cells.items()]
    rows.append(["Filter cells", "", f"{filter_area:.0f}"])
    for name, value in OTHER_BLOCKS.items():
        rows.append([name, "", f"{value:.0f}"])
    rows.append([f"Rings and routing, {ROUTING:.0%}", "", f"{(filter_area + others) * ROUTING:.0f}"])
    rows.append(["Modulator estimate", "", f"{modulator:.0f}"])
    out.append(table(["Part", "Size (µm)", "Area (µm²)"], rows))
    out.append("")
    out.append(
        f"The estimate of {modulator / 1e6:.3f} mm² lies under the specification's 0.2 mm² and its stretch "
        "row of 0.12 mm². The cells' areas are the BAMRES primitives' own, planned from the parameter files "
        "that this run wrote.\n")

    out.append("## The model\n")
    out.append(
        "The study solves the single-ended filter's netlist by MNA with sympy and compares each result "
        "with the thesis's form, as a symbolic difference that must simplify to zero. The run stops "
        "where one does not.\n")
    out.append(table(["Equation of Section 3.3", "Quantity", "MNA solution"],
                     [[number, quantity, "equal"] for number, quantity in study["thesis"]]))
    out.append("")
    cross = study["cross"]
    out.append(
        "With C3 connected across the sides the other way round (vx of one side to vy of the other), the "
        "same MNA puts the zero at +Gm/C3, in the right half plane, and adds 2 Gm R2 R_P C3 to 1/(ω0 Q), "
        "so the discriminant of the denominator is a sum of non-negative terms and Q < 1/2 for every "
        f"element value. At the chosen values it gives Q = {cross['q']:.3f}, and ωz = "
        f"{cross['omega_z'] / 1e6:.2f} Mrad/s in the form (1 + s/ωz), a zero at s = "
        f"{-cross['omega_z'] / 1e6:+.2f} Mrad/s.\n")

    out.append("## The passive reference\n")
    out.append(
        "A fully passive second-order RC filter (the thesis, Appendix B) cannot reach Q = 1/2. On the line "
        "α = C2/C1 = α_max = 1/(2Q)² − 1, where C2/C1 is the largest that reaches Q, it needs "
        "C1 + C2 = 1/(2Q ω0 R_P). At the chosen R_P and f0:\n")
    rows = []
    for q, design in study["passive"].items():
        total = design["C1"] + design["C2"]
        rows.append([f"{q:g}", f"{design['alpha']:.3f}", si(design["C1"], "F"), si(design["C2"], "F"),
                     f"{total / MIM_DENSITY:.0f}"])
    out.append(table(["Q", "α_max", "C1", "C2", "MIM at 1.1 fF/µm² (µm²)"], rows))
    out.append("")
    out.append(
        f"The resonator reaches Q = {chosen['q']:.2f} with C1 + C2 + 4 C3 = "
        f"{si(values['C1'] + values['C2'] + 4 * values['C3'], 'F')} of MIM, "
        f"{(values['C1'] + values['C2'] + 4 * values['C3']) / MIM_DENSITY:.0f} µm² at 1.1 fF/µm².\n")
    return "\n".join(out)
