# Loop break in a netlist

import argparse
import re
import sys
from pathlib import Path


class BreakError(Exception):
    pass


def read_plan(path):
    """Subcircuit, instance and net renames from a plan file of 'key value' lines."""
    plan = {"pins": {}}
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BreakError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] in ("subckt", "instance", "name") and len(words) == 2:
            if words[0] in plan:
                raise BreakError(f"{path}:{number}: '{words[0]}' given twice")
            plan[words[0]] = words[1]
        elif words[0] == "pin" and len(words) == 3:
            if words[1] in plan["pins"]:
                raise BreakError(f"{path}:{number}: net '{words[1]}' broken twice")
            plan["pins"][words[1]] = words[2]
        else:
            raise BreakError(f"{path}:{number}: cannot read '{line.strip()}'")
    for key in ("subckt", "instance", "name"):
        if key not in plan:
            raise BreakError(f"{path}: no '{key}' line")
    if not plan["pins"]:
        raise BreakError(f"{path}: no 'pin' line")
    return plan


def cut(text, subckt, instance, pins, name):
    """Copy of the netlist in which subckt becomes name, whose instance sees new nets as ports.

    Each net of pins that the instance connects to is replaced, on that instance only, by
    its new name, and the new names are added to the end of the port list, so that a
    testbench can drive the instance's side of the loop apart from the rest.
    """
    lines = text.splitlines()
    header = re.compile(rf"^\s*\.subckt\s+{re.escape(subckt)}(\s|$)", re.I)
    starts = [number for number, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise BreakError(f"subcircuit '{subckt}' found {len(starts)} times, not once")
    start = starts[0]
    if start + 1 < len(lines) and lines[start + 1].lstrip().startswith("+"):
        raise BreakError(f"subcircuit '{subckt}' continues its port list on a second line")
    end = next((number for number in range(start + 1, len(lines))
                if re.match(r"^\s*\.ends\b", lines[number], re.I)), None)
    if end is None:
        raise BreakError(f"subcircuit '{subckt}' has no .ends")

    ports = lines[start].split()[2:]
    for new in pins.values():
        if new in ports:
            raise BreakError(f"net '{new}' is a port of '{subckt}' already")
    found = 0
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].lower() != instance.lower():
            continue
        found += 1
        if number + 1 < end and lines[number + 1].lstrip().startswith("+"):
            raise BreakError(f"instance '{instance}' continues on a second line")
        for net in pins:
            if net not in words[1:-1]:
                raise BreakError(f"instance '{instance}' does not connect to net '{net}'")
        words[1:-1] = [pins.get(word, word) for word in words[1:-1]]
        lines[number] = " ".join(words)
    if found != 1:
        raise BreakError(f"instance '{instance}' found {found} times in '{subckt}', not once")
    lines[start] = " ".join([".subckt", name] + ports + list(pins.values()))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.loopbreak",
                                     description="Write a copy of a netlist with one loop broken at an instance.")
    parser.add_argument("plan")
    parser.add_argument("input")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        plan = read_plan(arguments.plan)
        try:
            text = Path(arguments.input).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BreakError(f"{arguments.input}: cannot read ({getattr(error, 'strerror', None) or error})") from None
        broken = cut(text, plan["subckt"], plan["instance"], plan["pins"], plan["name"])
        try:
            Path(arguments.output).write_text(broken)
        except OSError as error:
            raise BreakError(f"{arguments.output}: cannot write ({error.strerror})") from None
    except BreakError as error:
        print(f"loopbreak: {error}", file=sys.stderr)
        return 1
    print(f"loopbreak: {plan['subckt']} as {plan['name']}, {plan['instance']} broken at "
          f"{', '.join(plan['pins'])}, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
