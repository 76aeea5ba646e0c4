# CACE post-check tests

import os
import re
import subprocess
import sys
import types
from pathlib import Path

import pytest
import yaml
# Import the parameter package first, because cace.common.cace_read imports it in a cycle
from cace.parameter.parameter import Condition, NamedResult, ResultType
from cace.parameter.parameter_ngspice import ParameterNgspice
from cace.common.cace_read import validate_datasheet
from cace.common.cace_write import markdown_summary

from benches import cace_check
from benches.cace_check import CheckError, check, read_datasheet, swept_conditions, temperatures

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "cace"
SMALL = CASES / "small.yaml"
START_NS = 1_800_000_000 * 10**9
REFERENCE = (("corner", "tt"), ("temperature", "27"))


def gmr_key(corner, temperature):
    return (("corner", corner), ("temperature", temperature))


def good_values():
    """Values of the small datasheet, code 0 about 1.12 and code 8 about 1.10 at tt 27 C."""
    gmr = {}
    for corner, shift in (("tt", 0.0), ("ss", -0.01)):
        for temperature, drift in (("-40", -0.02), ("27", 0.0), ("125", 0.015)):
            gmr[gmr_key(corner, temperature)] = [1.12 * (1 + shift + drift),
                                                 1.10 * (1 + shift + drift), 0.25]
    isup = {(("temperature", "27"),): [5.3e-07], (("temperature", "125"),): [6.9e-07]}
    return {"gmr": gmr, "isup": isup}


# Run writer, with CACE's own summary and CSV writers

def cace_sheet():
    return validate_datasheet(yaml.safe_load(SMALL.read_text()))


def write_parameter(folder, name, parameter, table, order):
    settings = parameter["tool"]["ngspice"]
    variables = settings["variables"]
    stem = Path(settings["template"]).stem
    keys = list(table)
    names = order or [condition for condition, _ in keys[0]]
    conditions = {}
    for condition in names:
        conditions[condition] = Condition()
        conditions[condition].name = condition
        conditions[condition].values = sorted({dict(key)[condition] for key in keys})
    condition_sets, simulation_values = [], []
    for index, key in enumerate(keys):
        run = folder / f"run_{index:0{len(str(len(keys)))}d}"
        run.mkdir(parents=True)
        fields = ["0.5" if value is None else repr(value) for value in table[key]]
        (run / f"{stem}_{index}.data").write_text(" ".join(fields) + "\n")
        condition_sets.append(dict(key))
        simulation_values.append({variable: [value] for variable, value in zip(variables, table[key])
                                  if variable is not None})
    writer = types.SimpleNamespace(
        decimal2readable=lambda value: ParameterNgspice.decimal2readable(None, value))
    ParameterNgspice.write_simulation_summary_csv(
        writer, folder / "simulation_summary.csv", conditions, condition_sets,
        [variable for variable in variables if variable is not None], simulation_values)


