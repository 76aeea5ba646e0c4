# Loop filter MNA model

import collections
import collections.abc
import functools
import math
import numbers

import numpy as np
import sympy as sp
from sympy.polys.matrices import DomainMatrix

KEYS = ("R_IN", "R_DAC", "R2", "C1", "C2", "C3", "Gm")
TRANSFERS = ("H_IN", "H_DAC", "Hx_DAC")
BOLTZMANN = 1.380649e-23
ROOM_TEMPERATURE = 300.15

# Element symbols as in "A power-efficient Delta-Sigma ADC with a passive input
# stage for audio applications", Section 3.3
s = sp.Symbol("s")
omega = sp.Symbol("omega", positive=True)
R_IN, R_DAC, R2, C1, C2, C3, Gm = sp.symbols("R_IN R_DAC R2 C1 C2 C3 Gm", positive=True)
SYMBOLS = {"R_IN": R_IN, "R_DAC": R_DAC, "R2": R2, "C1": C1, "C2": C2, "C3": C3, "Gm": Gm}
R_P = R_IN * R_DAC / (R_IN + R_DAC)
k_B, T, Gamma = sp.symbols("k T Gamma", positive=True)

v_in, v_dac, v_n = sp.symbols("v_in v_dac v_n")
i_in, i_dac, i_2 = sp.symbols("i_R_IN i_R_DAC i_R2")

# Passive reference (the same thesis, Appendix B)
R_PASSIVE, R_S, alpha, beta, q_target = sp.symbols("R_P R_S alpha beta Q", positive=True)

Element = collections.namedtuple("Element", "kind name nodes value")

# The thesis's forms of Section 3.3, which the MNA solution must equal
THESIS_INVERSE_OMEGA0_SQUARED = R_P * R2 * (C1 * C2 + C1 * C3 + C2 * C3)
THESIS_INVERSE_OMEGA0_Q = R_P * (C1 + C3) + R2 * (C2 + C3) - Gm * R2 * R_P * C3
_THESIS_DENOMINATOR = 1 + s * THESIS_INVERSE_OMEGA0_Q + s ** 2 * THESIS_INVERSE_OMEGA0_SQUARED
THESIS = {
    "3.7": ("H_DAC", R_IN / (R_IN + R_DAC) * Gm * R2 * (1 + s * C3 / Gm) / _THESIS_DENOMINATOR),
    "3.8": ("1/ω0²", THESIS_INVERSE_OMEGA0_SQUARED),
    "3.9": ("1/(ω0 Q)", THESIS_INVERSE_OMEGA0_Q),
    "3.10": ("Hx_DAC = vx/vdac", R_IN / (R_IN + R_DAC) * (1 + R2 * (C2 + C3) * s) / _THESIS_DENOMINATOR),
    "3.11": ("input-referred OTA noise",
             4 * k_B * T * Gamma / Gm * (1 + R_IN / R_DAC) ** 2
             * (1 + omega ** 2 * R_P ** 2 * (C1 + C3) ** 2) / (1 + omega ** 2 * C3 ** 2 / Gm ** 2)),
}


def solve_mna(elements, ground="0"):
    """Node voltages of a linear netlist in the Laplace domain.

    Kinds and node order follow SPICE: R and C (a, b), V (plus, minus),
    I (from, to), G (out plus, out minus, control plus, control minus) with
    the current flowing from out plus through the source to out minus, and
    E (plus, minus, control plus, control minus). Returns {node: voltage}.
    """
    nodes = []
    for element in elements:
        for node in element.nodes:
            if node != ground and node not in nodes:
                nodes.append(node)
    branches = [element.name for element in elements if element.kind in ("V", "E")]
    size = len(nodes) + len(branches)
    matrix = sp.zeros(size, size)
    rhs = sp.zeros(size, 1)
    row = {node: index for index, node in enumerate(nodes)}
    for index, name in enumerate(branches):
        row[name] = len(nodes) + index

    # Stamp the elements
    for element in elements:
        kind, name, terminals, value = element
        if kind in ("R", "C"):
            admittance = 1 / value if kind == "R" else s * value
            a, b = terminals
            for node, other, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if node != ground and other != ground:
                    matrix[row[node], row[other]] += sign * admittance
        elif kind == "G":
            out_plus, out_minus, control_plus, control_minus = terminals
            for node, sign in ((out_plus, 1), (out_minus, -1)):
                for control, weight in ((control_plus, 1), (control_minus, -1)):
                    if node != ground and control != ground:
                        matrix[row[node], row[control]] += sign * weight * value
        elif kind == "I":
            source, sink = terminals
            if source != ground:
                rhs[row[source]] -= value
            if sink != ground:
                rhs[row[sink]] += value
        elif kind in ("V", "E"):
            plus, minus = terminals[:2]
            branch = row[name]
            for node, sign in ((plus, 1), (minus, -1)):
                if node != ground:
                    matrix[row[node], branch] += sign
                    matrix[branch, row[node]] += sign
            if kind == "V":
                rhs[branch] = value
            else:
                for control, weight in ((terminals[2], 1), (terminals[3], -1)):
                    if control != ground:
                        matrix[branch, row[control]] -= weight * value
        else:
            raise ValueError(f"element {name}: unknown kind {kind}")

    # Solve over the rational function field
    # Matrix.LUsolve followed by cancel takes minutes on the crossed netlist,
    # while the field keeps every entry reduced as it goes.
    augmented = DomainMatrix.from_Matrix(matrix.row_join(rhs)).to_field()
    square = augmented.extract(list(range(size)), list(range(size)))
    solution = square.lu_solve(augmented.extract(list(range(size)), [size])).to_Matrix()
    return {node: solution[row[node]] for node in nodes}


