# CACE result check

import argparse
import csv
import itertools
import math
import sys
from pathlib import Path

import yaml
from cace.common.spiceunits import spice_unit_convert


class CheckError(Exception):
    pass


# Limits relative to the value at the typical default conditions, by datasheet and
# parameter, for every result of the parameter or, as a dictionary, for some
RELATIVE_LIMITS = {("bias", "gmr"): 0.05, ("ota", "dc"): {"gmr": 0.05}}

PENDING = Path("signoff/pending")

SUMMARY_COLUMNS = ["Parameter", "Tool", "Result", "Min Limit", "Min Value", "Typ Target",
                   "Typ Value", "Max Limit", "Max Value", "Status"]


# Datasheet

def read_datasheet(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read ({getattr(error, 'strerror', None) or error})") from None
    try:
        sheet = yaml.safe_load(text)
    except yaml.YAMLError as error:
        line = getattr(getattr(error, "problem_mark", None), "line", None)
        where = f"{path}:{line + 1}" if line is not None else str(path)
        raise CheckError(f"{where}: not valid YAML") from None
    if not isinstance(sheet, dict) or not isinstance(sheet.get("name"), str):
        raise CheckError(f"{path}: not a CACE datasheet with a name")
    for key in ("default_conditions", "parameters"):
        if not isinstance(sheet.get(key), dict) or not sheet[key]:
            raise CheckError(f"{path}: no {key}")

    # Expect ngspice parameters with a spec and their variables
    for name, parameter in sheet["parameters"].items():
        where = f"{path}: parameter {name}"
        if not isinstance(parameter, dict) or not isinstance(parameter.get("spec"), dict) \
                or not parameter["spec"]:
            raise CheckError(f"{where} has no spec")
        tool = parameter.get("tool")
        if not isinstance(tool, dict) or list(tool) != ["ngspice"] or not isinstance(tool["ngspice"], dict):
            raise CheckError(f"{where} is not an ngspice parameter")
        settings = tool["ngspice"]
        variables = settings.get("variables")
        if not isinstance(settings.get("template"), str) or not isinstance(variables, list):
            raise CheckError(f"{where} has no template or variables")
        if not all(variable is None or isinstance(variable, str) for variable in variables):
            raise CheckError(f"{where} has a variable that is not a name")
        named = [variable for variable in variables if variable is not None]
        if len(set(named)) != len(named):
            raise CheckError(f"{where} names a variable twice")
        for result in parameter["spec"]:
            if result not in named:
                raise CheckError(f"{where}: spec {result} is not one of its variables")
        if not isinstance(parameter.get("conditions", {}), dict):
            raise CheckError(f"{where} has garbled conditions")
    return sheet


def condition_values(sheet, parameter, condition):
    """Values of one condition as CACE writes them into a template."""
    default = sheet["default_conditions"].get(condition) or {}
    own = (parameter.get("conditions") or {}).get(condition) or {}
    if not isinstance(default, dict) or not isinstance(own, dict):
        raise CheckError(f"condition {condition} is garbled")
    labels = ("description", "display", "unit")
    spec = {key: value for key, value in own.items() if key not in labels} \
        or {key: value for key, value in default.items() if key not in labels}
    unit = own.get("unit") or default.get("unit")
    if "enumerate" in spec:
        values = spec["enumerate"]
        if not isinstance(values, list) or not values:
            raise CheckError(f"condition {condition} enumerates no values")
    elif set(spec) & {"minimum", "maximum", "step"}:
        raise CheckError(f"condition {condition}: only enumerate and typical are checked")
    elif "typical" in spec:
        values = [spec["typical"]]
    else:
        raise CheckError(f"condition {condition} has no value")
    if any(isinstance(value, (list, dict)) or value is None for value in values):
        raise CheckError(f"condition {condition} has a value that is not a number or a name")
    return [spice_unit_convert((str(unit), str(value))) if unit else str(value) for value in values]


def swept_conditions(sheet, parameter):
    """Conditions of a parameter that take more than one value, as {name: values}."""
    swept = {}
    for condition in (parameter.get("conditions") or {}):
        values = condition_values(sheet, parameter, condition)
        if len(values) > 1:
            swept[condition] = values
    return swept


def temperatures(sheet):
    found = []
    if "temperature" in sheet["default_conditions"]:
        found += condition_values(sheet, {}, "temperature")
    for parameter in sheet["parameters"].values():
        if "temperature" in (parameter.get("conditions") or {}):
            found += condition_values(sheet, parameter, "temperature")
    if not found:
        raise CheckError("no temperature condition")
    for value in found:
        try:
            float(value)
        except ValueError:
            raise CheckError(f"temperature '{value}' is not a number") from None
    return sorted(set(found), key=float)


# Run folder

def new_run(runs, since):
    """The one run folder whose summary.md is newer than the stamp file."""
    try:
        start = Path(since).stat().st_mtime_ns
    except OSError:
        raise CheckError(f"{since}: no start stamp") from None
    if not Path(runs).is_dir():
        raise CheckError(f"{runs}: no run folder")
    summaries = [path for path in sorted(Path(runs).glob("RUN_*/summary.md"))
                 if path.stat().st_mtime_ns >= start]
    if len(summaries) != 1:
        raise CheckError(f"{runs}: {len(summaries)} new summary.md files, expected 1")
    return summaries[0].parent


def decimal_text(value):
    """A number as CACE prints it in its CSV summary."""
    if value == 0:
        return f"{value:.3f}"
    if value < 0.1 or value > 100000:
        return f"{value:.3e}"
    return f"{value:.3f}"


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where}: '{text}' is not a finite number")
    return value