def write_run(runs, values, *, tag="RUN_2027-01-15_08-00-00", statuses=None, result_types=None,
              order=None, summary_ns=None):
    """Write a run folder of the small datasheet as CACE 2.13 writes it."""
    sheet = cace_sheet()
    run = runs / tag
    results = {}
    for name, parameter in sheet["parameters"].items():
        variables = parameter["tool"]["ngspice"]["variables"]
        table = values.get(name, {})
        if table:
            write_parameter(run / "parameters" / name, name, parameter, table, (order or {}).get(name))
        results[name] = {}
        for result in parameter["spec"]:
            column = variables.index(result)
            numbers = [row[column] for row in table.values()]
            named = NamedResult(result)
            if numbers:
                named.result = {"minimum": min(numbers), "typical": sorted(numbers)[len(numbers) // 2],
                                "maximum": max(numbers)}
                named.status = {"minimum": "pass", "typical": "pass", "maximum": "pass"}
            named.status.update((statuses or {}).get(result, {}))
            results[name][result] = named
    outcomes = {name: ResultType.SUCCESS for name in sheet["parameters"]}
    outcomes.update(result_types or {})
    run.mkdir(parents=True, exist_ok=True)
    summary = run / "summary.md"
    summary.write_text(markdown_summary(sheet, {"netlist_source": "schematic"}, results, outcomes))
    stamp = START_NS + 10**9 if summary_ns is None else summary_ns
    os.utime(summary, ns=(stamp, stamp))
    return run


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "runs"
    folder.mkdir()
    start = tmp_path / "start"
    start.touch()
    os.utime(start, ns=(START_NS, START_NS))
    return folder


def run_check(runs):
    check(str(SMALL), str(runs), str(runs.parent / "start"))


def expect_failure(runs, message):
    with pytest.raises(CheckError, match=re.escape(message)) as error:
        run_check(runs)
    print(f"\n{error.value}")
    assert "\n" not in str(error.value), str(error.value)


# Passing runs

def test_good_run(runs, capsys):
    write_run(runs, good_values())
    run_check(runs)
    output = capsys.readouterr().out
    print(output)
    assert "cace_check: bias gmr_code8: minimum 1.067, typical" in output, output
    assert "cace_check: bias gmr gmr_code0: -3.00 % to +1.50 % of 1.12 at corner=tt temperature=27" \
        in output, output
    assert "cace_check: bias gmr gmr_code8: -3.00 % to +1.50 % of 1.1 at" in output, output
    assert output.rstrip().endswith("cace_check: bias: pass"), output


@pytest.mark.parametrize("position", ["first", "last", "middle"])
def test_reference_found_anywhere(runs, capsys, position):
    values = good_values()
    table = values["gmr"]
    keys = [key for key in table if key != REFERENCE]
    place = {"first": 0, "last": len(keys), "middle": 2}[position]
    keys.insert(place, REFERENCE)
    values["gmr"] = {key: table[key] for key in keys}
    write_run(runs, values)
    run_check(runs)
    csv_lines = (next(runs.glob("RUN_*")) / "parameters" / "gmr" / "simulation_summary.csv") \
        .read_text().splitlines()
    print(f"\nreference at CSV line {csv_lines.index(next(line for line in csv_lines if ',tt,27,' in line)) + 1}")
    assert "of 1.12 at corner=tt temperature=27" in capsys.readouterr().out


def test_condition_columns_in_other_order(runs):
    write_run(runs, good_values(), order={"gmr": ["temperature", "corner"]})
    header = (next(runs.glob("RUN_*")) / "parameters" / "gmr" / "simulation_summary.csv") \
        .read_text().splitlines()[0]
    print(f"\n{header}")
    assert header.startswith("run,temperature,corner,"), header
    run_check(runs)


# Relative limit of gmr

@pytest.mark.parametrize("factor, passes", [
    pytest.param(1.0499, True, id="inside-high"),
    pytest.param(1.0501, False, id="past-high"),
    pytest.param(0.9501, True, id="inside-low"),
    pytest.param(0.9499, False, id="past-low"),
])
@pytest.mark.parametrize("code", [0, 1])
def test_relative_limit(runs, factor, passes, code):
    values = good_values()
    values["gmr"][gmr_key("ss", "125")][code] = values["gmr"][REFERENCE][code] * factor
    write_run(runs, values)
    if passes:
        run_check(runs)
    else:
        result = ["gmr_code0", "gmr_code8"][code]
        expect_failure(runs, f"gmr {result}: ")
        with pytest.raises(CheckError, match=r"at corner=ss temperature=125 is [-+]5\.01 % from"):
            run_check(runs)


@pytest.mark.parametrize("first, second", [(0.97, 1.04), (1.04, 0.97)])
def test_range_in_both_orders(runs, capsys, first, second):
    values = good_values()
    reference = values["gmr"][REFERENCE][1]
    values["gmr"][gmr_key("tt", "-40")][1] = reference * first
    values["gmr"][gmr_key("ss", "125")][1] = reference * second
    write_run(runs, values)
    run_check(runs)
    output = capsys.readouterr().out
    print(output)
    assert "gmr gmr_code8: -3.00 % to +4.00 % of 1.1 at" in output, output


def test_zero_reference(runs):
    values = good_values()
    values["gmr"][REFERENCE][0] = 0.0
    write_run(runs, values)
    expect_failure(runs, "gmr gmr_code0: 0 at corner=tt temperature=27 is not positive")


def test_no_reference(runs):
    values = good_values()
    del values["gmr"][REFERENCE]
    write_run(runs, values)
    expect_failure(runs, "no result for corner=tt temperature=27")


# Summaries

def test_no_summary(runs):
    expect_failure(runs, "0 new summary.md files, expected 1")


def test_old_summary_only(runs):
    write_run(runs, good_values(), summary_ns=START_NS - 10**9)
    expect_failure(runs, "0 new summary.md files, expected 1")


def test_two_new_summaries(runs):
    write_run(runs, good_values())
    write_run(runs, good_values(), tag="RUN_2027-01-15_08-00-01")
    expect_failure(runs, "2 new summary.md files, expected 1")


def test_old_summary_left_alone(runs):
    write_run(runs, good_values(), tag="RUN_2027-01-15_07-00-00", summary_ns=START_NS - 10**9)
    write_run(runs, good_values())
    run_check(runs)


def test_no_stamp(runs):
    write_run(runs, good_values())
    (runs.parent / "start").unlink()
    expect_failure(runs, "start: no start stamp")


@pytest.mark.parametrize("statuses, result_types, message", [
    pytest.param({"isup": {"maximum": "fail"}}, None, "isup isup reads Fail", id="fail"),
    pytest.param({"gmr_code0": {"minimum": "fail"}}, None, "gmr gmr_code0 reads Fail", id="fail-gmr"),
    pytest.param(None, {"isup": ResultType.ERROR}, "isup isup reads Error", id="error"),
    pytest.param(None, {"gmr": ResultType.UNKNOWN}, "gmr gmr_code0 reads Unknown", id="unknown"),
    pytest.param(None, {"isup": ResultType.SKIPPED}, "isup isup reads Skip", id="skipped"),
])
def test_summary_status(runs, statuses, result_types, message):
    write_run(runs, good_values(), statuses=statuses, result_types=result_types)
    expect_failure(runs, message)


def test_zero_figure(runs):
    # CACE shows a figure of exactly 0 against a limit as Fail but exits 0
    values = good_values()
    values["isup"][(("temperature", "27"),)] = [0.0]
    write_run(runs, values, statuses={"isup": {"minimum": "fail"}})
    expect_failure(runs, "isup isup reads Fail")


def edit_summary(runs, old, new, count=1):
    path = next(runs.glob("RUN_*/summary.md"))
    text = path.read_text()
    assert old in text, text
    path.write_text(text.replace(old, new, count))
    os.utime(path, ns=(START_NS + 10**9, START_NS + 10**9))


@pytest.mark.parametrize("old, new, message", [
    pytest.param("| Supply current", "", "cannot read the row", id="cut-row"),
    pytest.param("Parameter", "Figure", "no CACE summary table", id="header"),
    pytest.param("gmr_code8 ", "gmr_code9 ", "row 2 is gmr_code9", id="renamed"),
])
def test_garbled_summary(runs, old, new, message):
    write_run(runs, good_values())
    edit_summary(runs, old, new)
    expect_failure(runs, message)


def test_summary_row_missing(runs):
    write_run(runs, good_values())
    path = next(runs.glob("RUN_*/summary.md"))
    lines = [line for line in path.read_text().splitlines() if "| isup " not in line]
    path.write_text("\n".join(lines) + "\n")
    os.utime(path, ns=(START_NS + 10**9, START_NS + 10**9))
    expect_failure(runs, "no row for isup isup")


def test_summary_extra_row(runs):
    write_run(runs, good_values())
    path = next(runs.glob("RUN_*/summary.md"))
    lines = path.read_text().splitlines()
    row = next(line for line in lines if "| isup " in line)
    lines.insert(lines.index(row) + 1, row.replace("| isup ", "| isup2"))
    path.write_text("\n".join(lines) + "\n")
    os.utime(path, ns=(START_NS + 10**9, START_NS + 10**9))
    expect_failure(runs, "unexpected row isup2")


def test_empty_summary(runs):
    write_run(runs, good_values())
    path = next(runs.glob("RUN_*/summary.md"))
    path.write_text("")
    os.utime(path, ns=(START_NS + 10**9, START_NS + 10**9))
    expect_failure(runs, "no CACE summary table")


# Conditions and CSV

def test_missing_condition(runs):
    values = good_values()
    del values["gmr"][gmr_key("ss", "-40")]
    write_run(runs, values)
    expect_failure(runs, "no result for corner=ss temperature=-40")


def test_missing_condition_of_one_column(runs):
    values = good_values()
    del values["isup"][(("temperature", "125"),)]
    write_run(runs, values)
    expect_failure(runs, "header run,isup does not match run, temperature and isup")


def test_missing_parameter(runs):
    values = good_values()
    del values["isup"]
    write_run(runs, values, result_types={"isup": ResultType.SUCCESS})
    expect_failure(runs, "isup/simulation_summary.csv: cannot read")


def edit_csv(runs, name, change):
    path = next(runs.glob(f"RUN_*/parameters/{name}/simulation_summary.csv"))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    pytest.param(lambda lines: lines[:2] + [lines[2] + ",1.0"] + lines[3:], "6 fields, expected 5",
                 id="extra-field"),
    pytest.param(lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], "4 fields, expected 5",
                 id="short-row"),
    pytest.param(lambda lines: [line.replace("1.098", "1.O98") for line in lines], "'1.O98' is not a number",
                 id="letter"),
    pytest.param(lambda lines: [lines[0].replace("gmr_code8", "gmr_code")] + lines[1:], "does not match",
                 id="header"),
    pytest.param(lambda lines: [], "empty", id="empty"),
    pytest.param(lambda lines: lines[:2] + [lines[2].replace("run_", "sim_")] + lines[3:], "is not a run",
                 id="run-name"),
    pytest.param(lambda lines: [line.replace(",ss,", ",sf,") for line in lines], "corner 'sf' is not one",
                 id="condition"),
    pytest.param(lambda lines: lines + [lines[1]], "a second result for corner=tt temperature=-40",
                 id="duplicate"),
    pytest.param(lambda lines: [line.replace("1.098", "1.099") for line in lines],
                 "gmr_code0 reads 1.099, its data file 1.0976", id="disagrees"),
])
def test_garbled_csv(runs, change, message):
    write_run(runs, good_values())
    path = edit_csv(runs, "gmr", change)
    print(f"\n{path.read_text()}")
    expect_failure(runs, message)


