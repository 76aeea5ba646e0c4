# Cell areas from the BAMRES primitives

import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Plan every cell in one tclsh, from its parameters alone, without Magic
SCRIPT = r"""
lappend auto_path [lindex $argv 0]
package require bamres
set bamres::abut::folder [file join [lindex $argv 0] cells]
set cells [read stdin]
foreach {name params} $cells {
    if {[catch {bamres::plan $name $params} plan]} {
        puts "error $name [string map {\n { }} $plan]"
    } else {
        lassign [dict get $plan bbox] x0 y0 x1 y1
        puts "area $name [expr {$x1 - $x0}] [expr {$y1 - $y0}] [dict get $plan area_um2]"
    }
}
"""


class AreaError(Exception):
    pass


def tcl_value(value):
    if isinstance(value, (list, tuple)):
        return "{" + " ".join(tcl_value(item) for item in value) + "}"
    if isinstance(value, dict):
        return "{" + " ".join(f"{key} {tcl_value(item)}" for key, item in value.items()) + "}"
    text = str(value)
    if not text or any(c in text for c in " {}\"$[]\\;"):
        raise AreaError(f"value {text!r} cannot be written as a plain Tcl word")
    return text


def tcl_dict(params):
    return " ".join(f"{key} {tcl_value(value)}" for key, value in params.items())


def areas(cells):
    """Width, height (um) and area (um2) of each cell of a {name: params} dict.

    A cell that its primitive refuses raises AreaError with the primitive's
    message, because a sizing that cannot be drawn is no answer.
    """
    text = " ".join(f"{name} {{{tcl_dict(params)}}}" for name, params in cells.items())
    folder = os.path.join(ROOT, "build", "sizing-runs")
    os.makedirs(folder, exist_ok=True)
    script = os.path.join(folder, "area.tcl")
    with open(script, "w") as channel:
        channel.write(SCRIPT)
    try:
        result = subprocess.run(["tclsh", script, ROOT], input=text, capture_output=True, text=True,
                                timeout=120)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise AreaError(f"tclsh: {problem}")
    found = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["area"] and len(words) == 5:
            found[words[1]] = (float(words[2]) / 1000.0, float(words[3]) / 1000.0, float(words[4]))
        elif words[:1] == ["error"]:
            raise AreaError(" ".join(words[2:]))
    if result.returncode != 0 or set(found) != set(cells):
        raise AreaError(f"tclsh planned {sorted(found)} of {sorted(cells)}:\n{result.stderr[-1000:]}")
    return found


def write_json(path, data):
    with open(path, "w") as channel:
        json.dump(data, channel, indent=1, sort_keys=True)