def netlist(cross=False):
    """Single-ended loop filter with every source as a symbol.

    The OTA noise voltage v_n sits in series with the OTA input, and each
    resistor carries its thermal noise as a parallel current source.
    """
    elements = [
        Element("V", "Vin", ("in", "0"), v_in),
        Element("V", "Vdac", ("dac", "0"), v_dac),
        Element("R", "R_IN", ("in", "x"), R_IN),
        Element("R", "R_DAC", ("dac", "x"), R_DAC),
        Element("C", "C1", ("x", "0"), C1),
        Element("V", "Vn", ("sense", "x"), v_n),
        Element("G", "Gota", ("0", "y", "sense", "0"), Gm),
        Element("R", "R2", ("y", "0"), R2),
        Element("C", "C2", ("y", "0"), C2),
        Element("I", "In_R_IN", ("in", "x"), i_in),
        Element("I", "In_R_DAC", ("dac", "x"), i_dac),
        Element("I", "In_R2", ("y", "0"), i_2),
    ]
    if not cross:
        elements.append(Element("C", "C3", ("x", "y"), C3))
        return elements

    # Keep both halves of the crossed C3
    # The half circuit sees C3 from vx to the opposite output and, at vy, the
    # other half's C3 from the opposite input. C3 to -vy alone would leave
    # the output without the feedforward path, so the zero would vanish.
    elements += [
        Element("E", "Ey", ("ybar", "0", "y", "0"), -1),
        Element("E", "Ex", ("xbar", "0", "x", "0"), -1),
        Element("C", "C3", ("x", "ybar"), C3),
        Element("C", "C3_mirror", ("y", "xbar"), C3),
    ]
    return elements


@functools.lru_cache(maxsize=None)
def _voltages(cross):
    voltages = solve_mna(netlist(cross))
    return voltages["x"], voltages["y"]


@functools.lru_cache(maxsize=None)
def transfer_functions(cross=False):
    """H_IN = vy/vin, H_DAC = vy/vdac and Hx_DAC = vx/vdac as rational functions of s."""
    vx, vy = _voltages(cross)
    return {
        "H_IN": sp.factor(sp.diff(vy, v_in)),
        "H_DAC": sp.factor(sp.diff(vy, v_dac)),
        "Hx_DAC": sp.factor(sp.diff(vx, v_dac)),
    }


def coefficients(expression):
    """Numerator and denominator of a rational function of s, ascending, with den(0) = 1."""
    numerator, denominator = sp.fraction(sp.cancel(sp.together(expression)))
    numerator = sp.Poly(numerator, s).all_coeffs()[::-1]
    denominator = sp.Poly(denominator, s).all_coeffs()[::-1]
    scale = denominator[0]
    return ([sp.factor(term / scale) for term in numerator],
            [sp.factor(term / scale) for term in denominator])


@functools.lru_cache(maxsize=None)
def characteristic(cross=False):
    """Symbolic 1/omega0^2, 1/(omega0 Q), omega_z and DC gain of H_DAC.

    omega_z is written as in (1 + s/omega_z), so it is negative for a right
    half plane zero.
    """
    numerator, denominator = coefficients(transfer_functions(cross)["H_DAC"])
    if len(numerator) != 2 or len(denominator) != 3:
        raise ValueError("H_DAC is not first order over second order")
    return {
        "inverse_omega0_squared": denominator[2],
        "inverse_omega0_q": denominator[1],
        "omega_z": sp.factor(numerator[0] / numerator[1]),
        "dc_gain": numerator[0],
    }


