# Transistor noise from the kit's models

import os
import re

import numpy as np

from benches import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class NoiseError(Exception):
    pass


def library(pdk_root=None, kit="sky130A"):
    if kit != "sky130A":
        raise NoiseError(f"kit {kit} is not supported")
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, kit, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such model library")
    return path


def run_deck(name, deck):
    folder = os.path.join(ROOT, "build", "sizing-runs", name)
    try:
        output = ngspice.run(folder, deck)
    except ngspice.NgspiceError as problem:
        raise NoiseError(f"ngspice {name}: {problem}") from problem
    return folder, output


def printed(output, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not match:
        raise NoiseError(f"ngspice printed no value of {name}")
    return float(match.group(1))


def device_noise(kind, w, l, current, vds=0.9, vsb=0.0, corner="tt", temp=27.0,
                 band=(20.0, 20e3), points=50, pdk_root=None, name=None):
    """Input-referred noise of one transistor in saturation at a drain current.

    kind is nfet_01v8 or pfet_01v8, w and l in um, current in A. The source
    of an nfet sits vsb above its bulk at ground, as in a pair above a tail
    resistor; a pfet's source and bulk sit at 1.8 V. The gate voltage comes
    from a diode-connected copy, the drain is held vds from the source, and
    .noise refers the drain current noise to the gate. Returns the gate
    voltage, gm, the frequencies, the input-referred density in V/sqrt(Hz)
    and its integral over the band in V rms.
    """
    return device_noises(kind, w, l, [current], vds, vsb, corner, temp, band, points, pdk_root,
                         name)[0]


def device_noises(kind, w, l, currents, vds=0.9, vsb=0.0, corner="tt", temp=27.0,
                  band=(20.0, 20e3), points=50, pdk_root=None, name=None):
    """device_noise at several currents, one copy of the device each, in one ngspice run."""
    if kind not in ("nfet_01v8", "pfet_01v8"):
        raise NoiseError(f"unknown device {kind}")
    currents = list(currents)
    if not currents or not (w > 0 and l > 0 and vds > 0 and vsb >= 0) or min(currents) <= 0:
        raise NoiseError("device size, currents and vds must be positive, and vsb not negative")
    if kind == "pfet_01v8" and vsb:
        raise NoiseError("a pfet's source sits at its bulk here")
    model = f"sky130_fd_pr__{kind}"
    name = name or f"noise-{kind}-{w:g}x{l:g}-{temp:g}"

    # Bias of copy k: a diode-connected device sets vgs for its current
    lines = [f"* {name}", f".lib {library(pdk_root)} {corner}", f".temp {temp}",
             f"Vsb sb 0 {vsb}", "Vdd top 0 1.8"]
    control = ["set num_threads=1", "op"]
    for k, current in enumerate(currents):
        if kind == "nfet_01v8":
            lines += [f"Xd{k} dd{k} dd{k} sb 0 {model} w={w} l={l}", f"Ib{k} 0 dd{k} dc {current}",
                      f"Xm{k} dm{k} g{k} sb 0 {model} w={w} l={l}", f"Vd{k} d{k} 0 {vsb + vds}"]
        else:
            lines += [f"Xd{k} dd{k} dd{k} top top {model} w={w} l={l}", f"Ib{k} dd{k} 0 dc {current}",
                      f"Xm{k} dm{k} g{k} top top {model} w={w} l={l}", f"Vd{k} d{k} 0 {1.8 - vds}"]
        lines += [f"Vg{k} g{k} 0 dc 0.5 ac 1", f"Vsense{k} d{k} dm{k} 0",
                  f"Hout{k} out{k} 0 Vsense{k} 1e6", f"Rl{k} out{k} 0 1e9"]
        control += [f"let vgs{k} = v(dd{k})", f"print vgs{k}", f"alter vg{k} dc = vgs{k}"]
    control.append("op")
    for k in range(len(currents)):
        control += [f"let id{k} = abs(i(vsense{k}))", f"print id{k}",
                    f"let gm{k} = @m.xm{k}.m{model}[gm]", f"print gm{k}"]

    # One .noise for each copy; the others' sources still stand but feed other outputs
    for k in range(len(currents)):
        control += [f"noise v(out{k}) vg{k} dec {points} {band[0]} {band[1]}",
                    f"let total{k} = inoise_total", f"print total{k}",
                    "setplot previous", f"wrdata density{k}.txt inoise_spectrum"]
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end", ""])
    folder, output = run_deck(name, deck)

    results = []
    for k, current in enumerate(currents):
        path = os.path.join(folder, f"density{k}.txt")
        try:
            data = np.loadtxt(path)
        except (OSError, ValueError) as problem:
            raise NoiseError(f"ngspice {name}: no noise spectrum for copy {k} ({problem})")
        if data.ndim != 2 or data.shape[0] < 3:
            raise NoiseError(f"ngspice {name}: noise spectrum of copy {k} too short")
        result = {
            "vgs": printed(output, f"vgs{k}"),
            "current": printed(output, f"id{k}"),
            "gm": printed(output, f"gm{k}"),
            "total": printed(output, f"total{k}"),
            "frequency": data[:, 0],
            "density": data[:, 1],
        }
        if abs(result["current"] / current - 1.0) > 0.1:
            raise NoiseError(f"ngspice {name}: copy {k} carries {result['current']:.3g} A, not {current:.3g} A")
        results.append(result)
    return results
