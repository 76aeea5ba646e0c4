# OTA datasheet against the sizing study and a second simulation

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
import yaml

from benches import ngspice, ota_curve
from sizing import design, mna

ROOT = Path(__file__).resolve().parents[2]
SHEET = ROOT / "cace" / "ota.yaml"
TEMPLATES = ROOT / "cace" / "templates"
SCHEMATICS = ROOT / "build" / "xschem"

# The chosen filter of doc/sizing.md
R_IN = 1.2e6
R2 = 40e6


def study():
    return mna.design(design.F0, design.Q_TARGET, design.OMEGA_Z, R_IN, design.GM_RP, R2)


def sheet():
    return yaml.safe_load(SHEET.read_text())


def typical(name):
    return float(sheet()["default_conditions"][name]["typical"])


def limits(parameter, result):
    spec = sheet()["parameters"][parameter]["spec"][result]
    return spec["minimum"]["value"], spec["maximum"]["value"]


def test_noise_transfer_is_the_study_s():
    """The bench's weight 4 (1 + (w tau1)^2) / (1 + (w tau2)^2) against the study's MNA weight."""
    values = study()
    r_p = values["R_IN"] * values["R_DAC"] / (values["R_IN"] + values["R_DAC"])
    assert typical("tau1") == pytest.approx((values["C1"] + values["C3"]) * r_p, rel=1e-5)
    assert typical("tau2") == pytest.approx(values["C3"] / values["Gm"], rel=1e-5)
    f = np.array([20.0, 1e3, 5e3, 2e4])
    kelvin = 300.15
    weight = mna.noise_psd(values, f, gamma=1.0, temperature=kelvin)["OTA"] \
        / (4 * design.BOLTZMANN * kelvin / values["Gm"])
    omega = 2 * math.pi * f
    bench = 4 * (1 + (omega * typical("tau1")) ** 2) / (1 + (omega * typical("tau2")) ** 2)
    print("study", weight, "bench", bench)
    assert bench == pytest.approx(weight, rel=1e-6)
    assert typical("full_scale") == pytest.approx(design.SIGNAL_POWER)


def test_limits_follow_the_study():
    values = study()
    gm_side = 2 * values["Gm"] * 1e6
    low, high = limits("typical", "gm_nominal")
    assert low == pytest.approx(0.97 * gm_side, abs=1e-3) and low >= 0.97 * gm_side
    assert high == pytest.approx(1.03 * gm_side, abs=1e-3) and high <= 1.03 * gm_side
    drawn = design.r2_drawn(R2)
    assert typical("r2") == pytest.approx(drawn, rel=1e-3)
    assert limits("dc", "rout")[0] == pytest.approx(20 * drawn / 2 / 1e6, rel=1e-3)
    assert typical("c2") == pytest.approx(values["C2"], rel=1e-2)
    assert typical("c3") == pytest.approx(2 * values["C3"], rel=1e-2)


def render(template, root, values):
    """Plain deck from the code block of a CACE template."""
    text = (TEMPLATES / template).read_text()
    code = text[text.index('value=".lib') + len('value="'):text.rindex('"}')]
    code = code.replace("\\{", "{").replace("\\}", "}")
    return "* rendered " + template + "\n" + re.sub(r"CACE\{(\w+)\}", lambda match: str(values[match.group(1)]), code) \
        + "\n.end\n"


@pytest.fixture(scope="module")
def walk(tmp_path_factory):
    """The datasheet's DC bench at tt and 27 C on the schematic netlists: the folder and its figures."""
    folder = tmp_path_factory.mktemp("ota_dc")
    root = folder / "root"
    for name in ("ota", "bias"):
        dut = root / "build" / "cace" / name / "dut"
        dut.mkdir(parents=True)
        shutil.copy(SCHEMATICS / f"{name}.spice", dut / f"{name}_27.spice")
    values = {name: spec["typical"] for name, spec in sheet()["default_conditions"].items()}
    values.update(PDK_ROOT=ngspice_pdk_root(), PDK="sky130A", root=root, simpath=folder / "run",
                  filename="ota_dc", N=0)
    ngspice.run(folder / "run", render("ota_dc.sch", root, values))
    fields = [float(field) for field in (folder / "run" / "ota_dc_0.data").read_text().split()]
    assert len(fields) == len(sheet()["parameters"]["dc"]["tool"]["ngspice"]["variables"])
    return folder, values, fields


