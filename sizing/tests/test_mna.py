# Loop filter MNA model tests

import math
import random
from pathlib import Path

import lcapy
import numpy as np
import pytest
import sympy as sp

from benches import ngspice
from sizing import mna
from sizing.mna import C1, C2, C3, R2, R_DAC, R_IN, Gm, Gamma, T, k_B, omega, s

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "sizing-runs" / "mna-ac"
START = {"R_IN": 400e3, "R_DAC": 400e3, "R2": 20e6, "Gm": 10e-6,
         "C1": 21e-12, "C2": 1.3e-12, "C3": 0.85e-12}
R_P = R_IN * R_DAC / (R_IN + R_DAC)

# Equations 3.7 to 3.11 of "A power-efficient Delta-Sigma ADC with a passive
# input stage for audio applications", Section 3.3
INVERSE_OMEGA0_SQUARED = R_P * R2 * (C1 * C2 + C1 * C3 + C2 * C3)
INVERSE_OMEGA0_Q = R_P * (C1 + C3) + R2 * (C2 + C3) - Gm * R2 * R_P * C3
DENOMINATOR = 1 + s * INVERSE_OMEGA0_Q + s ** 2 * INVERSE_OMEGA0_SQUARED
H_DAC = R_IN / (R_IN + R_DAC) * Gm * R2 * (1 + s * C3 / Gm) / DENOMINATOR
HX_DAC = R_IN / (R_IN + R_DAC) * (1 + R2 * (C2 + C3) * s) / DENOMINATOR
OTA_NOISE = (4 * k_B * T * Gamma / Gm * (1 + R_IN / R_DAC) ** 2
             * (1 + omega ** 2 * R_P ** 2 * (C1 + C3) ** 2) / (1 + omega ** 2 * C3 ** 2 / Gm ** 2))


def same(a, b):
    return sp.simplify(a - b) == 0


def relative(a, b):
    return abs(a - b) / abs(b)


# Symbolic identities

def test_transfer_functions_match_thesis():
    transfers = mna.transfer_functions()
    h_in = H_DAC.subs({R_IN: R_DAC, R_DAC: R_IN}, simultaneous=True)
    for name, expected in (("H_DAC", H_DAC), ("Hx_DAC", HX_DAC), ("H_IN", h_in)):
        print(f"{name} = {transfers[name]}")
        assert same(transfers[name], expected), f"{name} differs from the thesis form"


def test_characteristic_matches_thesis():
    terms = mna.characteristic()
    print(terms)
    assert same(terms["inverse_omega0_squared"], INVERSE_OMEGA0_SQUARED), "1/omega0^2 (Equation 3.8)"
    assert same(terms["inverse_omega0_q"], INVERSE_OMEGA0_Q), "1/(omega0 Q) (Equation 3.9)"
    assert same(terms["omega_z"], Gm / C3), f"omega_z = {terms['omega_z']}"
    assert same(terms["dc_gain"].subs(R_DAC, R_IN), Gm * R2 / 2), f"DC gain = {terms['dc_gain']}"
    numerator = sp.fraction(sp.cancel(mna.transfer_functions()["H_DAC"]))[0]
    assert sp.solve(numerator, s) == [-Gm / C3]


def test_ota_noise_matches_equation_3_11():
    density, gain = mna.noise_gains()["OTA"]
    print(f"vy/vn over H_IN = {gain}")
    assert same(gain, (1 + R_IN / R_DAC) * (1 + s * R_P * (C1 + C3)) / (1 + s * C3 / Gm))
    assert same(density, 4 * k_B * T * Gamma / Gm)
    assert same(mna.input_referred_psd()["OTA"], OTA_NOISE)


def test_resistor_noise_referred_to_input():
    psd = mna.input_referred_psd()
    thermal = 4 * k_B * T
    expected = {
        "R_IN": thermal * R_IN,
        "R_DAC": thermal * R_DAC * (R_IN / R_DAC) ** 2,
        "R2": (thermal / R2 * (1 + R_IN / R_DAC) ** 2 * (1 + omega ** 2 * R_P ** 2 * (C1 + C3) ** 2)
               / (Gm ** 2 * (1 + omega ** 2 * C3 ** 2 / Gm ** 2))),
    }
    for source, value in expected.items():
        print(f"{source}: {psd[source]}")
        assert same(psd[source], value), f"{source} noise {psd[source]}"