@functools.lru_cache(maxsize=None)
def noise_gains(cross=False):
    """Input-referred gain of every noise source as {source: (density, gain)}.

    The input-referred PSD is density * |gain(j omega)|^2. Resistors are
    parallel current sources of density 4kT/R (A^2/Hz); the OTA is a series
    input voltage of density 4kT Gamma/Gm (V^2/Hz).
    """
    _, vy = _voltages(cross)
    h_in = sp.diff(vy, v_in)
    return {
        "R_IN": (4 * k_B * T / R_IN, sp.factor(sp.diff(vy, i_in) / h_in)),
        "R_DAC": (4 * k_B * T / R_DAC, sp.factor(sp.diff(vy, i_dac) / h_in)),
        "R2": (4 * k_B * T / R2, sp.factor(sp.diff(vy, i_2) / h_in)),
        "OTA": (4 * k_B * T * Gamma / Gm, sp.factor(sp.diff(vy, v_n) / h_in)),
    }


def magnitude_squared(expression):
    """|F(j omega)|^2 of a real rational function F(s)."""
    return sp.factor(sp.cancel(expression.subs(s, sp.I * omega) * expression.subs(s, -sp.I * omega)))


@functools.lru_cache(maxsize=None)
def input_referred_psd(cross=False):
    """Symbolic input-referred noise PSD (V^2/Hz) of every source, in omega."""
    return {source: sp.factor(density * magnitude_squared(gain))
            for source, (density, gain) in noise_gains(cross).items()}


def cross_discriminant_terms():
    """Discriminant (1/(omega0 Q))^2 - 4/omega0^2 of the crossed filter and a sum equal to it.

    Every term of the sum is a square or a product of element values, and
    4 R_P R2 C3^2 is strictly positive, so the roots are real and Q < 1/2.
    The sum rests on (x + y)^2 = (x - y)^2 + 4xy.
    """
    terms = characteristic(cross=True)
    discriminant = terms["inverse_omega0_q"] ** 2 - 4 * terms["inverse_omega0_squared"]
    x = R_P * (C1 + C3)
    y = R2 * (C2 + C3)
    z = Gm * R2 * R_P * C3
    return discriminant, [(x - y) ** 2, 4 * R_P * R2 * C3 ** 2, 2 * z * (x + y), z ** 2]


@functools.lru_cache(maxsize=None)
def passive_reference():
    """Symbolic results for the fully passive second-order RC network.

    The network is R_P from the input to node 1, C1 to ground, R_S from
    node 1 to node 2 and C2 to ground, solved by MNA. Returns H(s), omega0
    and Q in element values, Q in alpha = C2/C1 and beta = R_S/R_P, beta at
    the peak of Q for a given alpha, and alpha_max in Q.
    """
    source = sp.Symbol("v_source")
    elements = [
        Element("V", "Vs", ("in", "0"), source),
        Element("R", "R_P", ("in", "n1"), R_PASSIVE),
        Element("C", "C1", ("n1", "0"), C1),
        Element("R", "R_S", ("n1", "n2"), R_S),
        Element("C", "C2", ("n2", "0"), C2),
    ]
    transfer = sp.factor(sp.diff(solve_mna(elements)["n2"], source))
    _, denominator = coefficients(transfer)
    omega0 = 1 / sp.sqrt(denominator[2])
    quality = sp.simplify(1 / (omega0 * denominator[1]))

    # Substitute the ratios
    ratio_quality = sp.simplify(quality.subs({C2: alpha * C1, R_S: beta * R_PASSIVE}))

    # Find the peak of Q along beta
    peak = sp.solve(sp.Eq(sp.diff(ratio_quality, beta), 0), beta)
    if len(peak) != 1:
        raise ValueError(f"dQ/dbeta = 0 has {len(peak)} solutions")
    beta_peak = sp.simplify(peak[0])
    peak_quality = sp.simplify(ratio_quality.subs(beta, beta_peak))
    largest = sp.solve(sp.Eq(peak_quality, q_target), alpha)
    if len(largest) != 1:
        raise ValueError(f"Q at the peak has {len(largest)} alpha solutions")
    return {
        "H": transfer,
        "omega0": sp.simplify(omega0),
        "Q": quality,
        "Q_ratios": ratio_quality,
        "beta_peak": beta_peak,
        "alpha_max": sp.simplify(largest[0]),
    }


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def passive_design(f0, q, r_p):
    """C1 and C2 of the passive network on the alpha_max line.

    On this line C2/C1 is the largest that reaches Q, and the total
    capacitance is 1/(2 Q omega0 R_P). Returns a dict with C1, C2, R_P,
    R_S, alpha and beta. Raises ValueError for Q >= 1/2, which no passive
    RC network reaches.
    """
    f0 = _positive("f0", f0)
    q = _positive("q", q)
    r_p = _positive("r_p", r_p)
    if q >= 0.5:
        raise ValueError(f"a passive RC network cannot reach Q = {q:g} (needs Q < 0.5)")
    reference = passive_reference()
    ratio = float(reference["alpha_max"].subs(q_target, q))
    spread = float(reference["beta_peak"].subs(alpha, ratio))
    c1 = 1 / (2 * math.pi * f0 * r_p * math.sqrt(ratio * spread))
    return {"C1": c1, "C2": ratio * c1, "R_P": r_p, "R_S": spread * r_p,
            "alpha": ratio, "beta": spread}


