# Kit reader tests

import re
from pathlib import Path

import pytest

from benches import ngspice
from sizing.kit import CORNERS, KitError, evaluate, read_kit
from sizing.tests.scratch_kit import kit_copy

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "sizing-runs"
TEMPERATURES = (-40.0, 27.0, 125.0)

def run_ngspice(name, deck):
    """Run a deck in its own folder under build/sizing-runs and return its output."""
    return ngspice.run(RUNS / name, deck)


def strip_readings(name, library, device="sky130_fd_pr__res_xhigh_po w=0.35 l=200"):
    """Resistance of one strip, 0.35 x 200 um res_xhigh_po unless told, at each test temperature."""
    deck = f"""* resistor strip over temperature
.lib {library} tt
vin a 0 1.0
xr a 0 0 {device}
.control
set num_threads=1
set numdgt=9
foreach t {' '.join(f'{t:g}' for t in TEMPERATURES)}
option temp=$t
op
let r = -v(a)/i(vin)
echo "strip $t"
print r
end
.endc
.end
"""
    output = run_ngspice(name, deck)
    found = re.findall(r"^strip (\S+)\s*\nr = (\S+)", output, re.M)
    readings = {float(temperature): float(value) for temperature, value in found}
    assert sorted(readings) == sorted(TEMPERATURES), f"{name}: readings missing:\n{output}"
    return readings


def damage(path, pattern, replacement):
    text = path.read_text()
    damaged, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"{path}: nothing matched {pattern}"
    path.write_text(damaged)


# Combined card of res_xhigh_po

def test_xhigh_body_card(kit):
    print(f"\nresbody tc1 = {kit.body_tc1_constant:g} + {kit.body_tc1_slope:g}*rs, "
          f"tc2 = {kit.body_tc2:g}, tnom = {kit.body_tnom:g}")
    print(f"reshead tc1 = {kit.head_tc1:g}, tc2 = {kit.head_tc2:g}, tnom = {kit.head_tnom:g}")
    print(f"rs = {kit.xhigh_rs}, corner_factor = {kit.corner_factor}")
    assert kit.xhigh_rs == {"nom": 2000.0, "high": 2300.0, "low": 1700.0}, kit.xhigh_rs
    assert kit.body_tc1(2000.0) == pytest.approx(-2.47e-3, rel=1e-9), kit.body_tc1(2000.0)


def test_xhigh_ratio_typical(kit):
    cold, hot = kit.xhigh_ratio(-40.0), kit.xhigh_ratio(125.0)
    print(f"\nrs {kit.xhigh_rs['nom']:g}: R(-40)/R(27) = {cold:.6f}, R(125)/R(27) = {hot:.6f}")
    assert kit.xhigh_ratio(27.0) == 1.0
    assert abs(cold - 1.178) < 0.001, f"R(-40)/R(27) = {cold:.6f}, expected 1.178"
    assert abs(hot - 0.784) < 0.001, f"R(125)/R(27) = {hot:.6f}, expected 0.784"


@pytest.mark.parametrize("corner", ["high", "low"])
def test_xhigh_ratio_corners(kit, corner):
    rs, typical = kit.xhigh_rs[corner], kit.xhigh_rs["nom"]
    cold, hot = kit.xhigh_ratio(-40.0, corner), kit.xhigh_ratio(125.0, corner)
    typical_cold, typical_hot = kit.xhigh_ratio(-40.0), kit.xhigh_ratio(125.0)
    print(f"\nrs {rs:g}: tc1 = {kit.body_tc1(rs):.4e}, "
          f"R(-40)/R(27) = {cold:.6f}, R(125)/R(27) = {hot:.6f}")
    message = (f"rs {rs:g}: {cold:.6f} / {hot:.6f} against rs {typical:g}: "
               f"{typical_cold:.6f} / {typical_hot:.6f}")

    # Expect a steeper slope both ways from a more negative tc1
    if kit.body_tc1(rs) < kit.body_tc1(typical):
        assert cold > typical_cold and hot < typical_hot, message
    else:
        assert kit.body_tc1(rs) > kit.body_tc1(typical), message
        assert cold < typical_cold and hot > typical_hot, message


def test_unknown_corner_refused(kit):
    with pytest.raises(ValueError, match="unknown corner"):
        kit.xhigh_ratio(27.0, "typical")


# ngspice library