@pytest.mark.parametrize("cross", [False, True])
@pytest.mark.parametrize("resistor", ["R_IN", "R_DAC", "R2"])
def test_series_voltage_equals_parallel_current(resistor, cross):
    # Split the resistor and put a noise voltage in series with it
    series = sp.Symbol("v_series")
    elements = []
    for element in mna.netlist(cross):
        if element.name == resistor:
            first, second = element.nodes
            elements.append(mna.Element("V", "Vseries", (first, "mid"), series))
            elements.append(mna.Element("R", resistor, ("mid", second), element.value))
        elif element.name != "In_" + resistor:
            elements.append(element)
    voltages = mna.solve_mna(elements)
    gain = sp.diff(voltages["y"], series) / sp.diff(voltages["y"], mna.v_in)
    psd = 4 * k_B * T * mna.SYMBOLS[resistor] * mna.magnitude_squared(gain)
    print(f"{resistor} series form, cross={cross}: {sp.factor(psd)}")
    assert same(psd, mna.input_referred_psd(cross)[resistor])


def test_cross_zero_in_right_half_plane():
    terms = mna.characteristic(cross=True)
    print(terms)
    numerator = sp.fraction(sp.cancel(mna.transfer_functions(cross=True)["H_DAC"]))[0]
    roots = sp.solve(numerator, s)
    assert roots == [Gm / C3], f"zero at {roots}"
    assert same(terms["omega_z"], -Gm / C3)
    assert same(terms["inverse_omega0_squared"], INVERSE_OMEGA0_SQUARED)
    assert same(terms["inverse_omega0_q"], INVERSE_OMEGA0_Q + 2 * Gm * R2 * R_P * C3)


def test_cross_discriminant_positive():
    discriminant, terms = mna.cross_discriminant_terms()
    assert sp.cancel(discriminant - sum(terms)) == 0, "sum of terms differs from the discriminant"
    for term in terms:
        print(f"term {term}: nonnegative {term.is_nonnegative}")
        assert term.is_nonnegative, f"{term} is not nonnegative"
    assert terms[1].is_positive

    # Sample the element space
    generator = random.Random(7)
    highest = 0.0
    for _ in range(300):
        values = {key: 10 ** generator.uniform(-13, 7) for key in mna.KEYS}
        _, quality = mna.omega0_q(values, cross=True)
        highest = max(highest, quality)
        assert 0 < quality < 0.5, f"Q = {quality} at {values}"
    print(f"highest crossed Q over 300 samples: {highest:.4f}")


def test_passive_reference():
    reference = mna.passive_reference()
    r_p = mna.R_PASSIVE
    alpha, beta, quality = mna.alpha, mna.beta, mna.q_target
    denominator = 1 + s * (C2 * (mna.R_S + r_p) + C1 * r_p) + s ** 2 * C1 * C2 * mna.R_S * r_p
    print(reference)
    assert same(reference["H"], 1 / denominator), "H (Equation B.1)"
    assert same(reference["omega0"], 1 / sp.sqrt(C1 * C2 * r_p * mna.R_S)), "omega0 (Equation B.2)"
    assert same(reference["Q"], sp.sqrt(C1 * C2 * r_p * mna.R_S)
                / (C2 * (mna.R_S + r_p) + C1 * r_p)), "Q (Equation B.2)"
    assert same(reference["Q_ratios"], sp.sqrt(alpha * beta) / (alpha * beta + alpha + 1)), "Equation B.3"
    assert same(1 + alpha - alpha * reference["beta_peak"], 0), "Equation B.7"
    assert same(reference["alpha_max"], 1 / (2 * quality) ** 2 - 1), "alpha_max"

    # Total capacitance on the alpha_max line
    line_alpha = reference["alpha_max"]
    line_beta = reference["beta_peak"].subs(alpha, line_alpha)
    omega0 = sp.Symbol("omega0", positive=True)
    c1 = 1 / (omega0 * r_p * sp.sqrt(line_alpha * line_beta))
    total = sp.simplify(c1 * (1 + line_alpha))
    print(f"C1 + C2 on the alpha_max line: {total}")
    assert same(total.subs(quality, sp.Rational(2, 5)), 1 / (2 * sp.Rational(2, 5) * omega0 * r_p))