def check_values(values):
    """Element values as floats, or ValueError for a missing or garbled entry."""
    if not isinstance(values, collections.abc.Mapping):
        raise ValueError(f"values must be a dict, got {type(values).__name__}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ValueError(f"values lack {', '.join(missing)}")
    return {key: _positive(key, values[key]) for key in KEYS}


def _arguments(values):
    checked = check_values(values)
    return [checked[key] for key in KEYS]


def _lambdify(expression):
    return sp.lambdify([SYMBOLS[key] for key in KEYS], expression, modules="math")


@functools.lru_cache(maxsize=None)
def _numeric(cross):
    terms = characteristic(cross)
    quality = sp.sqrt(terms["inverse_omega0_squared"]) / terms["inverse_omega0_q"]
    transfers = {}
    for name, expression in transfer_functions(cross).items():
        numerator, denominator = coefficients(expression)
        transfers[name] = (_lambdify(numerator), _lambdify(denominator))
    return {
        "a": _lambdify(terms["inverse_omega0_squared"]),
        "b": _lambdify(terms["inverse_omega0_q"]),
        "omega_z": _lambdify(terms["omega_z"]),
        "dc_gain": _lambdify(terms["dc_gain"]),
        "dq_dgm": _lambdify(sp.diff(quality, Gm)),
        "transfers": transfers,
    }


def omega0_q(values, cross=False):
    """(omega0 in rad/s, Q). Q is negative when 1/(omega0 Q) < 0 (unstable), inf when zero."""
    arguments = _arguments(values)
    numeric = _numeric(bool(cross))
    omega0 = 1 / math.sqrt(numeric["a"](*arguments))
    damping = numeric["b"](*arguments)
    if damping == 0:
        return omega0, math.inf
    return omega0, 1 / (omega0 * damping)


def zero(values, cross=False):
    """omega_z in rad/s as in (1 + s/omega_z): Gm/C3, or -Gm/C3 for the crossed C3."""
    return _numeric(bool(cross))["omega_z"](*_arguments(values))


def dc_gain(values, cross=False):
    """H_DAC at DC."""
    return _numeric(bool(cross))["dc_gain"](*_arguments(values))


def dq_dgm(values, cross=False):
    """dQ/dGm in 1/S from the symbolic Q; inf where 1/(omega0 Q) is zero."""
    arguments = _arguments(values)
    try:
        return _numeric(bool(cross))["dq_dgm"](*arguments)
    except ZeroDivisionError:
        return math.inf


def transfer(values, name="H_DAC", cross=False):
    """(numerator, denominator) of H_IN, H_DAC or Hx_DAC, in descending powers of s for scipy."""
    if name not in TRANSFERS:
        raise ValueError(f"unknown transfer {name!r}, expected one of {', '.join(TRANSFERS)}")
    arguments = _arguments(values)
    numerator, denominator = _numeric(bool(cross))["transfers"][name]
    return (np.array(numerator(*arguments)[::-1], dtype=float),
            np.array(denominator(*arguments)[::-1], dtype=float))


def state_space(values, cross=False):
    """(A, B, C, D) with states [v(vx), v(vy)], inputs [vin, vdac] and outputs [vx, vy]."""
    v = check_values(values)
    coupling = v["C3"] if cross else -v["C3"]
    capacitance = np.array([[v["C1"] + v["C3"], coupling],
                            [coupling, v["C2"] + v["C3"]]])
    conductance = np.array([[1 / v["R_IN"] + 1 / v["R_DAC"], 0.0],
                            [-v["Gm"], 1 / v["R2"]]])
    drive = np.array([[1 / v["R_IN"], 1 / v["R_DAC"]],
                      [0.0, 0.0]])
    a = -np.linalg.solve(capacitance, conductance)
    b = np.linalg.solve(capacitance, drive)
    return a, b, np.eye(2), np.zeros((2, 2))


@functools.lru_cache(maxsize=None)
def _noise_numeric(cross):
    functions = {}
    for source, psd in input_referred_psd(cross).items():
        functions[source] = sp.lambdify(
            [SYMBOLS[key] for key in KEYS] + [omega, k_B, T, Gamma], psd, modules="numpy")
    return functions


def noise_psd(values, frequencies, gamma=1.0, temperature=ROOM_TEMPERATURE, cross=False):
    """Input-referred PSD (V^2/Hz) of every noise source at the frequencies in Hz."""
    arguments = _arguments(values)
    gamma = _positive("gamma", gamma)
    temperature = _positive("temperature", temperature)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive and finite")
    angular = 2 * np.pi * frequencies
    return {source: np.broadcast_to(function(*arguments, angular, BOLTZMANN, temperature, gamma),
                                    angular.shape).astype(float)
            for source, function in _noise_numeric(bool(cross)).items()}


def design_candidates(f0, q, omega_z, r_in, gm_rp, r2):
    """Every values dict with positive C1 and C2 that meets f0, Q and omega_z.

    R_IN = R_DAC = r_in, Gm = gm_rp / R_P and C3 = Gm/omega_z. With
    X = C1 + C3 and Y = C2 + C3, Equations 3.8 and 3.9 give R_P X + R2 Y
    and R_P X * R2 Y, so R_P X and R2 Y are the two roots of a quadratic,
    taken in either order.
    """
    f0 = _positive("f0", f0)
    q = _positive("q", q)
    omega_z = _positive("omega_z", omega_z)
    r_in = _positive("r_in", r_in)
    gm_rp = _positive("gm_rp", gm_rp)
    r2 = _positive("r2", r2)
    r_p = r_in / 2
    gm = gm_rp / r_p
    c3 = gm / omega_z
    omega0 = 2 * math.pi * f0
    total = 1 / (omega0 * q) + gm * r2 * r_p * c3
    product = 1 / omega0 ** 2 + r_p * r2 * c3 ** 2
    discriminant = total ** 2 - 4 * product
    if discriminant < 0:
        return []

    # Take the small root from the product to avoid cancellation
    large = (total + math.sqrt(discriminant)) / 2
    small = product / large
    candidates = []
    for first, second in ((small, large), (large, small)):
        c1 = first / r_p - c3
        c2 = second / r2 - c3
        if c1 > 0 and c2 > 0:
            candidates.append({"R_IN": r_in, "R_DAC": r_in, "R2": r2,
                               "C1": c1, "C2": c2, "C3": c3, "Gm": gm})
    return candidates


def least_capacitance(candidates):
    """The candidate with the least C1 + C2 + C3."""
    if not candidates:
        raise ValueError("no candidate values")
    return min(candidates, key=lambda values: values["C1"] + values["C2"] + values["C3"])


def design(f0, q, omega_z, r_in, gm_rp, r2):
    """Values dict that meets f0 (Hz), Q and omega_z (rad/s), the smallest if two do.

    Raises ValueError when no solution has positive C1 and C2.
    """
    candidates = design_candidates(f0, q, omega_z, r_in, gm_rp, r2)
    if not candidates:
        raise ValueError(
            f"no positive C1, C2 for f0 = {f0:g} Hz, Q = {q:g}, omega_z = {omega_z:g} rad/s, "
            f"R_IN = {r_in:g}, Gm R_P = {gm_rp:g}, R2 = {r2:g}")
    return least_capacitance(candidates)


def thesis_comparison():
    """{equation: (quantity, True where the MNA solution equals the thesis's form)}."""
    transfers = transfer_functions()
    terms = characteristic()
    solved = {
        "3.7": transfers["H_DAC"],
        "3.8": terms["inverse_omega0_squared"],
        "3.9": terms["inverse_omega0_q"],
        "3.10": transfers["Hx_DAC"],
        "3.11": input_referred_psd()["OTA"],
    }
    return {number: (quantity, sp.simplify(solved[number] - form) == 0)
            for number, (quantity, form) in THESIS.items()}