def test_binary_csv(runs):
    write_run(runs, good_values())
    path = next(runs.glob("RUN_*/parameters/gmr/simulation_summary.csv"))
    path.write_bytes(b"run,corner\xff\xfe\n")
    expect_failure(runs, "simulation_summary.csv: cannot read")


@pytest.mark.parametrize("fields, message", [
    pytest.param(None, "cannot read", id="missing"),
    pytest.param(lambda fields: fields[:2], "2 values, expected 3", id="short"),
    pytest.param(lambda fields: [fields[0], "nan", fields[2]], "gmr_code8: 'nan' is not a finite number",
                 id="nan"),
    pytest.param(lambda fields: [fields[0], "dead", fields[2]], "gmr_code8: 'dead' is not a number",
                 id="word"),
])
def test_data_file(runs, fields, message):
    write_run(runs, good_values())
    data = next(runs.glob("RUN_*/parameters/gmr/run_0/gmr_0.data"))
    if fields is None:
        data.unlink()
    else:
        data.write_text(" ".join(fields(data.read_text().split())) + "\n")
    print(f"\n{data.read_text() if data.exists() else 'no data file'}")
    expect_failure(runs, message)


# Datasheets

@pytest.mark.parametrize("text, message", [
    pytest.param(None, "cannot read", id="missing"),
    pytest.param("name: bias\nparameters: [\n", "not valid YAML", id="yaml"),
    pytest.param("- bias\n", "not a CACE datasheet with a name", id="list"),
    pytest.param("name: bias\ndefault_conditions: {corner: {typical: tt}}\n", "no parameters",
                 id="no-parameters"),
    pytest.param("name: bias\ndefault_conditions: {corner: {typical: tt}}\nparameters:\n"
                 "  area: {spec: {area: {}}, tool: magic_area}\n", "is not an ngspice parameter",
                 id="tool"),
    pytest.param("name: bias\ndefault_conditions: {corner: {typical: tt}}\nparameters:\n"
                 "  gmr: {spec: {gmr: {}}, tool: {ngspice: {template: gmr.sch, variables: [other]}}}\n",
                 "spec gmr is not one of its variables", id="variable"),
])
def test_garbled_datasheet(tmp_path, text, message):
    path = tmp_path / "sheet.yaml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=re.escape(message)) as error:
        read_datasheet(path)
    print(f"\n{error.value}")