@pytest.mark.parametrize("q", [0.3, 0.45, 0.499])
def test_passive_design(q):
    f0, r_p = 11.5e3, 200e3
    network = mna.passive_design(f0, q, r_p)
    c1, c2, r_s = network["C1"], network["C2"], network["R_S"]
    omega0 = 1 / math.sqrt(c1 * c2 * r_p * r_s)
    quality = math.sqrt(c1 * c2 * r_p * r_s) / (c2 * (r_s + r_p) + c1 * r_p)
    total = c1 + c2
    print(f"Q = {q}: C1 = {c1 * 1e12:.3f} pF, C2 = {c2 * 1e12:.3f} pF, R_S = {r_s / 1e3:.1f} kOhm, "
          f"f0 = {omega0 / 2 / math.pi:.2f} Hz, Q = {quality:.6f}")
    assert relative(omega0, 2 * math.pi * f0) < 1e-9, f"f0 = {omega0 / 2 / math.pi}"
    assert relative(quality, q) < 1e-9, f"Q = {quality}"
    assert relative(total, 1 / (2 * q * 2 * math.pi * f0 * r_p)) < 1e-9, f"C1 + C2 = {total}"

    # Q falls on either side of the chosen beta
    for factor in (0.99, 1.01):
        shifted = math.sqrt(c1 * c2 * r_p * r_s * factor) / (c2 * (r_s * factor + r_p) + c1 * r_p)
        assert shifted < quality, f"Q = {shifted} at R_S x {factor}"


@pytest.mark.parametrize("q", [0.5, 0.501, 1.0, 0.0, -0.3, "0.3"])
def test_passive_design_rejects(q):
    with pytest.raises(ValueError):
        mna.passive_design(11.5e3, q, 200e3)


# Numeric helpers

def test_hand_calculation():
    r_p = 400e3 * 400e3 / (400e3 + 400e3)
    c1, c2, c3, r2, gm = 21e-12, 1.3e-12, 0.85e-12, 20e6, 10e-6
    a = r_p * r2 * (c1 * c2 + c1 * c3 + c2 * c3)
    b = r_p * (c1 + c3) + r2 * (c2 + c3) - gm * r2 * r_p * c3
    omega0 = 1 / math.sqrt(a)
    quality = 1 / (omega0 * b)
    omega_z = gm / c3
    gain = gm * r2 / 2

    model_omega0, model_quality = mna.omega0_q(START)
    print(f"hand: f0 = {omega0 / 2 / math.pi:.3f} Hz, Q = {quality:.6f}, "
          f"fz = {omega_z / 2 / math.pi / 1e6:.4f} MHz, DC gain = {gain:.3f}")
    print(f"model: f0 = {model_omega0 / 2 / math.pi:.3f} Hz, Q = {model_quality:.6f}, "
          f"fz = {mna.zero(START) / 2 / math.pi / 1e6:.4f} MHz, DC gain = {mna.dc_gain(START):.3f}")
    assert relative(model_omega0, omega0) < 1e-9, f"omega0 {model_omega0} against {omega0}"
    assert relative(model_quality, quality) < 1e-9, f"Q {model_quality} against {quality}"
    assert relative(mna.zero(START), omega_z) < 1e-9, f"omega_z {mna.zero(START)} against {omega_z}"
    assert relative(mna.dc_gain(START), gain) < 1e-9, f"DC gain {mna.dc_gain(START)} against {gain}"

    # Q along the Gm trim
    for trimmed in (10e-6, 13.9e-6, 17.86e-6):
        _, value = mna.omega0_q({**START, "Gm": trimmed})
        print(f"Gm = {trimmed * 1e6:.2f} uS: Q = {value:.4g}")
    critical = (r_p * (c1 + c3) + r2 * (c2 + c3)) / (r2 * r_p * c3)
    print(f"Q is infinite at Gm = {critical * 1e6:.4f} uS for these C values")


