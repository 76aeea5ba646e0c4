# Kit reader for the sizing study

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
CORNERS = ("nom", "high", "low")
REFERENCE_TEMPERATURE = 27.0

# ngspice applies an instance's tc1 and tc2 about the circuit's tnom, which
# is 27 C unless an .options card in the library sets it.
NGSPICE_TNOM = 27.0
NGSPICE_SECTION = "tt"

XHIGH = "sky130_fd_pr__res_xhigh_po"
HIGH = "sky130_fd_pr__res_high_po"
HIGH_RS = "sw_sky130_fd_pr__res_high_po_rs"
ISO_PW = "sky130_fd_pr__res_iso_pw"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH_RS = "sw_sky130_fd_pr__res_xhigh_po_rs"
PW_RS = "sw_pw_rs"
MIM_CA = "sw_cap_mim_ca"
MIM_DW = "sw_cap_mim_dw"
ISO_PW_TERMS = ("dl", "av", "bv", "tref", "vvt", "ut")


class KitError(Exception):
    pass


# Constant arithmetic

_TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    r"|(?P<name>[A-Za-z_]\w*)|(?P<symbol>[-+*/()]))")


def _tokens(text, source):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise KitError(f"{source}: cannot parse '{text}' at '{text[position:]}'")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text, names, free, source):
        self.text = text
        self.tokens = _tokens(text, source)
        self.index = 0
        self.names = names
        self.free = free
        self.source = source

    def fail(self, reason):
        raise KitError(f"{self.source}: {reason} in '{self.text}'")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        if token[0] is None:
            self.fail("unexpected end")
        self.index += 1
        return token

    def parse(self):
        value = self.sum()
        if self.index != len(self.tokens):
            self.fail(f"unexpected '{self.peek()[1]}'")
        return value

    def sum(self):
        constant, slope = self.product()
        while self.peek() in (("symbol", "+"), ("symbol", "-")):
            sign = 1.0 if self.take()[1] == "+" else -1.0
            other_constant, other_slope = self.product()
            constant += sign * other_constant
            slope += sign * other_slope
        return constant, slope

    def product(self):
        constant, slope = self.unary()
        while self.peek() in (("symbol", "*"), ("symbol", "/")):
            operator = self.take()[1]
            other_constant, other_slope = self.unary()
            if operator == "*":
                if slope and other_slope:
                    self.fail(f"{self.free} squared is not affine")
                constant, slope = (constant * other_constant,
                                   constant * other_slope + slope * other_constant)
            else:
                if other_slope:
                    self.fail(f"division by {self.free} is not affine")
                if other_constant == 0.0:
                    self.fail("division by zero")
                constant, slope = constant / other_constant, slope / other_constant
        return constant, slope

    def unary(self):
        if self.peek() in (("symbol", "+"), ("symbol", "-")):
            sign = 1.0 if self.take()[1] == "+" else -1.0
            constant, slope = self.unary()
            return sign * constant, sign * slope
        return self.atom()

    def atom(self):
        kind, text = self.take()
        if kind == "number":
            return float(text), 0.0
        if kind == "name":
            if text == self.free:
                return 0.0, 1.0
            if text in self.names:
                return float(self.names[text]), 0.0
            self.fail(f"unknown name '{text}'")
        if text == "(":
            value = self.sum()
            if self.take() != ("symbol", ")"):
                self.fail("missing ')'")
            return value
        self.fail(f"unexpected '{text}'")


def evaluate(text, names=None, free=None, source="expression"):
    """Value of a constant arithmetic expression as (constant, slope).

    The expression may hold numbers, + - * /, parentheses, the given names
    and at most affine use of the free name; slope is its coefficient.
    """
    return _Parser(text, names or {}, free, source).parse()


def _constant(text, names=None, source="expression"):
    return evaluate(text, names, None, source)[0]


# SPICE statements

def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise KitError(f"{path}: file not found") from None
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None


def _statements(path):
    statements = []
    for number, line in enumerate(_read(path).splitlines(), 1):
        text = line.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise KitError(f"{path}:{number}: continuation without a statement")
            statements[-1][1] += " " + text[1:].strip()
        else:
            statements.append([number, text])
    return [(number, text) for number, text in statements]


_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")


def _assignments(text):
    return {name: value.strip("{}'").strip() for name, value in _ASSIGNMENT.findall(text)}


