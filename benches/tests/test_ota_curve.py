# OTA large-signal curve

import math
import shutil
from pathlib import Path

import pytest

from benches import ota_curve
from benches.ota_curve import CurveError

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "build" / "xschem"
UT = 0.025852


def line(count, slope=1e-6):
    step = 2 * ota_curve.SPAN / (count - 1)
    return [(-ota_curve.SPAN + k * step, slope * (-ota_curve.SPAN + k * step)) for k in range(count)]


def test_monotonic_curve_passes():
    curve = line(201)
    assert ota_curve.check_monotonic(curve) is curve


@pytest.mark.parametrize("where", [10, 150])
def test_flat_or_falling_step_fails(where):
    curve = line(201)
    flat = list(curve)
    flat[where + 1] = (flat[where + 1][0], flat[where][1])
    with pytest.raises(CurveError, match="not monotonic"):
        ota_curve.check_monotonic(flat)
    falling = list(curve)
    falling[where], falling[where + 1] = (falling[where][0], curve[where + 1][1]), (falling[where + 1][0], curve[where][1])
    with pytest.raises(CurveError, match="not monotonic"):
        ota_curve.check_monotonic(falling)


def test_join_needs_every_point():
    up = [(k * ota_curve.STEP, k * 1e-9) for k in range(101)]
    down = [(-k * ota_curve.STEP, -k * 1e-9) for k in range(101)]
    curve = ota_curve.join(up, down)
    assert len(curve) == 201 and curve[0][0] == pytest.approx(-ota_curve.SPAN)
    with pytest.raises(CurveError, match="200 points, not 201"):
        ota_curve.join(up[:-1], down)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text("0.0 1e-9\n0.0005 not-a-number\n")
    with pytest.raises(CurveError, match="up.txt:2"):
        ota_curve.read_points(path)
    path.write_text("")
    with pytest.raises(CurveError, match="empty"):
        ota_curve.read_points(path)
    with pytest.raises(CurveError, match="no sweep"):
        ota_curve.read_points(tmp_path / "missing.txt")


def test_unknown_corner_fails():
    with pytest.raises(CurveError, match="unknown corner 'nokit'"):
        ota_curve.corner_settings("nokit", ROOT / "signoff" / "bamres.limits.toml")
    assert ota_curve.corner_settings("ss_hot", ROOT / "signoff" / "bamres.limits.toml") == ("ss", 125.0, "high")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CurveError, match="cannot read"):
        ota_curve.run("tt", tmp_path / "curve.txt", netlists=tmp_path, limits=ROOT / "signoff" / "bamres.limits.toml",
                      folder=tmp_path / "run")


def test_failed_simulation_is_one_line(tmp_path):
    for name in ("ota", "bias"):
        shutil.copy(SCHEMATICS / f"{name}.spice", tmp_path / f"{name}.spice")
    text = (tmp_path / "ota.spice").read_text()
    (tmp_path / "ota.spice").write_text(text.replace(".subckt ota ", ".subckt ota_gone ", 1))
    with pytest.raises(CurveError, match="the simulation failed at tt"):
        ota_curve.run("tt", tmp_path / "curve.txt", netlists=tmp_path,
                      limits=ROOT / "signoff" / "bamres.limits.toml", folder=tmp_path / "run")


def test_schematic_curve_against_hand_calculation(tmp_path):
    """Gm from the curve's slope against I0 / (n U_T) of the input pair in weak inversion.

    The replica carries the current of one bias pfet unit, 118 nA at tt and 27 C in the bias datasheet's
    run, and the pair 40/21.8 of it on each side. n = 1.5 for the pair with its source
    about 0.35 V above the substrate. A swapped input or output gives a negative slope.
    """
    curve = ota_curve.run("tt", tmp_path / "curve.txt", netlists=SCHEMATICS,
                          limits=ROOT / "signoff" / "bamres.limits.toml", folder=tmp_path / "run")
    middle = len(curve) // 2
    (v0, i0), (v1, i1) = curve[middle - 1], curve[middle + 1]
    gm = 2 * (i1 - i0) / (v1 - v0)
    hand = 118e-9 * 40 / 21.8 / (1.5 * UT)
    print(f"Gm per side {gm * 1e6:.3f} uS from the curve, {hand * 1e6:.3f} uS by hand")
    assert gm > 0
    assert math.isclose(gm, hand, rel_tol=0.3)
    assert (tmp_path / "curve.txt").read_text().startswith("# OTA differential input")