def test_q_sign_flips_at_critical_gm():
    r_p = 200e3
    critical = (r_p * (START["C1"] + START["C3"]) + START["R2"] * (START["C2"] + START["C3"])) \
        / (START["R2"] * r_p * START["C3"])
    below = mna.omega0_q({**START, "Gm": critical * (1 - 1e-6)})[1]
    above = mna.omega0_q({**START, "Gm": critical * (1 + 1e-6)})[1]
    print(f"critical Gm {critical * 1e6:.4f} uS: Q {below:.4g} below, {above:.4g} above")
    assert below > 1e4, f"Q = {below} just below the critical Gm"
    assert above < -1e4, f"Q = {above} just above the critical Gm"


def test_infinite_q():
    # Pick values that cancel 1/(omega0 Q) exactly in floating point
    values = {"R_IN": 2.0, "R_DAC": 2.0, "R2": 1.0, "C1": 1.0, "C2": 1.0, "C3": 1.0, "Gm": 4.0}
    omega0, quality = mna.omega0_q(values)
    slope = mna.dq_dgm(values)
    print(f"omega0 {omega0:.6f} rad/s, Q {quality}, dQ/dGm {slope}")
    assert relative(omega0, 1 / math.sqrt(3.0)) < 1e-12
    assert quality == math.inf and slope == math.inf


@pytest.mark.parametrize("cross", [False, True])
def test_dq_dgm_against_finite_difference(cross):
    analytic = mna.dq_dgm(START, cross=cross)
    step = START["Gm"] * 1e-6
    centre = mna.omega0_q(START, cross=cross)[1]
    for direction in (1, -1):
        shifted = mna.omega0_q({**START, "Gm": START["Gm"] + direction * step}, cross=cross)[1]
        difference = (shifted - centre) / (direction * step)
        print(f"cross={cross} direction {direction:+d}: dQ/dGm {analytic:.6g}, difference {difference:.6g}")
        assert relative(difference, analytic) < 1e-4, \
            f"dQ/dGm {analytic} against {difference} (direction {direction:+d})"
    assert (analytic < 0) == cross, f"dQ/dGm = {analytic}"


@pytest.mark.parametrize("cross", [False, True])
def test_state_space_matches_transfer(cross):
    a, b, c, d = mna.state_space(START, cross=cross)
    for frequency in (100.0, 11.5e3, 1e6):
        point = 2j * math.pi * frequency
        response = c @ np.linalg.solve(point * np.eye(2) - a, b) + d
        for row, column, name in ((1, 0, "H_IN"), (1, 1, "H_DAC"), (0, 1, "Hx_DAC")):
            numerator, denominator = mna.transfer(START, name, cross=cross)
            expected = np.polyval(numerator, point) / np.polyval(denominator, point)
            error = abs(response[row, column] / expected - 1)
            assert error < 1e-9, f"{name} at {frequency} Hz, cross={cross}: error {error}"
    poles = np.linalg.eigvals(a)
    print(f"cross={cross}: poles {poles}")


def test_transfer_rejects_unknown_name():
    with pytest.raises(ValueError):
        mna.transfer(START, "H_OUT")


def test_noise_psd_numeric():
    frequencies = np.array([100.0, 20e3])
    psd = mna.noise_psd(START, frequencies, gamma=2.0, temperature=300.0)
    r_p = 200e3
    for index, frequency in enumerate(frequencies):
        w = 2 * math.pi * frequency
        ota = (4 * mna.BOLTZMANN * 300.0 * 2.0 / 10e-6 * 4
               * (1 + (w * r_p * 21.85e-12) ** 2) / (1 + (w * 0.85e-12 / 10e-6) ** 2))
        print(f"{frequency:g} Hz: " + ", ".join(f"{key} {value[index]:.4g}" for key, value in psd.items()))
        assert relative(psd["OTA"][index], ota) < 1e-12
        assert relative(psd["R_IN"][index], 4 * mna.BOLTZMANN * 300.0 * 400e3) < 1e-12
    for bad in ([], [0.0], [-1.0], [math.nan]):
        with pytest.raises(ValueError):
            mna.noise_psd(START, bad)


# Second route with lcapy