def _subckt(path, name):
    blocks = []
    block = None
    for number, text in _statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            block = [(number, text)]
            blocks.append(block)
        elif block is not None:
            if keyword == ".ends":
                block = None
            else:
                block.append((number, text))
    if not blocks:
        raise KitError(f"{path}: no subckt {name}")
    if len(blocks) > 1:
        raise KitError(f"{path}: subckt {name} is defined {len(blocks)} times")
    return blocks[0]


def _statement(path, block, pattern, description):
    found = [(number, text) for number, text in block if re.match(pattern, text, re.I)]
    if not found:
        raise KitError(f"{path}: no {description}")
    if len(found) > 1:
        raise KitError(f"{path}:{found[1][0]}: {description} appears twice")
    return found[0]


def _required(path, number, values, name, description):
    if name not in values:
        raise KitError(f"{path}:{number}: {description} has no {name}")
    return values[name]


def _squashed(text):
    return re.sub(r"\s+", "", text)


# Library sections

def _include_target(library, number, text):
    match = re.match(r"\.include\s+[\"']?([^\"'\s]+)", text, re.I)
    if not match:
        raise KitError(f"{library}:{number}: cannot parse '{text}'")
    return os.path.normpath(Path(library).parent / match.group(1))


def _sections(library):
    sections = {}
    current = None
    for number, text in _statements(library):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = {"corner_factor": None, "includes": [], "options": []}
            sections[words[1]] = current
        elif keyword == ".endl":
            current = None
        elif current is not None and keyword == ".param":
            values = _assignments(text)
            if "corner_factor" in values:
                current["corner_factor"] = _constant(
                    values["corner_factor"], source=f"{library}:{number}")
        elif current is not None and keyword == ".include":
            current["includes"].append(_include_target(library, number, text))
        elif current is not None and keyword in (".option", ".options"):
            current["options"].append(text)
    if not sections:
        raise KitError(f"{library}: no .lib sections")
    return sections


def _corner_factor(library, sections, parameter_file):
    target = os.path.normpath(parameter_file)
    users = {name: section["corner_factor"] for name, section in sections.items()
             if target in section["includes"]}
    if not users:
        raise KitError(f"{library}: no section includes {Path(parameter_file).name}")
    unset = sorted(name for name, value in users.items() if value is None)
    if unset:
        raise KitError(f"{library}: section {unset[0]} includes "
                       f"{Path(parameter_file).name} but sets no corner_factor")
    if len(set(users.values())) > 1:
        listing = ", ".join(f"{name}={value:g}" for name, value in sorted(users.items()))
        raise KitError(f"{library}: sections that include {Path(parameter_file).name} "
                       f"disagree on corner_factor ({listing})")
    return next(iter(users.values())), tuple(users)


# Corner parameters

_MONTE_CARLO_TAIL = re.compile(r"\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*", re.I)


def _corner_parameter(path, name, corner_factor):
    number, text = _statement(path, _statements(path), rf"\.param\s+{name}\s*=",
                              f".param {name}")
    match = re.match(rf"\.param\s+{name}\s*=\s*\{{([^{{}}]*)\}}\s*(.*)$", text, re.I)
    if not match:
        raise KitError(f"{path}:{number}: cannot parse .param {name}")

    # Drop the Monte Carlo term, which MC_PR_SWITCH=0 zeroes outside the mc section
    expression, tail = match.groups()
    if tail and not _MONTE_CARLO_TAIL.match(tail):
        raise KitError(f"{path}:{number}: unexpected term '{tail}' after {name}")
    return _constant(expression, {"corner_factor": corner_factor},
                     source=f"{path}:{number}")


# ngspice library

_INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+[\"']?([^\"'\s]+)", re.I | re.M)
_TNOM_OPTION = re.compile(r"^[ \t]*\.options?\b[^\n]*?\btnom\s*=\s*([^\s]+)", re.I | re.M)