def test_ngspice_library_ratio(kit):
    cold, hot = kit.ngspice_xhigh_ratio(-40.0), kit.ngspice_xhigh_ratio(125.0)
    print(f"\n{kit.ngspice_card}: tc1 = {kit.ngspice_body_tc1:g}, "
          f"tc2 = {kit.ngspice_body_tc2:g}, tnom = {kit.ngspice_tnom:g}")
    print(f"R(-40)/R(27) = {cold:.6f}, R(125)/R(27) = {hot:.6f}")
    assert kit.ngspice_card.name == "sky130_fd_pr__res_xhigh_po.model.spice", kit.ngspice_card
    assert abs(cold - 1.111) < 0.001, f"R(-40)/R(27) = {cold:.6f}, expected 1.111"
    assert abs(hot - 0.882) < 0.001, f"R(125)/R(27) = {hot:.6f}, expected 0.882"


# res_iso_pw card

def test_iso_pw_ratio(kit):
    cold, hot = kit.iso_pw_ratio(-40.0), kit.iso_pw_ratio(125.0)
    print(f"\nres_iso_pw card {kit.iso_pw}, rs = {kit.pw_rs}")
    print(f"R(-40)/R(27) = {cold:.6f}, R(125)/R(27) = {hot:.6f}")
    assert kit.pw_rs == {"nom": 3816.0, "high": 4850.0, "low": 2800.0}, kit.pw_rs
    assert kit.iso_pw_ratio(27.0) == 1.0
    assert abs(cold - 0.7967) < 0.001, f"R(-40)/R(27) = {cold:.6f}"
    assert abs(hot - 1.4157) < 0.001, f"R(125)/R(27) = {hot:.6f}"


# MIM capacitance

def test_mim_unit(kit):
    values = {corner: kit.mim_capacitance(20.46, 20.46, corner) for corner in CORNERS}
    expected = 2.0e-15 * 20.61 ** 2
    print(f"\nca = {kit.mim_ca}, dw = {kit.mim_dw}")
    print("20.46 um unit: " + ", ".join(f"{corner} {value:.6e} F" for corner, value in values.items()))
    assert values["nom"] == pytest.approx(expected, rel=1e-6), f"{values['nom']:.6e} F"
    assert values["low"] < values["nom"] < values["high"], values


def test_mim_simulation(kit):
    sections = {"nom": "tt", "high": "hh", "low": "ll"}
    for corner, section in sections.items():
        assert section in kit.sections[f"parameters_cap_{corner}.spice"], kit.sections
        deck = f"""* cap_mim_m3_1 unit at {section}
.lib {kit.combined_library} {section}
vin a 0 dc 0 ac 1
xc a 0 sky130_fd_pr__cap_mim_m3_1 w=20.46 l=20.46
.control
set num_threads=1
set numdgt=9
ac lin 1 1meg 1meg
let c = imag(-i(vin))/(2*pi*real(frequency))
print c
.endc
.end
"""
        output = run_ngspice(f"kit-mim-{section}", deck)
        found = re.findall(r"^c = (\S+)", output, re.M)
        assert len(found) == 1, f"{section}: no capacitance in output:\n{output}"
        simulated, card = float(found[0]), kit.mim_capacitance(20.46, 20.46, corner)
        print(f"\n{section}: ngspice {simulated:.6e} F, card {card:.6e} F")
        assert simulated == pytest.approx(card, rel=1e-5), f"{section}: {simulated:.6e} against {card:.6e}"


# Strip simulations

def test_combined_strip_is_flat(kit):
    readings = strip_readings("kit-strip-combined", kit.combined_library)
    drift = {t: readings[t] / readings[27.0] - 1.0 for t in TEMPERATURES}
    print("\ncombined tt: " + ", ".join(f"{t:g} C {readings[t]:.6e} ohm" for t in TEMPERATURES))
    assert max(abs(value) for value in drift.values()) < 1e-3, f"drift {drift}"


def test_ngspice_strip_follows_card(kit):
    readings = strip_readings("kit-strip-ngspice", kit.ngspice_library)
    print("\nngspice tt: " + ", ".join(f"{t:g} C {readings[t]:.6e} ohm" for t in TEMPERATURES))
    for temperature in (-40.0, 125.0):
        simulated = readings[temperature] / readings[27.0]
        card = kit.ngspice_xhigh_ratio(temperature)
        print(f"{temperature:g} C: simulated ratio {simulated:.6f}, card {card:.6f}")
        assert abs(simulated / card - 1.0) < 0.01, f"{temperature:g} C: {simulated:.6f} against {card:.6f}"


# Evaluator

@pytest.mark.parametrize("text, constant, slope", [
    ("2000.0+corner_factor*300.0", 2300.0, 0.0),
    ("-1.47e-3-5e-7*rs", -1.47e-3, -5e-7),
    ("(rs-2)/4", -0.5, 0.25),
])
def test_evaluate(text, constant, slope):
    value = evaluate(text, {"corner_factor": 1.0}, "rs")
    print(f"\n{text} -> {value}")
    assert value == pytest.approx((constant, slope)), f"{text}: {value}"