def test_datasheet_without_gmr(tmp_path, runs):
    sheet = yaml.safe_load(SMALL.read_text())
    del sheet["parameters"]["gmr"]
    path = tmp_path / "no_gmr.yaml"
    path.write_text(yaml.safe_dump(sheet, allow_unicode=True))
    write_run(runs, good_values())
    with pytest.raises(CheckError, match="no parameter gmr, which has a relative limit") as error:
        check(str(path), str(runs), str(runs.parent / "start"))
    print(f"\n{error.value}")


def test_temperatures():
    listed = temperatures(read_datasheet(SMALL))
    print(f"\nsmall: {listed}")
    assert listed == ["-40", "27", "125"], listed
    listed = temperatures(read_datasheet(ROOT / "cace" / "bias.yaml"))
    print(f"bias: {listed}")
    assert listed == ["-40", "27", "125"], listed


def test_bias_datasheet_sweeps():
    sheet = read_datasheet(ROOT / "cace" / "bias.yaml")
    counts = {}
    for name, parameter in sheet["parameters"].items():
        swept = swept_conditions(sheet, parameter)
        counts[name] = 1
        for values in swept.values():
            counts[name] *= len(values)
        assert swept["corner"] == ["tt", "ss", "ff", "sf", "fs"], (name, swept)
        assert swept["temperature"] == ["-40", "27", "125"], (name, swept)
    print(f"\n{counts}")
    assert counts == {"gmr": 15, "iref": 15, "tstart": 30, "isup": 15}, counts