def test_lcapy_agrees():
    # An lcapy G element drives its current into the first node, unlike SPICE
    circuit = lcapy.Circuit("""
Vdac dac 0 s 1
W in 0
R_IN in x R_IN
R_DAC dac x R_DAC
C1 x 0 C1
C3 x y C3
Gota y 0 x 0 Gm
R2 y 0 R2
C2 y 0 C2
""")
    result = circuit.y.V(lcapy.s).sympy
    names = {**mna.SYMBOLS, "s": s}
    result = result.subs({symbol: names[symbol.name] for symbol in result.free_symbols})
    print(f"lcapy H_DAC = {sp.factor(result)}")
    assert same(result, mna.transfer_functions()["H_DAC"])


# ngspice AC sweep

CASES = (
    ("a", False, "in", "y", "H_IN"),
    ("b", False, "dac", "y", "H_DAC"),
    ("b", False, "dac", "x", "Hx_DAC"),
    ("c", True, "in", "y", "H_IN"),
    ("d", True, "dac", "y", "H_DAC"),
    ("d", True, "dac", "x", "Hx_DAC"),
)
POINTS_PER_DECADE = 20


def filter_cards(suffix, values, drive, cross):
    def node(name):
        return f"{name}_{suffix}" if name != "0" else "0"

    cards = [
        f"Vin_{suffix} {node('in')} 0 dc 0" + (" ac 1" if drive == "in" else ""),
        f"Vdac_{suffix} {node('dac')} 0 dc 0" + (" ac 1" if drive == "dac" else ""),
        f"Rin_{suffix} {node('in')} {node('x')} {values['R_IN']!r}",
        f"Rdac_{suffix} {node('dac')} {node('x')} {values['R_DAC']!r}",
        f"C1_{suffix} {node('x')} 0 {values['C1']!r}",
        f"Gota_{suffix} 0 {node('y')} {node('x')} 0 {values['Gm']!r}",
        f"R2_{suffix} {node('y')} 0 {values['R2']!r}",
        f"C2_{suffix} {node('y')} 0 {values['C2']!r}",
    ]
    if cross:
        cards += [
            f"Ey_{suffix} {node('ybar')} 0 {node('y')} 0 -1",
            f"Ex_{suffix} {node('xbar')} 0 {node('x')} 0 -1",
            f"C3_{suffix} {node('x')} {node('ybar')} {values['C3']!r}",
            f"C3m_{suffix} {node('y')} {node('xbar')} {values['C3']!r}",
        ]
    else:
        cards.append(f"C3_{suffix} {node('x')} {node('y')} {values['C3']!r}")
    return cards


def write_deck(values):
    lines = ["* Loop filter AC sweep of ideal elements"]
    for suffix, cross, drive in (("a", False, "in"), ("b", False, "dac"),
                                 ("c", True, "in"), ("d", True, "dac")):
        lines.append(f"* {drive} drive, cross={cross}")
        lines += filter_cards(suffix, values, drive, cross)
    vectors = " ".join(f"v({output}_{suffix})" for suffix, _, _, output, _ in CASES)
    lines += [
        f".ac dec {POINTS_PER_DECADE} 100 10meg",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata ac.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder=RUN):
    output = ngspice.run(folder, deck)
    table = folder / "ac.txt"
    if not table.is_file():
        raise RuntimeError(f"ngspice wrote no {table}:\n{output}")
    return table.read_text()


