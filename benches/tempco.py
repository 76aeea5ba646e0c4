# Temperature correction of res_xhigh_po

import argparse
import math
import re
import sys
from pathlib import Path

from sizing.kit import CORNERS, XHIGH, XHIGH_RS, KitError, evaluate, read_kit


class TempcoError(Exception):
    pass


HEADER = re.compile(r"\*\s*tempco:", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NGSPICE_TREES = ("libs.tech/ngspice", "libs.ref/sky130_fd_pr")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
LENGTH = re.compile(r"(?<![^\s+])[lL]\s*=\s*([^\s=]*)")
INLINE_COMMENT = re.compile(r";|\s\$|\s//")


def spice_number(text):
    """Value of a SPICE number such as 1.96328k, or ValueError."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value, suffix = match.groups()
    if suffix and suffix.lower() not in SUFFIXES:
        raise ValueError(f"'{text}' has an unknown suffix")
    return float(value) * SUFFIXES.get(suffix.lower(), 1.0)


# Kit cards

def _card_statements(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise TempcoError(f"{path}: cannot read ({error.strerror})") from None
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split(";", 1)[0].strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+") and statements:
            statements[-1][1] += " " + code[1:]
        else:
            statements.append([number, code])
    return statements


def _subckts(path, prefix):
    blocks = {}
    block = None
    for number, text in _card_statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].startswith(prefix):
            block = blocks.setdefault(words[1], [])
            block.append((number, text))
        elif keyword == ".ends":
            block = None
        elif block is not None:
            block.append((number, text))
    return blocks


def _squashed(text):
    return re.sub(r"\s+", "", text)


def _uses_length(expression):
    return re.search(r"\b(l|leff)\b", expression) is not None


def body_length_offset(kit):
    """Length in um that the res_xhigh_po card takes off l for the body."""
    path = kit.combined_library.parent / "continuous" / "models_resistors.spice"
    blocks = _subckts(path, XHIGH)
    if XHIGH not in blocks:
        raise TempcoError(f"{path}: no subckt {XHIGH}")
    values = {}
    for number, text in blocks[XHIGH]:
        if text.lower().startswith((".param", ".subckt")):
            for name, expression in ASSIGNMENT.findall(text):
                values[name] = (number, _squashed(expression.strip("{}'")))
    for name in ("leff", "rbody0", "rbody", "rhead0", "rhead"):
        if name not in values:
            raise TempcoError(f"{path}: subckt {XHIGH} has no .param {name}")

    # Expect leff = l less a constant
    number, leff = values["leff"]
    try:
        constant, slope = evaluate(leff, free="l", source=f"{path}:{number}")
    except KitError as error:
        raise TempcoError(str(error)) from None
    if slope != 1.0 or constant > 0.0:
        raise TempcoError(f"{path}:{number}: leff = {leff} is not l less an offset")

    # Expect a body in proportion to leff and heads without l
    number, rbody0 = values["rbody0"]
    match = re.fullmatch(r"(\w+)\*leff/\((.*)\)", rbody0)
    if not match or match.group(1) != XHIGH_RS or _uses_length(match.group(2)):
        raise TempcoError(f"{path}:{number}: rbody0 = {rbody0} is not {XHIGH_RS}*leff/(width)")
    number, rbody = values["rbody"]
    if not rbody.startswith("rbody0*"):
        raise TempcoError(f"{path}:{number}: rbody = {rbody} does not scale rbody0")
    bodies = [(number, dict(ASSIGNMENT.findall(text))) for number, text in blocks[XHIGH]
              if text.split()[0].lower() == "rbody"]
    if len(bodies) != 1 or not _squashed(bodies[0][1].get("r", "")).startswith("{rbody*"):
        where = f"{path}:{bodies[0][0]}" if bodies else str(path)
        raise TempcoError(f"{where}: the body instance rbody does not scale rbody")
    for name in ("rhead0", "rhead"):
        number, expression = values[name]
        if _uses_length(expression):
            raise TempcoError(f"{path}:{number}: head resistance {name} = {expression} depends on l")
    return -constant


def xhigh_names(kit):
    """Lower-case names of res_xhigh_po and of its width variants that pass l through."""
    path = kit.combined_library.parent / "rescap" / "sky130_fd_pr__model__res.model.spice"
    names = {XHIGH.lower()}
    for name, block in _subckts(path, XHIGH + "_").items():
        instances = [(number, text) for number, text in block if text[0] in "xX"]
        if len(instances) != 1:
            raise TempcoError(f"{path}: subckt {name} holds {len(instances)} instances, expected 1")
        number, text = instances[0]
        words = _squashed_words(text)
        if _model(words) != XHIGH or "l=l" not in [word.lower() for word in words]:
            raise TempcoError(f"{path}:{number}: subckt {name} does not pass l to {XHIGH}")
        names.add(name.lower())
    if len(names) == 1:
        raise TempcoError(f"{path}: no width variants of {XHIGH}")
    return names


# Netlist statements

def _squashed_words(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _model(words):
    names = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    return names[-1] if names else None


def _code(line):
    match = INLINE_COMMENT.search(line)
    return line[:match.start()] if match else line.rstrip("\r\n")


def _groups(lines):
    """Line indices of every statement, its first line and its continuations."""
    groups = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def _check_temperature(words, temperature, where):
    for word in words:
        try:
            value = spice_number(word)
        except ValueError as error:
            raise TempcoError(f"{where}: cannot read the temperature, {error}") from None
        if abs(value - temperature) > 1e-9:
            raise TempcoError(f"{where}: the netlist sets {value:g} C, not {temperature:g} C")


def _scale(lines, group, instance, offset, factor, where):
    found = [(index, match) for index in group
             for match in LENGTH.finditer(_code(lines[index]))]
    if len(found) != 1:
        reason = "has no l" if not found else f"gives l {len(found)} times"
        raise TempcoError(f"{where}: {instance} {reason}")
    index, match = found[0]
    try:
        length = spice_number(match.group(1))
    except ValueError as error:
        raise TempcoError(f"{where}: cannot read the length of {instance}, {error}") from None
    if length <= offset:
        raise TempcoError(f"{where}: {instance} l={match.group(1)} is not longer than "
                          f"the card's offset of {offset:g} um")

    # Scale leff only, so that the heads keep their value. Note that the card's
    # poly-to-substrate capacitance and mismatch also follow l and move with it.
    scaled = offset + (length - offset) * factor
    line = lines[index]
    lines[index] = line[:match.start(1)] + f"{scaled:.10g}" + line[match.end(1):]


def correct(netlist_text, temperature, corner="nom", kit=None, *, source="netlist"):
    """Netlist with every res_xhigh_po body scaled for temperature, and the count scaled."""
    if corner not in CORNERS:
        raise TempcoError(f"unknown corner '{corner}', expected one of {', '.join(CORNERS)}")
    if (isinstance(temperature, bool) or not isinstance(temperature, (int, float))
            or not math.isfinite(temperature)):
        raise TempcoError(f"temperature {temperature!r} is not a finite number")
    if kit is None:
        try:
            kit = read_kit()
        except KitError as error:
            raise TempcoError(str(error)) from None
    offset = body_length_offset(kit)
    names = xhigh_names(kit)
    factor = kit.xhigh_factor(temperature, corner)
    if factor <= 0.0:
        raise TempcoError(f"body factor {factor:g} at {temperature:g} C is not positive")

    lines = netlist_text.splitlines(keepends=True)
    for number, line in enumerate(lines, 1):
        if HEADER.match(line.strip()):
            raise TempcoError(f"{source}:{number}: the netlist is already corrected")

    count = 0
    control = False
    for group in _groups(lines):
        where = f"{source}:{group[0] + 1}"
        text = " ".join(_code(lines[index]).strip().lstrip("+") for index in group)
        words = _squashed_words(text)
        if not words:
            continue
        keyword = words[0].lower()

        # Skip the control block, whose lines are commands
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue

        # Refuse the ngspice library, which applies a tc1 of its own
        elif keyword in (".lib", ".include", ".inc") and len(words) > 1:
            path = words[1].strip("\"'").replace("\\", "/")
            if any(tree in path for tree in NGSPICE_TREES):
                raise TempcoError(f"{where}: {path} is the kit's ngspice library, which applies "
                                  f"tc1 to {XHIGH} itself, so a correction would count twice")

        # Refuse a deck set to another temperature
        elif keyword == ".temp":
            _check_temperature(words[1:], temperature, where)
        elif keyword in (".option", ".options", ".opt"):
            settings = [word.split("=", 1)[1] for word in words[1:] if word.lower().startswith("temp=")]
            _check_temperature(settings, temperature, where)

        elif keyword[0] == "x":
            model = _model(words)
            if model is None or not model.lower().startswith(XHIGH.lower()):
                continue
            if model.lower() not in names:
                raise TempcoError(f"{where}: {model} is not a res_xhigh_po variant of the kit")
            _scale(lines, group, words[0], offset, factor, where)
            count += 1

    # Keep a first line that is not a comment in place, because in a deck it is the title
    rs = kit.xhigh_rs[corner]
    header = (f"* tempco: {count} {XHIGH} bodies scaled by {factor:.6f} for {temperature:g} C "
              f"at rs {rs:g} ohm/sq ({corner}), for the combined library only")
    position = 0
    if lines and lines[0].strip() and not lines[0].lstrip().startswith("*"):
        position = 1
        while position < len(lines) and lines[position].lstrip().startswith("+"):
            position += 1
    ending = "\r\n" if lines and lines[0].endswith("\r\n") else "\n"
    if position and not lines[position - 1].endswith("\n"):
        lines[position - 1] += ending
    lines.insert(position, header + ending)
    return "".join(lines), count


# Command

def read_netlist(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TempcoError(f"{path}: cannot read ({error.strerror})") from None
    if b"\0" in data:
        raise TempcoError(f"{path}: not a text file")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        raise TempcoError(f"{path}: not UTF-8 text") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m benches.tempco",
        description=f"Scale every {XHIGH} body of a netlist to its card value at one temperature.")
    parser.add_argument("--temp", required=True, help="temperature in C")
    parser.add_argument("--res", default="nom", help="sheet resistance corner: nom, high or low")
    parser.add_argument("input")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    try:
        try:
            temperature = float(arguments.temp)
        except ValueError:
            raise TempcoError(f"temperature '{arguments.temp}' is not a number") from None
        text = read_netlist(arguments.input)
        try:
            kit = read_kit()
        except KitError as error:
            raise TempcoError(str(error)) from None
        corrected, count = correct(text, temperature, arguments.res, kit, source=arguments.input)
        try:
            Path(arguments.output).write_text(corrected, newline="")
        except OSError as error:
            raise TempcoError(f"{arguments.output}: cannot write ({error.strerror})") from None
    except TempcoError as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1

    factor = kit.xhigh_factor(temperature, arguments.res)
    rs = kit.xhigh_rs[arguments.res]
    print(f"tempco: scaled {count} {XHIGH} instances by {factor:.6f} for {temperature:g} C "
          f"at rs {rs:g} ohm/sq ({arguments.res}) into {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