# Summary

def read_summary(path):
    """Rows of the summary table as lists of cells, header left out."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise CheckError(f"{path}: cannot read") from None
    table = [line.strip() for line in lines if line.strip().startswith("|")]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in table]
    if len(cells) < 2 or cells[0] != SUMMARY_COLUMNS:
        raise CheckError(f"{path}: no CACE summary table")
    rows = cells[2:]
    for row in rows:
        if len(row) != len(SUMMARY_COLUMNS):
            raise CheckError(f"{path}: cannot read the row '{' | '.join(row)}'")
    return rows


def read_misses(path, block):
    """Results of a datasheet that signoff/pending lists as misses, as {result: reason}."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        raise CheckError(f"{path}: cannot read") from None
    misses = {}
    prefix = f"miss:cace:{block}:"
    for line in lines:
        words = line.split(None, 1)
        if words and words[0].startswith(prefix):
            result = words[0][len(prefix):]
            if not result or len(words) < 2:
                raise CheckError(f"{path}: '{line.strip()}' needs a result and a reason")
            misses[result] = words[1].strip()
    return misses


def check_summary(sheet, run, misses=None):
    misses = misses or {}
    path = run / "summary.md"
    rows = read_summary(path)
    expected = []
    for name, parameter in sheet["parameters"].items():
        for result, spec in parameter["spec"].items():
            display = (spec or {}).get("display") or parameter.get("display") or name
            expected.append((name, result, display))

    for result in misses:
        if result not in [item[1] for item in expected]:
            raise CheckError(f"{path}: the listed miss {result} is no result of the datasheet")

    # Expect one passing row for every result, in the datasheet's order, or a listed miss
    for index, (name, result, display) in enumerate(expected):
        if index >= len(rows):
            raise CheckError(f"{path}: no row for {name} {result}")
        row = rows[index]
        if (row[0], row[2]) != (display, result):
            raise CheckError(f"{path}: row {index + 1} is {row[2]} ('{row[0]}'), expected {result}")
        status = row[9].split()[0] if row[9].split() else "blank"
        if result in misses:
            if status == "Pass":
                raise CheckError(f"{path}: {name} {result} passes, so its miss row must be dropped")
            if status != "Fail":
                raise CheckError(f"{path}: {name} {result} reads {status}, not a measured miss")
            print(f"cace_check: {sheet['name']} {result}: minimum {row[4]}, typical {row[6]}, "
                  f"maximum {row[8]}, Fail, listed miss: {misses[result]}")
            continue
        if status != "Pass":
            raise CheckError(f"{path}: {name} {result} reads {status}")
        print(f"cace_check: {sheet['name']} {result}: minimum {row[4]}, typical {row[6]}, "
              f"maximum {row[8]}, {status}")
    if len(rows) > len(expected):
        raise CheckError(f"{path}: unexpected row {rows[len(expected)][2]}")
    return len(rows)


# Results of one parameter

def read_results(sheet, run, name):
    """Every condition set of a parameter with its values from the data files."""
    parameter = sheet["parameters"][name]
    settings = parameter["tool"]["ngspice"]
    variables = settings["variables"]
    named = [variable for variable in variables if variable is not None]
    swept = swept_conditions(sheet, parameter)
    folder = run / "parameters" / name
    path = folder / "simulation_summary.csv"
    try:
        with open(path, newline="") as channel:
            lines = list(csv.reader(channel))
    except (OSError, UnicodeDecodeError, csv.Error):
        raise CheckError(f"{path}: cannot read") from None
    if not lines:
        raise CheckError(f"{path}: empty")

    # Expect the run, every swept condition and every variable as columns
    header = lines[0]
    conditions = header[1:len(header) - len(named)]
    if header[:1] != ["run"] or header[len(header) - len(named):] != named \
            or sorted(conditions) != sorted(swept):
        raise CheckError(f"{path}: header {','.join(header)} does not match run, "
                         f"{', '.join(swept) or 'no conditions'} and {', '.join(named)}")

    stem = Path(settings["template"]).stem
    suffix = settings.get("suffix", ".data")
    results = {}
    for row, line in enumerate(lines[1:], 2):
        where = f"{path}:{row}"
        if len(line) != len(header):
            raise CheckError(f"{where}: {len(line)} fields, expected {len(header)}")
        run_name = line[0]
        if not run_name.startswith("run_") or not run_name[4:].isdigit():
            raise CheckError(f"{where}: '{run_name}' is not a run")
        key = tuple((condition, line[1 + conditions.index(condition)]) for condition in swept)
        for condition, value in key:
            if value not in swept[condition]:
                raise CheckError(f"{where}: {condition} '{value}' is not one of the datasheet's")
        if key in results:
            raise CheckError(f"{where}: a second result for {describe(key)}")

        # Read the full values from the run's data file and match them to the CSV
        data = folder / run_name / f"{stem}_{int(run_name[4:])}{suffix}"
        try:
            fields = data.read_text().split()
        except (OSError, UnicodeDecodeError):
            raise CheckError(f"{data}: cannot read") from None
        if len(fields) != len(variables):
            raise CheckError(f"{data}: {len(fields)} values, expected {len(variables)}")
        values = {}
        for variable, field in zip(variables, fields):
            if variable is None:
                continue
            value = number(field, f"{data}: {variable}")
            shown = line[len(header) - len(named) + named.index(variable)]
            number(shown, f"{where}: {variable}")
            if decimal_text(value) != shown:
                raise CheckError(f"{where}: {variable} reads {shown}, its data file {field}")
            values[variable] = value
        results[key] = values

    # Expect every combination of the swept conditions
    for combination in itertools.product(*swept.values()):
        key = tuple(zip(swept, combination))
        if key not in results:
            raise CheckError(f"{path}: no result for {describe(key)}")
    return results