def parse_table(text):
    lines = text.splitlines()
    if not lines or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise RuntimeError("AC table has no header")
    columns = 1 + 2 * len(CASES)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise RuntimeError(f"AC table line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as problem:
            raise RuntimeError(f"AC table line {number} is garbled: {line!r}") from problem
    table = np.array(rows)
    expected = np.logspace(2, 7, 5 * POINTS_PER_DECADE + 1)
    if table.shape[0] != expected.size or np.max(np.abs(table[:, 0] / expected - 1)) > 1e-9:
        raise RuntimeError(f"AC table has {table.shape[0]} points, expected {expected.size} from 100 Hz to 10 MHz")
    return table[:, 0], {CASES[index]: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
                         for index in range(len(CASES))}


@pytest.fixture(scope="module")
def ac_sweep():
    return parse_table(run_ngspice(write_deck(START)))


@pytest.mark.parametrize("cross", [False, True])
def test_ngspice_ac_matches_model(ac_sweep, cross):
    frequencies, responses = ac_sweep
    points = 2j * math.pi * frequencies
    for case, simulated in responses.items():
        _, case_cross, _, _, name = case
        if case_cross != cross:
            continue
        numerator, denominator = mna.transfer(START, name, cross=cross)
        model = np.polyval(numerator, points) / np.polyval(denominator, points)
        magnitude = np.abs(np.abs(simulated) / np.abs(model) - 1)
        phase = np.abs(np.degrees(np.angle(simulated / model)))
        worst = int(np.argmax(magnitude))
        print(f"{name} cross={cross}: {frequencies.size} points, worst magnitude error "
              f"{magnitude.max():.2e} at {frequencies[worst]:.4g} Hz, worst phase error {phase.max():.2e} deg")
        assert magnitude.max() < 0.01, \
            f"{name} cross={cross}: magnitude off by {magnitude.max():.3%} at {frequencies[worst]:.4g} Hz"
        assert phase.max() < 1.0, f"{name} cross={cross}: phase off by {phase.max():.3f} deg"


def test_failed_ngspice_run_raises():
    deck = write_deck(START).replace("Gota_a 0 y_a x_a 0", "Qota_a 0 y_a x_a nomodel")
    with pytest.raises(RuntimeError) as problem:
        run_ngspice(deck, RUN.with_name("mna-ac-bad"))
    print(str(problem.value).splitlines()[0])


def test_parse_table_rejects_garbled():
    header = "frequency " + " ".join(["v"] * (2 * len(CASES)))
    good_row = " ".join(["1.0"] * (1 + 2 * len(CASES)))
    for text in ("", header + "\n" + good_row, header + "\n" + good_row[:-4],
                 header + "\n" + good_row.replace("1.0", "x", 1)):
        with pytest.raises(RuntimeError):
            parse_table(text)


# Design

def test_design_round_trip():
    omega0, quality = mna.omega0_q(START)
    targets = [
        (omega0 / 2 / math.pi, quality, START["Gm"] / START["C3"], 400e3, 2.0, 20e6),
        (11.5e3, 1.0, 2 * math.pi * 20.48e6 / 1.5 / 10, 400e3, 2.0, 20e6),
        (11.5e3, 0.3, 1e7 / 0.85, 400e3, 2.0, 1e6),
        (5e3, 3.0, 1e7, 200e3, 1.5, 100e6),
    ]
    for f0, q, omega_z, r_in, gm_rp, r2 in targets:
        values = mna.design(f0, q, omega_z, r_in, gm_rp, r2)
        got_omega0, got_quality = mna.omega0_q(values)
        got_zero = mna.zero(values)
        print(f"target f0 {f0:.2f} Hz, Q {q:.4f}, wz {omega_z:.4g}: C1 {values['C1'] * 1e12:.3f} pF, "
              f"C2 {values['C2'] * 1e12:.3f} pF, C3 {values['C3'] * 1e12:.3f} pF, "
              f"back f0 {got_omega0 / 2 / math.pi:.4f} Hz, Q {got_quality:.6f}")
        assert relative(got_omega0 / 2 / math.pi, f0) < 1e-6, f"f0 {got_omega0 / 2 / math.pi} against {f0}"
        assert relative(got_quality, q) < 1e-6, f"Q {got_quality} against {q}"
        assert relative(got_zero, omega_z) < 1e-6, f"omega_z {got_zero} against {omega_z}"

    # Starting point comes back
    values = mna.design(*targets[0])
    for key in mna.KEYS:
        assert relative(values[key], START[key]) < 1e-9, f"{key} = {values[key]} against {START[key]}"


def test_design_picks_least_capacitance():
    candidates = mna.design_candidates(11.5e3, 0.3, 1e7 / 0.85, 400e3, 2.0, 1e6)
    totals = [values["C1"] + values["C2"] + values["C3"] for values in candidates]
    print(f"two candidates, totals {[f'{total * 1e12:.3f} pF' for total in totals]}")
    assert len(candidates) == 2 and totals[0] != totals[1]
    least = min(totals)
    for order in (candidates, candidates[::-1]):
        chosen = mna.least_capacitance(order)
        assert chosen["C1"] + chosen["C2"] + chosen["C3"] == least
    chosen = mna.design(11.5e3, 0.3, 1e7 / 0.85, 400e3, 2.0, 1e6)
    assert chosen["C1"] + chosen["C2"] + chosen["C3"] == least
    with pytest.raises(ValueError):
        mna.least_capacitance([])


def test_design_unreachable():
    with pytest.raises(ValueError) as problem:
        mna.design(11.5e3, 5.0, 1e7 / 0.85, 400e3, 2.0, 1e6)
    print(problem.value)

    # Find the least R2 for Q = 5 from the zero discriminant
    f0, q, omega_z, r_in, gm_rp = 11.5e3, 5.0, 1e7 / 0.85, 400e3, 2.0
    r_p = r_in / 2
    gm = gm_rp / r_p
    c3 = gm / omega_z
    a = 1 / (2 * math.pi * f0) ** 2
    b = 1 / (2 * math.pi * f0 * q)
    g, h = gm * r_p * c3, r_p * c3 ** 2
    linear = 2 * b * g - 4 * h
    constant = b ** 2 - 4 * a
    limit = (-linear + math.sqrt(linear ** 2 - 4 * g ** 2 * constant)) / (2 * g ** 2)
    print(f"least R2 for Q = 5: {limit / 1e6:.4f} MOhm")
    values = mna.design(f0, q, omega_z, r_in, gm_rp, limit * (1 + 1e-6))
    assert relative(mna.omega0_q(values)[1], q) < 1e-6
    with pytest.raises(ValueError):
        mna.design(f0, q, omega_z, r_in, gm_rp, limit * (1 - 1e-6))


@pytest.mark.parametrize("index, bad", [(0, -11.5e3), (1, 0.0), (1, -1.0), (2, "1e7"),
                                        (3, math.nan), (4, None), (5, math.inf), (5, True)])
def test_design_rejects_bad_arguments(index, bad):
    arguments = [11.5e3, 1.0, 1e7, 400e3, 2.0, 20e6]
    arguments[index] = bad
    with pytest.raises(ValueError):
        mna.design(*arguments)


# Values dict

def missing(key):
    return {name: value for name, value in START.items() if name != key}


BAD_VALUES = [
    ("missing R2", missing("R2")),
    ("missing Gm", missing("Gm")),
    ("negative C1", {**START, "C1": -21e-12}),
    ("zero C3", {**START, "C3": 0.0}),
    ("text R_IN", {**START, "R_IN": "400k"}),
    ("None C2", {**START, "C2": None}),
    ("NaN R_DAC", {**START, "R_DAC": math.nan}),
    ("infinite Gm", {**START, "Gm": math.inf}),
    ("boolean R2", {**START, "R2": True}),
    ("list", list(START.items())),
]
HELPERS = [
    lambda values: mna.omega0_q(values),
    lambda values: mna.omega0_q(values, cross=True),
    lambda values: mna.zero(values),
    lambda values: mna.dc_gain(values),
    lambda values: mna.dq_dgm(values),
    lambda values: mna.transfer(values, "H_IN"),
    lambda values: mna.state_space(values),
    lambda values: mna.noise_psd(values, [1e3]),
]


@pytest.mark.parametrize("label, values", BAD_VALUES, ids=[label for label, _ in BAD_VALUES])
def test_bad_values_raise(label, values):
    for helper in HELPERS:
        with pytest.raises(ValueError) as problem:
            helper(values)
    print(f"{label}: {problem.value}")


def test_thesis_comparison_finds_equal_forms_and_a_changed_one(monkeypatch):
    comparison = mna.thesis_comparison()
    print(comparison)
    assert sorted(comparison) == ["3.10", "3.11", "3.7", "3.8", "3.9"]
    assert all(equal for _, equal in comparison.values())
    # A form off by a factor of 2 must read as different
    quantity, form = mna.THESIS["3.9"]
    monkeypatch.setitem(mna.THESIS, "3.9", (quantity, 2 * form))
    assert mna.thesis_comparison()["3.9"][1] is False
