# Scratch copies of the kit for the readers' tests

import shutil

from sizing.kit import CORNERS

# Kit files that read_kit opens outside the ngspice tree
COMBINED_FILES = ["sky130.lib.spice"] + [
    f"continuous/{name}" for name in
    ["models_resistors.spice", "models_capacitors.spice"]
    + [f"parameters_{group}_{corner}.spice" for group in ("res", "cap") for corner in CORNERS]]


def kit_copy(tmp_path, kit, extra=(), link_ngspice=True):
    """Copy the combined files, and any extra ones of that tree, into a scratch kit and link the rest."""
    source = kit.pdk_root / kit.name
    target = tmp_path / "sky130A"
    for name in COMBINED_FILES + list(extra):
        destination = target / "libs.tech" / "combined" / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / "libs.tech" / "combined" / name, destination)
    if link_ngspice:
        (target / "libs.tech" / "ngspice").symlink_to(source / "libs.tech" / "ngspice")
        (target / "libs.ref").symlink_to(source / "libs.ref")
    return target