def _ngspice_definition(library, section, subckt):
    sections = _sections(library)
    if section not in sections:
        raise KitError(f"{library}: no section {section}")
    pending = list(reversed(sections[section]["includes"]))
    seen = set()
    defining = []
    tnom = [(library, value) for text in sections[section]["options"]
            for value in _TNOM_OPTION.findall(text)]
    definition = re.compile(rf"^[ \t]*\.subckt[ \t]+{subckt}\s", re.I | re.M)

    # Walk the section's includes depth first, each path relative to its includer
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        text = _read(path)
        if definition.search(text):
            defining.append(path)
        tnom += [(path, value) for value in _TNOM_OPTION.findall(text)]
        included = [os.path.normpath(Path(path).parent / target)
                    for target in _INCLUDE.findall(text)]
        pending.extend(reversed(included))

    if not defining:
        raise KitError(f"{library}: section {section} defines no {subckt}")
    if len(defining) > 1:
        raise KitError(f"{library}: section {section} defines {subckt} in "
                       f"{len(defining)} files ({', '.join(defining)})")
    if len(tnom) > 1:
        raise KitError(f"{tnom[1][0]}: a second .options tnom in section {section}")
    nominal = _constant(tnom[0][1], source=tnom[0][0]) if tnom else NGSPICE_TNOM
    return Path(defining[0]), nominal


def _ngspice_parameter(library, sections, section, name):
    """Value of a global .param that the section's includes define once."""
    pending = list(reversed(sections[section]["includes"]))
    seen = set()
    found = []
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        for number, text in _statements(path):
            if text.lower().startswith(".param"):
                values = _assignments(text)
                if name in values:
                    found.append((path, number, values[name]))
        text = _read(path)
        pending.extend(reversed([os.path.normpath(Path(path).parent / target)
                                 for target in _INCLUDE.findall(text)]))
    if len(found) != 1:
        raise KitError(f"{library}: section {section} defines .param {name} {len(found)} times")
    path, number, expression = found[0]
    return _constant(expression, source=f"{path}:{number}")


# Kit numbers

def _polynomial_ratio(temperature, tc1, tc2, tnom):
    def factor(value):
        delta = value - tnom
        return 1.0 + tc1 * delta + tc2 * delta * delta
    return factor(temperature) / factor(REFERENCE_TEMPERATURE)


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    name: str
    combined_library: Path
    ngspice_library: Path
    sections: dict
    corner_factor: dict
    body_tc1_constant: float
    body_tc1_slope: float
    body_tc2: float
    body_tnom: float
    head_tc1: float
    head_tc2: float
    head_tnom: float
    xhigh_rs: dict
    iso_pw: dict
    pw_rs: dict
    mim_ca: dict
    mim_dw: dict
    mim_offset: dict
    ngspice_card: Path
    ngspice_body_tc1: float
    ngspice_body_tc2: float
    ngspice_tnom: float
    high_rs: dict
    high_body: dict
    ngspice_high_body: dict

    def body_tc1(self, rs):
        return self.body_tc1_constant + self.body_tc1_slope * rs

    def xhigh_ratio(self, temperature, corner="nom"):
        rs = self.xhigh_rs[_checked(corner)]
        return _polynomial_ratio(temperature, self.body_tc1(rs), self.body_tc2,
                                 self.body_tnom)

    def xhigh_factor(self, temperature, corner="nom"):
        """Body resistance of res_xhigh_po at temperature over its value at the card's tnom."""
        rs = self.xhigh_rs[_checked(corner)]
        delta = temperature - self.body_tnom
        return 1.0 + self.body_tc1(rs) * delta + self.body_tc2 * delta * delta

    def ngspice_xhigh_ratio(self, temperature):
        return _polynomial_ratio(temperature, self.ngspice_body_tc1,
                                 self.ngspice_body_tc2, self.ngspice_tnom)

    def high_ratio(self, temperature):
        body = self.high_body
        return _polynomial_ratio(temperature, body["tc1"], body["tc2"], body["tnom"])

    def ngspice_high_ratio(self, temperature):
        body = self.ngspice_high_body
        return _polynomial_ratio(temperature, body["tc1"], body["tc2"], body["tnom"])

    def iso_pw_ratio(self, temperature):
        return _polynomial_ratio(temperature, self.iso_pw["vvt"], self.iso_pw["ut"],
                                 self.iso_pw["tref"])

    def mim_capacitance(self, width, length, corner="nom"):
        """Capacitance in F of one width x length um cap_mim_m3_1 unit."""
        width_offset, length_offset = self.mim_offset[_checked(corner)]
        return self.mim_ca[corner] * (width + width_offset) * (length + length_offset)


def _checked(corner):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    return corner