def describe(key):
    return " ".join(f"{condition}={value}" for condition, value in key) or "the one condition set"


def check_relative(sheet, name, results, tolerance):
    """Every value within the tolerance of the value at the typical default conditions."""
    parameter = sheet["parameters"][name]
    swept = swept_conditions(sheet, parameter)
    reference = []
    for condition in swept:
        default = sheet["default_conditions"].get(condition)
        if not isinstance(default, dict) or "typical" not in default:
            raise CheckError(f"{name}: condition {condition} has no typical default")
        value = condition_values(sheet, {}, condition)
        if len(value) != 1:
            raise CheckError(f"{name}: condition {condition} has no single typical default")
        reference.append((condition, value[0]))
    reference = tuple(reference)
    if reference not in results:
        raise CheckError(f"{name}: no result at {describe(reference)}")

    limits = tolerance if isinstance(tolerance, dict) else {result: tolerance for result in parameter["spec"]}
    lines = []
    for result, tolerance in limits.items():
        if result not in parameter["spec"]:
            raise CheckError(f"{name}: no result {result}, which has a relative limit")
        center = results[reference][result]
        if center <= 0.0:
            raise CheckError(f"{name} {result}: {center:g} at {describe(reference)} is not positive")
        deviations = {key: values[result] / center - 1.0 for key, values in results.items()}
        for key, deviation in deviations.items():
            if abs(deviation) > tolerance:
                raise CheckError(
                    f"{name} {result}: {results[key][result]:.6g} at {describe(key)} is "
                    f"{deviation * 100:+.2f} % from {center:.6g} at {describe(reference)}, "
                    f"limit {tolerance * 100:g} %")
        lines.append(f"{name} {result}: {min(deviations.values()) * 100:+.2f} % to "
                     f"{max(deviations.values()) * 100:+.2f} % of {center:.6g} at "
                     f"{describe(reference)}, limit {tolerance * 100:g} %")
    return lines


def check(datasheet, runs, since, pending=PENDING):
    sheet = read_datasheet(datasheet)
    block = sheet["name"]
    misses = read_misses(pending, block)
    for (sheet_name, name) in RELATIVE_LIMITS:
        if sheet_name == block and name not in sheet["parameters"]:
            raise CheckError(f"{datasheet}: no parameter {name}, which has a relative limit")
    run = new_run(runs, since)
    print(f"cace_check: {block}: run {run}")
    count = check_summary(sheet, run, misses)
    print(f"cace_check: {block}: {count - len(misses)} results pass and {len(misses)} listed misses "
          f"fail in {run / 'summary.md'}")
    for name in sheet["parameters"]:
        results = read_results(sheet, run, name)
        print(f"cace_check: {block} {name}: {len(results)} condition sets")
        tolerance = RELATIVE_LIMITS.get((block, name))
        if tolerance is not None:
            for line in check_relative(sheet, name, results, tolerance):
                print(f"cace_check: {block} {line}")
    print(f"cace_check: {block}: pass")


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.cace_check",
                                     description="Check a CACE run of a datasheet.")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("temperatures", help="print the temperatures of a datasheet")
    listing.add_argument("datasheet")
    checking = commands.add_parser("check", help="check the run that started after a stamp")
    checking.add_argument("datasheet")
    checking.add_argument("runs", help="run path given to cace")
    checking.add_argument("--since", required=True, help="stamp file touched before cace started")
    checking.add_argument("--pending", default=str(PENDING), help="list of unmet figures with miss:cace rows")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "temperatures":
            print("\n".join(temperatures(read_datasheet(arguments.datasheet))))
        else:
            check(arguments.datasheet, arguments.runs, arguments.since, arguments.pending)
    except CheckError as error:
        print(f"cace_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