@pytest.mark.parametrize("text", [
    "2000.0+corner_factor**300.0", "rs*rs", "1/rs", "1/0", "__import__('os')",
    "exp(1)", "2000.0+", "(1", "other*2",
])
def test_evaluate_refuses(text):
    with pytest.raises(KitError) as error:
        evaluate(text, {"corner_factor": 1.0}, "rs", source="case")
    print(f"\n{text}: {error.value}")


# Failures

def test_wrong_kit():
    with pytest.raises(KitError, match="nokit") as error:
        read_kit(kit="nokit")
    print(f"\n{error.value}")


def test_empty_root(tmp_path):
    with pytest.raises(KitError, match="sky130.lib.spice: file not found") as error:
        read_kit(pdk_root=tmp_path)
    print(f"\n{error.value}")
    assert str(tmp_path) in str(error.value), str(error.value)


def test_copy_reads_like_kit(tmp_path, kit):
    copy = read_kit(pdk_root=kit_copy(tmp_path, kit).parent)
    print(f"\ncopy rs {copy.xhigh_rs}, tc1 slope {copy.body_tc1_slope:g}")
    assert copy.xhigh_rs == kit.xhigh_rs, copy.xhigh_rs
    assert copy.mim_ca == kit.mim_ca, copy.mim_ca
    assert copy.ngspice_body_tc1 == kit.ngspice_body_tc1, copy.ngspice_body_tc1


@pytest.mark.parametrize("file, pattern, replacement", [
    pytest.param("parameters_res_high.spice", r"(xhigh_po_rs = \{[^}]*corner_factor)\*", r"\1**",
                 id="garbled-rs"),
    pytest.param("parameters_res_low.spice", r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs .*\n", "",
                 id="missing-rs"),
    pytest.param("parameters_res_nom.spice", r"(\.param sw_pw_rs = \{[^}]*)\}", r"\1",
                 id="unclosed-pw-rs"),
    pytest.param("parameters_cap_low.spice", r"(sw_cap_mim_ca = \{[^}]*\}) \+ process_mc",
                 r"\1 + 3*process_mc", id="stray-term"),
    pytest.param("models_resistors.spice", r"tc2 = 2.7e-6 tnom = 25", "tnom = 25", id="missing-tc2"),
    pytest.param("models_resistors.spice", r"^\+ ut = .*\n", "", id="missing-ut"),
    pytest.param("models_resistors.spice", r"\+ut\*\(temper-tref\)", "", id="missing-ut-term"),
    pytest.param("models_capacitors.spice", r"(carea = \{sw_cap_mim_ca\*wc\*lc)", r"\1*2",
                 id="changed-carea"),
    pytest.param("models_capacitors.spice", r"lc = \{l\+", r"lc = {2*l+", id="changed-lc"),
    pytest.param("parameters_res_high.spice", r"^\.param sw_sky130_fd_pr__res_high_po_rs .*\n", "",
                 id="missing-high-rs"),
    pytest.param("models_resistors.spice", r"tc1sky130_fd_pr__res_generic_pobody= 0.514e-3",
                 "tc1sky130_fd_pr__res_generic_pobody= 0.514e-3*", id="garbled-high-tc1"),
])
def test_damaged_file(tmp_path, kit, file, pattern, replacement):
    target = kit_copy(tmp_path, kit)
    damage(target / "libs.tech" / "combined" / "continuous" / file, pattern, replacement)
    with pytest.raises(KitError, match=re.escape(file)) as error:
        read_kit(pdk_root=target.parent)
    print(f"\n{error.value}")
    assert "\n" not in str(error.value), str(error.value)


@pytest.mark.parametrize("factor, agrees", [("1.0", True), ("0.999", False), ("2", False)])
def test_sections_disagree(tmp_path, kit, factor, agrees):
    target = kit_copy(tmp_path, kit)
    library = target / "libs.tech" / "combined" / "sky130.lib.spice"
    damage(library, r"(^\.lib hl\n(?:.*\n)*?)\.param corner_factor=1$", rf"\1.param corner_factor={factor}")
    if agrees:
        copy = read_kit(pdk_root=target.parent)
        print(f"\ncorner_factor={factor} in hl: rs {copy.xhigh_rs}")
        assert copy.xhigh_rs == kit.xhigh_rs, copy.xhigh_rs
        return
    with pytest.raises(KitError, match="disagree on corner_factor") as error:
        read_kit(pdk_root=target.parent)
    print(f"\ncorner_factor={factor} in hl: {error.value}")


# Small ngspice trees around copies of the kit's res_xhigh_po and res_high_po cards

