# Bias reference tests

import math
import os
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

from cace.parameter.parameter import Parameter

from benches import ngspice
from benches.cace_check import condition_values, read_datasheet
from sizing.kit import read_kit

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "xschem" / "bias.spice"
DATASHEET = ROOT / "cace" / "bias.yaml"
TEMPLATES = ROOT / "cace" / "templates"
FAULT = ROOT / "tests" / "faults" / "bias_no_startup.patch"
RUNS = ROOT / "build" / "test-bias"
MODEL = "sky130_fd_pr__nfet_01v8"

# gm R_bias = ln(K)/n in weak inversion, with the bulk of n2 at ground and M = 1, from
# "A power-efficient Delta-Sigma ADC with a passive input stage for audio applications",
# Section 4.3.1, Equation 4.4. The slope factor n is taken as 1.4.
SLOPE = 1.4


def read_netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing, run make schematics"
    return NETLIST.read_text()


def subckts(text):
    """Ports and instance lines of every subcircuit, continuation lines joined."""
    blocks = {}
    block = None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            block = blocks[words[1]] = {"ports": words[2:], "instances": []}
        elif words[0].lower().startswith(".ends"):
            block = None
        elif block is not None:
            block["instances"].append(words)
    return blocks


def core_devices(text):
    """Instance of bias_nmos in bias, with n1 and the n2 units found by their nets."""
    blocks = subckts(text)
    assert "bias" in blocks and "bias_nmos" in blocks, f"{NETLIST}: no bias or bias_nmos subcircuit"
    cells = [words for words in blocks["bias"]["instances"] if words[-1] == "bias_nmos"]
    assert len(cells) == 1, f"{NETLIST}: {len(cells)} instances of bias_nmos in bias"
    cell = cells[0]
    nets = dict(zip(blocks["bias_nmos"]["ports"], cell[1:-1]))
    n1, n2 = [], []
    for words in blocks["bias_nmos"]["instances"]:
        if len(words) < 6 or words[5] != MODEL:
            continue
        drain, gate, source = (nets.get(net, net) for net in words[1:4])
        if (drain, gate, source) == ("vbn", "vbn", "vss"):
            n1.append(words[0].lower())
        elif (drain, gate, source) == ("vbp", "vbn", "nr"):
            n2.append(words[0].lower())
    assert len(n1) == 1 and n2, f"{NETLIST}: n1 {n1}, n2 {n2}"
    return cell[0].lower(), n1[0], n2


def device(cell, name, value):
    return f"@m.x1.{cell}.{name}.m{MODEL}[{value}]"


def run_ngspice(folder, deck_name):
    return ngspice.run(folder, name=deck_name)


# Device names

def test_template_device_paths():
    cell, n1, n2 = core_devices(read_netlist())
    print(f"\nn1 {cell}.{n1}, n2 {', '.join(f'{cell}.{name}' for name in n2)}")
    used = set(re.findall(r"template:\s*(\S+)", DATASHEET.read_text()))
    texts = {name: (TEMPLATES / name).read_text() for name in sorted(used)}
    assert set(texts) == {"gmr.sch", "isup.sch", "tstart.sch"}, sorted(texts)
    for name, text in texts.items():
        assert device(cell, n1, "id") in text, f"{name} does not read n1 as {device(cell, n1, 'id')}"
    for name in n2:
        assert device(cell, name, "id") in texts["gmr.sch"], f"gmr.sch does not read {name}"
    paths = set(re.findall(rf"@m\.x1\.\w+\.(\w+)\.m{MODEL}", "".join(texts.values())))
    assert paths == {n1, *n2}, f"templates read {sorted(paths)}, the netlist has {n1} and {n2}"


# Hand calculation

def test_gm_r_against_hand_calculation():
    cell, n1, n2 = core_devices(read_netlist())
    ratio = len(n2)
    assert ratio == 4, f"n2 has {ratio} units of n1, the hand calculation takes K = 4"
    folder = RUNS / "op"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    current = " + ".join(device(cell, name, "id") for name in n2)
    deck = f"""* bias operating point at code 8
.lib {read_kit().combined_library} tt
.include {NETLIST}
.temp 27
vdd vdd 0 1.8
vtrim0 gm_trim0 0 0
vtrim1 gm_trim1 0 0
vtrim2 gm_trim2 0 0
vtrim3 gm_trim3 0 1.8
x1 vdd 0 gm_trim0 gm_trim1 gm_trim2 gm_trim3 vbn vbp bias
.nodeset v(vbn)=0.5 v(vbp)=0.8
.control
set num_threads=1
op
let in2 = {current}
let gmr = {device(cell, n1, 'gm')} * v(x1.nr) / in2
let in1 = {device(cell, n1, 'id')}
print gmr in1 in2
.endc
.end
"""
    (folder / "op.sp").write_text(deck)
    output = run_ngspice(folder, "op.sp")
    readings = dict(re.findall(r"^(gmr|in1|in2) = (\S+)", output, re.M))
    assert set(readings) == {"gmr", "in1", "in2"}, output
    simulated = float(readings["gmr"])
    hand = math.log(ratio) / SLOPE
    print(f"\ntt 27 C code 8: gm R_bias {simulated:.4f} simulated, ln({ratio})/{SLOPE} = {hand:.4f} "
          f"by hand, ratio {simulated / hand:.3f}, I(n1) {float(readings['in1']) * 1e9:.1f} nA")
    assert 0.7 <= simulated / hand <= 1.4, f"gm R_bias {simulated:.4f} against {hand:.4f} by hand"


