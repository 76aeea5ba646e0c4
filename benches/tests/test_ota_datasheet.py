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
SHEET = ROOT / "cace" / "draft" / "ota.yaml"
TEMPLATES = ROOT / "cace" / "draft" / "templates"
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


def test_hd3_and_gm_against_the_curve(tmp_path):
    """The datasheet's walk at tt and 27 C against the DC curve of benches.ota_curve.

    The walk takes Gm from +-1 mV and HD3 from 64 points of one sine period; the curve is a
    plain sweep of +-50 mV in 0.5 mV steps, fitted by a polynomial of degree 7 over
    +-20 mV and sampled on the same sine here.
    """
    root = tmp_path / "root"
    for name in ("ota", "bias"):
        folder = root / "build" / "cace" / name / "dut"
        folder.mkdir(parents=True)
        shutil.copy(SCHEMATICS / f"{name}.spice", folder / f"{name}_27.spice")
    values = {name: spec["typical"] for name, spec in sheet()["default_conditions"].items()}
    values.update(PDK_ROOT=ngspice_pdk_root(), PDK="sky130A", root=root, simpath=tmp_path / "run",
                  filename="ota_dc", N=0)
    ngspice.run(tmp_path / "run", render("ota_dc.sch", root, values))
    fields = [float(field) for field in (tmp_path / "run" / "ota_dc_0.data").read_text().split()]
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


def ngspice_pdk_root():
    from sizing.kit import read_kit
    return read_kit().combined_library.parents[3]