def _xhigh_card(models):
    block = _subckt(models, XHIGH)

    # Tie the body instance to its model
    number, text = _statement(models, block, r"rbody\s", "body instance rbody")
    words = text.split()
    if len(words) < 4 or words[3] != "resbody":
        raise KitError(f"{models}:{number}: body instance rbody does not use model resbody")

    number, text = _statement(models, block, r"\.model\s+resbody\s", ".model resbody")
    values = _assignments(text)
    source = f"{models}:{number}"
    tc1 = evaluate(_required(models, number, values, "tc1", "resbody"),
                   free=XHIGH_RS, source=source)
    body = {
        "tc1": tc1,
        "tc2": _constant(_required(models, number, values, "tc2", "resbody"), source=source),
        "tnom": _constant(_required(models, number, values, "tnom", "resbody"), source=source),
    }

    number, text = _statement(models, block, r"\.model\s+reshead\s", ".model reshead")
    values = _assignments(text)
    source = f"{models}:{number}"
    head = {name: _constant(_required(models, number, values, name, "reshead"), source=source)
            for name in ("tc1", "tc2", "tnom")}
    return body, head


def _high_card(models):
    """Temperature terms of the res_high_po body, whose tc1 and tc2 are global .params."""
    block = _subckt(models, HIGH)
    number, text = _statement(models, block, r"rbody\s", "body instance rbody")
    words = text.split()
    if len(words) < 4 or words[3] != "rbody_model":
        raise KitError(f"{models}:{number}: body instance rbody does not use model rbody_model")
    number, text = _statement(models, block, r"\.model\s+rbody_model\s", ".model rbody_model")
    values = _assignments(text)
    source = f"{models}:{number}"
    names = {}
    for line, statement in _statements(models):
        if statement.lower().startswith(".param"):
            for name, expression in _assignments(statement).items():
                names.setdefault(name, (line, expression))
    body = {}
    for term in ("tc1", "tc2"):
        expression = _required(models, number, values, term, "rbody_model")
        if expression in names:
            line, expression = names[expression]
            source = f"{models}:{line}"
        body[term] = _constant(expression, source=source)
    body["tnom"] = _constant(_required(models, number, values, "tnom", "rbody_model"),
                             source=f"{models}:{number}")
    return body


def _iso_pw_card(models):
    block = _subckt(models, ISO_PW)

    # Collect the subckt's .param terms
    values = {}
    for number, text in block:
        if text.lower().startswith(".param"):
            for name, expression in _assignments(text).items():
                values[name] = (number, expression)
    card = {}
    for name in ISO_PW_TERMS:
        if name not in values:
            raise KitError(f"{models}: subckt {ISO_PW} has no .param {name}")
        number, expression = values[name]
        card[name] = _constant(expression, source=f"{models}:{number}")

    # Check that vvt and ut are the first and second temperature terms
    number, text = _statement(models, block, rf"R{ISO_PW}\s", f"resistor R{ISO_PW}")
    term = "(1+vvt*(temper-tref)+ut*(temper-tref)*(temper-tref))"
    if term not in _squashed(text):
        raise KitError(f"{models}:{number}: R{ISO_PW} lacks the term {term}")
    return card


def _mim_card(models):
    block = _subckt(models, MIM)
    number, text = _statement(models, block, r"\.param\s", f".param of {MIM}")
    values = _assignments(text)
    for name in ("wc", "lc", "carea"):
        _required(models, number, values, name, f".param of {MIM}")

    # Accept only the area law without its mismatch term, which MC_MM_SWITCH=0 zeroes
    carea = _squashed(values["carea"])
    if not re.fullmatch(rf"{MIM_CA}\*wc\*lc\*\(1\+[^()]*MC_MM_SWITCH.*\)", carea):
        raise KitError(f"{models}:{number}: unexpected carea '{values['carea']}'")
    return number, values["wc"], values["lc"]


def _mim_offsets(models, card, dw):
    number, width, length = card
    source = f"{models}:{number}"
    offsets = []
    for expression, free in ((width, "w"), (length, "l")):
        offset, slope = evaluate(expression, {MIM_DW: dw}, free, source)
        if slope != 1.0:
            raise KitError(f"{source}: '{expression}' is not {free} plus an offset")
        offsets.append(offset)
    return tuple(offsets)