CARD = "card.spice"
HIGH_CARD = "high card"
NGSPICE_TREES = {
    "no-section": ({"sky130.lib.spice": ".lib ss\n.include card.spice\n.endl ss\n"},
                   "no section tt"),
    "missing-include": ({"sky130.lib.spice": ".lib tt\n.include missing.spice\n.endl tt\n"},
                        "missing.spice: file not found"),
    "no-definition": ({"sky130.lib.spice": ".lib tt\n.include empty.spice\n.endl tt\n",
                       "empty.spice": "* nothing\n"}, "defines no sky130_fd_pr__res_xhigh_po"),
    "two-definitions": ({"sky130.lib.spice": ".lib tt\n.include card.spice\n.include nested/again.spice\n.endl tt\n",
                         "nested/again.spice": ".include ../copy.spice\n", "copy.spice": CARD},
                        "in 2 files"),
    "no-tc1": ({"sky130.lib.spice": ".lib tt\n.include card.spice\n.endl tt\n"}, "has no tc1"),
    "two-tnom": ({"sky130.lib.spice": ".lib tt\n.option tnom=25\n.include card.spice\n.include options.spice\n.endl tt\n",
                  "options.spice": ".options reltol=1e-4 tnom=30\n"}, "second .options tnom"),
    "no-high-po": ({"sky130.lib.spice": ".lib tt\n.include card.spice\n.include options.spice\n.endl tt\n",
                    "options.spice": ".options tnom=25\n"}, "defines no sky130_fd_pr__res_high_po"),
    "no-high-po-param": ({"sky130.lib.spice": ".lib tt\n.include card.spice\n.include high.spice\n"
                                              ".include options.spice\n.endl tt\n",
                          "high.spice": HIGH_CARD, "options.spice": ".options tnom=25\n"},
                         "defines .param tc1rpolybody 0 times"),
    "tnom": ({"sky130.lib.spice": ".lib tt\n.include card.spice\n.include high.spice\n"
                                  ".include options.spice\n.endl tt\n",
              "high.spice": HIGH_CARD,
              "options.spice": ".options tnom=25\n.param tc1rpolybody=0.514e-3 tc2rpolybody=1.22e-6\n"},
             None),
}


@pytest.mark.parametrize("case", NGSPICE_TREES)
def test_ngspice_tree(tmp_path, kit, case):
    files, failure = NGSPICE_TREES[case]
    target = kit_copy(tmp_path, kit, link_ngspice=False)
    folder = target / "libs.tech" / "ngspice"
    card = kit.ngspice_card.read_text()
    high_card = (kit.pdk_root / kit.name / "libs.ref" / "sky130_fd_pr" / "spice"
                 / "sky130_fd_pr__res_high_po.model.spice").read_text()
    if case == "no-tc1":
        card, count = re.subn(r"^(rbody t1 t2 r = .*\n\+.*\n)\+ tc1 = .*\n", r"\1", card, flags=re.M)
        assert count == 1, "body tc1 line not found in the card"
    for name, text in {CARD: CARD, **files}.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text({CARD: card, HIGH_CARD: high_card}.get(text, text))

    if failure is None:
        copy = read_kit(pdk_root=target.parent)
        print(f"\n{case}: tnom {copy.ngspice_tnom:g}, R(-40)/R(27) = {copy.ngspice_xhigh_ratio(-40.0):.6f}")
        assert copy.ngspice_tnom == 25.0, copy.ngspice_tnom
        assert copy.ngspice_body_tc1 == kit.ngspice_body_tc1, copy.ngspice_body_tc1
        assert copy.ngspice_high_body == {"tc1": 0.514e-3, "tc2": 1.22e-6, "tnom": 30.0}, copy.ngspice_high_body
        return
    with pytest.raises(KitError, match=re.escape(failure)) as error:
        read_kit(pdk_root=target.parent)
    print(f"\n{case}: {error.value}")


# res_high_po, the material of R_P and R_bias

def test_high_po_card(kit):
    print(f"\nres_high_po rs = {kit.high_rs}, body {kit.high_body}, ngspice {kit.ngspice_high_body}")
    assert kit.high_rs == {"nom": 325.0, "high": 370.0, "low": 277.0}, kit.high_rs
    assert kit.high_body == {"tc1": 0.514e-3, "tc2": 1.22e-6, "tnom": 30.0}, kit.high_body


def test_high_po_strip_follows_its_card(kit):
    """The combined library applies res_high_po's body terms; a long strip follows the card."""
    readings = strip_readings("kit-high-po", kit.combined_library,
                              device="sky130_fd_pr__res_high_po_0p35 l=2000")
    for temperature in (-40.0, 125.0):
        simulated = readings[temperature] / readings[27.0]
        card = kit.high_ratio(temperature)
        print(f"{temperature:g} C: ngspice {simulated:.5f}, card {card:.5f}")
        # The head has no temperature terms in this library, about 0.7 % of a 2 mm strip
        assert simulated == pytest.approx(card, rel=2e-3), (temperature, simulated, card)