# Command

def run_command(*arguments):
    result = subprocess.run([sys.executable, "-m", "benches.cace_check", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"\nexit {result.returncode}: {result.stdout}{result.stderr}")
    return result


def test_command(runs):
    write_run(runs, good_values())
    result = run_command("check", SMALL, runs, "--since", runs.parent / "start")
    assert result.returncode == 0 and result.stderr == "", result.stderr
    assert result.stdout.splitlines()[-1] == "cace_check: bias: pass", result.stdout


def test_command_fails_with_one_line(runs):
    values = good_values()
    values["gmr"][gmr_key("tt", "125")][1] = 1.10 * 1.06
    write_run(runs, values)
    result = run_command("check", SMALL, runs, "--since", runs.parent / "start")
    lines = result.stderr.splitlines()
    assert result.returncode == 1, f"exit {result.returncode}"
    assert len(lines) == 1 and lines[0].startswith("cace_check: gmr gmr_code8: 1.166 at corner=tt "
                                                   "temperature=125 is +6.00 %"), lines


def test_command_temperatures():
    result = run_command("temperatures", ROOT / "cace" / "bias.yaml")
    assert result.returncode == 0 and result.stdout.split() == ["-40", "27", "125"], result.stdout
    result = run_command("temperatures", CASES / "missing.yaml")
    assert result.returncode == 1 and "missing.yaml: cannot read" in result.stderr, result.stderr


# Misses listed in the pending file

def check_with_pending(runs, text):
    pending = runs.parent / "pending"
    pending.write_text(text)
    check(str(SMALL), str(runs), str(runs.parent / "start"), pending)


def test_listed_miss_is_printed(runs, capsys):
    write_run(runs, good_values(), statuses={"isup": {"maximum": "fail"}})
    check_with_pending(runs, "plan:other   a part\nmiss:cace:bias:isup   4.1 uA at 125 C, three attempts\n")
    output = capsys.readouterr().out
    assert "isup: minimum" in output and "Fail, listed miss: 4.1 uA at 125 C, three attempts" in output, output
    assert "2 results pass and 1 listed misses fail" in output, output


@pytest.mark.parametrize("text, statuses, result_types, message", [
    pytest.param("miss:cace:bias:isup  old\n", None, None, "isup isup passes, so its miss row must be dropped",
                 id="stale"),
    pytest.param("miss:cace:bias:isup  old\n", None, {"isup": ResultType.ERROR}, "reads Error, not a measured miss",
                 id="error"),
    pytest.param("miss:cace:bias:nokit  old\n", None, None, "the listed miss nokit is no result", id="unknown"),
    pytest.param("miss:cace:bias:isup\n", {"isup": {"maximum": "fail"}}, None, "needs a result and a reason",
                 id="no-reason"),
    pytest.param("miss:cace:other:isup  elsewhere\n", {"isup": {"maximum": "fail"}}, None, "isup isup reads Fail",
                 id="other-block"),
])
def test_listed_miss_refused(runs, text, statuses, result_types, message):
    write_run(runs, good_values(), statuses=statuses, result_types=result_types)
    with pytest.raises(CheckError, match=re.escape(message)):
        check_with_pending(runs, text)


def test_missing_pending_file(runs):
    write_run(runs, good_values())
    with pytest.raises(CheckError, match="cannot read"):
        check(str(SMALL), str(runs), str(runs.parent / "start"), runs.parent / "nothing")


def test_relative_limit_of_one_result(runs, monkeypatch, capsys):
    # code 0 drifts past 5 % while only code 8 carries the relative limit, and then the reverse
    values = good_values()
    values["gmr"][gmr_key("ss", "125")][0] *= 1.08
    write_run(runs, values)
    monkeypatch.setitem(cace_check.RELATIVE_LIMITS, ("bias", "gmr"), {"gmr_code8": 0.05})
    run_check(runs)
    assert "gmr gmr_code8: -3.00 % to +1.50 %" in capsys.readouterr().out
    monkeypatch.setitem(cace_check.RELATIVE_LIMITS, ("bias", "gmr"), {"gmr_code0": 0.05})
    expect_failure(runs, "gmr gmr_code0: 1.21565 at corner=ss temperature=125 is +8.54 %")
    monkeypatch.setitem(cace_check.RELATIVE_LIMITS, ("bias", "gmr"), {"nokit": 0.05})
    expect_failure(runs, "gmr: no result nokit, which has a relative limit")