def read_kit(pdk_root=None, kit=KIT):
    """Numbers of the kit's cards that the sizing study uses, as a Kit."""
    root = Path(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "/opt/pdk"))
    if kit != KIT:
        raise KitError(f"{root / kit}: kit {kit} is not supported, only {KIT}")
    combined = root / kit / "libs.tech" / "combined"
    continuous = combined / "continuous"
    library = combined / "sky130.lib.spice"
    ngspice_library = root / kit / "libs.tech" / "ngspice" / "sky130.lib.spice"
    resistors = continuous / "models_resistors.spice"
    capacitors = continuous / "models_capacitors.spice"

    # Read the corner factor of every parameter file from the sections using it
    sections = _sections(library)
    corner_factor = {}
    users = {}
    for group in ("res", "cap"):
        for corner in CORNERS:
            path = continuous / f"parameters_{group}_{corner}.spice"
            corner_factor[path.name], users[path.name] = _corner_factor(library, sections, path)

    # Read the sheet resistances and MIM terms at every corner
    xhigh_rs, high_rs, pw_rs, mim_ca, mim_dw = {}, {}, {}, {}, {}
    for corner in CORNERS:
        path = continuous / f"parameters_res_{corner}.spice"
        xhigh_rs[corner] = _corner_parameter(path, XHIGH_RS, corner_factor[path.name])
        high_rs[corner] = _corner_parameter(path, HIGH_RS, corner_factor[path.name])
        pw_rs[corner] = _corner_parameter(path, PW_RS, corner_factor[path.name])
        path = continuous / f"parameters_cap_{corner}.spice"
        mim_ca[corner] = _corner_parameter(path, MIM_CA, corner_factor[path.name])
        mim_dw[corner] = _corner_parameter(path, MIM_DW, corner_factor[path.name])

    # Read the cards
    body, head = _xhigh_card(resistors)
    high_body = _high_card(resistors)
    iso_pw = _iso_pw_card(resistors)
    mim = _mim_card(capacitors)
    mim_offset = {corner: _mim_offsets(capacitors, mim, mim_dw[corner]) for corner in CORNERS}

    # Read the body temperature terms of the ngspice library
    card, ngspice_tnom = _ngspice_definition(ngspice_library, NGSPICE_SECTION, XHIGH)
    block = _subckt(card, XHIGH)
    number, text = _statement(card, block, r"rbody\s", "body instance rbody")
    values = _assignments(text)
    source = f"{card}:{number}"
    ngspice_tc1 = _constant(_required(card, number, values, "tc1", "body instance rbody"),
                            source=source)
    ngspice_tc2 = _constant(values["tc2"], source=source) if "tc2" in values else 0.0

    # The ngspice library's res_high_po keeps its terms on the body model, as
    # names of .params in another file of the section
    high_card, _ = _ngspice_definition(ngspice_library, NGSPICE_SECTION, HIGH)
    block = _subckt(high_card, HIGH)
    number, text = _statement(high_card, block, r"\.model\s+rbody_model\s", ".model rbody_model")
    values = _assignments(text)
    ngspice_high = {}
    sections = _sections(ngspice_library)
    for term in ("tc1", "tc2"):
        name = _required(high_card, number, values, term, "rbody_model")
        ngspice_high[term] = _ngspice_parameter(ngspice_library, sections, NGSPICE_SECTION, name)
    ngspice_high["tnom"] = _constant(_required(high_card, number, values, "tnom", "rbody_model"),
                                     source=f"{high_card}:{number}")

    return Kit(
        pdk_root=root,
        name=kit,
        combined_library=library,
        ngspice_library=ngspice_library,
        sections=users,
        corner_factor=corner_factor,
        body_tc1_constant=body["tc1"][0],
        body_tc1_slope=body["tc1"][1],
        body_tc2=body["tc2"],
        body_tnom=body["tnom"],
        head_tc1=head["tc1"],
        head_tc2=head["tc2"],
        head_tnom=head["tnom"],
        xhigh_rs=xhigh_rs,
        iso_pw=iso_pw,
        pw_rs=pw_rs,
        mim_ca=mim_ca,
        mim_dw=mim_dw,
        mim_offset=mim_offset,
        ngspice_card=card,
        ngspice_body_tc1=ngspice_tc1,
        ngspice_body_tc2=ngspice_tc2,
        ngspice_tnom=ngspice_tnom,
        high_rs=high_rs,
        high_body=high_body,
        ngspice_high_body=ngspice_high,
    )