# Start-up without the start-up circuit

def netlist(schematic, output):
    """Netlist a schematic with the project's rc through the script that make uses."""
    result = subprocess.run(["bash", "xschem/netlist.sh", str(schematic), str(output)], cwd=ROOT,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{result.stdout}{result.stderr}"
    return output.read_text()


def start_up(name, patch=None):
    """Run the tstart bench of the datasheet at tt, 27 C and a 1 us ramp on a copy of bias.sch."""
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "xschem").mkdir(parents=True)
    schematic = folder / "xschem" / "bias.sch"
    shutil.copyfile(ROOT / "xschem" / "bias.sch", schematic)
    if patch is not None:
        result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)],
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, f"patch {patch.name}: {result.stdout}{result.stderr}"
    text = netlist(schematic, folder / "bias.spice")
    print(f"\n{name}: {len(subckts(text)['bias']['instances'])} instances in bias")

    # Place the DUT netlist where the template includes it, through the correction
    root = folder / "root"
    dut = root / "build" / "cace" / "bias" / "dut" / "bias_27.spice"
    dut.parent.mkdir(parents=True)
    result = subprocess.run([sys.executable, "-m", "benches.tempco", "--temp", "27", "--res", "nom",
                             str(folder / "bias.spice"), str(dut)], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    print(result.stdout.strip())

    # Take the conditions from the datasheet, as CACE does
    sheet = read_datasheet(DATASHEET)
    parameter = sheet["parameters"]["tstart"]
    conditions = {condition: condition_values(sheet, {}, condition)[0]
                  for condition in sheet["default_conditions"]}
    for condition, value in (("corner", "tt"), ("temperature", "27"), ("ramp", "1e-06")):
        assert value in condition_values(sheet, parameter, condition), (condition, value)
        conditions[condition] = value
    run = folder / "run"
    run.mkdir()
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    conditions.update(root=str(root), simpath=str(run), filename="tstart", N="0", PDK_ROOT=kit_root,
                      PDK="sky130A")

    # Substitute the template with CACE's own code and netlist it as CACE does
    template = TEMPLATES / parameter["tool"]["ngspice"]["template"]
    substituter = types.SimpleNamespace(datasheet={"cace_format": sheet["cace_format"]},
                                        vectrex=Parameter.vectrex)
    Parameter.substitute(substituter, str(template), str(run / "tstart.sch"), conditions, {},
                         reserved={}, escape=True)
    bench = (run / "tstart.sch").read_text()
    assert "CACE" not in bench, f"placeholders left in {run / 'tstart.sch'}"
    symbol = (ROOT / "xschem" / "bias.sym").read_text()
    (run / "bias.sym").write_text(symbol.replace("type=subcircuit", "type=primitive"))
    kit_rc = Path(kit_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    result = subprocess.run(
        ["xschem", "-n", "-s", "-r", "-x", "-q", "--tcl",
         f"append XSCHEM_LIBRARY_PATH :{run / 'bias.sym'} ; append XSCHEM_LIBRARY_PATH :{TEMPLATES}",
         "--rcfile", str(kit_rc), "-o", str(run), "-N", "tstart.spice", str(run / "tstart.sch")],
        cwd=run, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    deck = run / "tstart.spice"
    assert result.returncode == 0 and deck.is_file(), f"xschem: {result.stdout}{result.stderr}"
    assert re.search(r"^x1 .* bias$", deck.read_text(), re.M), deck.read_text()
    shutil.copyfile(Path(kit_root) / "sky130A" / "libs.tech" / "ngspice" / "spinit", run / ".spiceinit")

    # Read the bench's report
    output = run_ngspice(run, "tstart.spice")
    lines = [line for line in output.splitlines() if line.startswith("tstart:")]
    print("\n".join(f"{name}: {line}" for line in lines))
    data = run / "tstart_0.data"
    return lines, data.read_text().split() if data.exists() else None


def test_start_up_without_start_circuit():
    intact, intact_data = start_up("intact")
    assert any(re.fullmatch(r"tstart: \S+ s", line) for line in intact), intact
    assert intact_data is not None and len(intact_data) == 1, intact_data
    time = float(intact_data[0])
    assert 0.0 < time <= 201e-6, f"start-up at {time:g} s lies outside the transient"

    dead, dead_data = start_up("no-startup", FAULT)
    assert any(line.startswith("tstart: no start-up") for line in dead), dead
    assert dead_data is None, f"the bench wrote {dead_data} for a reference that did not start"