def test_hd3_and_gm_against_the_curve(tmp_path, walk):
    """The datasheet's walk at tt and 27 C against the DC curve of benches.ota_curve.

    The walk takes Gm from +-1 mV and HD3 from 64 points of one sine period; the curve is a
    plain sweep of +-50 mV in 0.5 mV steps, fitted by a polynomial of degree 7 over
    +-20 mV and sampled on the same sine here.
    """
    _, values, fields = walk
    gm8, hd3 = fields[1], fields[10]

    curve = ota_curve.run("tt", tmp_path / "curve.txt", netlists=SCHEMATICS,
                          limits=ROOT / "signoff" / "bamres.limits.toml", folder=tmp_path / "curve")
    voltage = np.array([point[0] for point in curve])
    current = np.array([point[1] for point in curve])
    slope = np.polyfit(voltage[(voltage > -2.1e-3) & (voltage < 2.1e-3)],
                       current[(voltage > -2.1e-3) & (voltage < 2.1e-3)], 1)[0]
    near = np.abs(voltage) < 2.01 * values["amplitude"]
    fit = np.polyfit(voltage[near], current[near], 7)
    theta = np.arange(256) / 256
    sine = np.polyval(fit, values["amplitude"] * np.sin(2 * np.pi * theta))
    spectrum = np.abs(np.fft.rfft(sine))
    curve_hd3 = 20 * math.log10(spectrum[3] / spectrum[1])
    print(f"Gm {gm8:.4f} uS from the walk, {2 * slope * 1e6:.4f} uS from the curve; "
          f"HD3 {hd3:.1f} dBc from the walk, {curve_hd3:.1f} dBc from the curve")
    assert gm8 == pytest.approx(2 * slope * 1e6, rel=0.01)
    assert hd3 == pytest.approx(curve_hd3, abs=6.0)


def test_output_resistance_over_the_swing_against_a_dc_sweep(walk):
    """The transient of the DC bench against a plain DC sweep of the outputs apart, tt and 27 C.

    The bench holds the outputs 190, 210, 390 and 410 mV apart each way in a transient and
    keeps the least output resistance and the output common mode farthest from the input's;
    the second simulation sweeps the source between the outputs from 0 to +-410 mV in 10 mV
    steps from the operating point at rest (points 39 to 41 of 42), without the compatibility mode
    that CACE sets.
    """
    folder, values, fields = walk
    names = sheet()["parameters"]["dc"]["tool"]["ngspice"]["variables"]
    rout, rest, middle = (fields[names.index(name)] for name in ("rout", "rout_rest", "vocm_swing"))
    deck = (folder / "run" / "deck.sp").read_text()
    head = deck[:deck.index(".control")]
    control = """.control
set num_threads=1
option rshunt=1e13
alter vstep dc=9.5
foreach step 0.01 -0.01
  let end = 41 * $step
  dc vapart 0 $&end $step
  let rout = 0.5 * 20m / abs(i(vapart)[41] - i(vapart)[39]) / 1e6
  let middle = (v(outp)[40] + v(outn)[40]) / 2
  echo sweep $&end rout $&rout middle $&middle
end
.endc
.end
"""
    output = ngspice.run(folder / "sweep", head + control)
    found = re.findall(r"^sweep (\S+) rout (\S+) middle (\S+)", output, re.M)
    assert len(found) == 2, output[-2000:]
    swept = [(float(r), float(m)) for _, r, m in found]
    least = min(r for r, _ in swept)
    farthest = max((m for _, m in swept), key=lambda m: abs(m - values["vcm"]))
    print(f"output resistance {rout:.1f} MOhm from the bench, {least:.1f} MOhm from the sweep, "
          f"{rest:.1f} MOhm at rest; output common mode {middle:.4f} V and {farthest:.4f} V")
    assert rout < rest
    assert rout == pytest.approx(least, rel=0.1)
    assert middle == pytest.approx(farthest, abs=5e-3)


def ngspice_pdk_root():
    from sizing.kit import read_kit
    return read_kit().combined_library.parents[3]
