# Ring closure from the GDS

import argparse
import json
import math
import os
import sys

import klayout.db as db

TAP = (65, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
IMPLANTS = {"ptap": ("psdm", (94, 20)), "ntap": ("nsdm", (93, 44))}
KINDS = ("ptap", "ntap", "dnw")
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # Exit 1 on a bad command line, because 2 would read as an unknown status
    def error(self, message):
        print(f"ring: {message}", flush=True)
        sys.exit(1)


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def read_rings(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such ring file")
    try:
        with open(path, encoding="utf-8") as channel:
            data = json.load(channel)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise CheckError(f"{path}: unreadable ring file ({problem})")

    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not data["cell"]:
        raise CheckError(f"{path}: no cell name")
    cell = data["cell"]
    stem = os.path.splitext(os.path.basename(path))[0]
    if cell != stem:
        raise CheckError(f"{path}: names cell {cell}, not {stem}")
    if not isinstance(data.get("rings"), list):
        raise CheckError(f"{path}: no ring list")

    rings = []
    for index, ring in enumerate(data["rings"]):
        if not isinstance(ring, dict):
            raise CheckError(f"{path}: ring {index} is not an object")
        kind = ring.get("kind")
        if kind not in KINDS:
            raise CheckError(f"{path}: ring {index} has unknown kind {kind!r}")
        box = ring.get("box")
        if (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in box)
                or not all(math.isfinite(v) for v in box)
                or box[0] >= box[2] or box[1] >= box[3]):
            raise CheckError(f"{path}: ring {index} has a malformed box {box!r}")
        rings.append((kind, [float(v) for v in box]))
    return cell, rings


def read_layout(gds_dir, cell):
    path = os.path.join(gds_dir, f"{cell}.gds")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS")

    # Test the stream header first, because KLayout guesses the format and
    # can take a text file for another format
    with open(path, "rb") as channel:
        if channel.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise CheckError(f"{path}: KLayout cannot read it ({str(problem).splitlines()[0]})")

    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, wanted exactly {cell}")
    if tops[0].name != cell:
        raise CheckError(f"{path}: top cell is {tops[0].name}, not {cell}")
    return layout, tops[0]


def shapes_on(layout, top, name, pair):
    index = layout.find_layer(*pair)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if region.is_empty():
        raise CheckError(f"no shapes on {name} {pair[0]}/{pair[1]}")
    region.merge()
    return region


def holes_around(region, box):
    # Collect each merged polygon with a hole that holds the box, and note
    # whether a hole only overlaps it
    target = db.Region(box)
    around = []
    overlapped = False
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inner = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (target - inner).is_empty():
                around.append(polygon)
                break
            if not (target & inner).is_empty():
                overlapped = True
    return around, overlapped


def no_ring(layers, overlapped):
    if overlapped:
        return CheckError(f"the box reaches past the hole of the {layers} annulus")
    return CheckError(f"no closed annulus of {layers} encloses the box")


def check_tap(layout, top, kind, box):
    implant, pair = IMPLANTS[kind]
    tap = shapes_on(layout, top, "tap", TAP)
    ring = (tap & shapes_on(layout, top, implant, pair)).merged()
    around, overlapped = holes_around(ring, box)
    if not around:
        raise no_ring(f"tap with {implant}", overlapped)


def check_dnw(layout, top, box):
    nwell = shapes_on(layout, top, "nwell", NWELL)
    deep = shapes_on(layout, top, "dnwell", DNWELL)

    # Pick the deep n-well under the box
    target = db.Region(box)
    under = db.Region()
    for polygon in deep.each():
        if (target - db.Region(polygon)).is_empty():
            under.insert(polygon)
    if under.is_empty():
        raise CheckError("no deep n-well contains the box")

    # Find one n-well ring that also covers the deep n-well edge
    outline = under.edges()
    rings, overlapped = holes_around(nwell, box)
    if not rings:
        raise no_ring("nwell", overlapped)
    uncovered = None
    for polygon in rings:
        outside = outline.outside_part(db.Region(polygon))
        if outside.is_empty():
            return
        if uncovered is None or outside.length() < uncovered.length():
            uncovered = outside
    length = uncovered.length() * layout.dbu
    raise CheckError(f"nwell ring leaves {number(length)} um of the deep n-well edge uncovered")


def check_file(gds_dir, path, tally):
    try:
        cell, rings = read_rings(path)
    except CheckError as problem:
        print(f"ring: {problem}", flush=True)
        tally["failed"] = True
        return

    tally["total"] += len(rings)
    try:
        layout, top = read_layout(gds_dir, cell)
    except CheckError as problem:
        print(f"ring: {cell}: {problem}", flush=True)
        tally["failed"] = True
        return
    if not rings:
        print(f"ring: {cell} has no ring", flush=True)
        return

    # Check each ring on its own layers
    for kind, coordinates in rings:
        box = db.DBox(*coordinates).to_itype(layout.dbu)
        try:
            if kind == "dnw":
                check_dnw(layout, top, box)
            else:
                check_tap(layout, top, kind, box)
        except CheckError as problem:
            print(f"ring: {cell} {kind} OPEN: {problem}", flush=True)
            tally["failed"] = True
            continue
        tally["closed"] += 1
        print(f"ring: {cell} {kind} closed around {' '.join(number(v) for v in coordinates)} um", flush=True)


def main():
    parser = Parser(description="Check guard and deep n-well rings for closure in the GDS.")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("ring_files", nargs="+", metavar="RINGFILE", help="build/rings/CELL.json")
    arguments = parser.parse_args()
    if not os.path.isdir(arguments.gds):
        print(f"ring: {arguments.gds}: no such GDS folder", flush=True)
        return 1

    tally = {"closed": 0, "total": 0, "failed": False}
    for path in arguments.ring_files:
        check_file(arguments.gds, path, tally)
    print(f"ring: {tally['closed']} of {tally['total']} rings closed", flush=True)
    return 1 if tally["failed"] or tally["closed"] != tally["total"] else 0


if __name__ == "__main__":
    # Report any crash and exit 1, so that it can never read as a pass
    try:
        status = main()
    except SystemExit:
        raise
    except BaseException as problem:
        print(f"ring: check failed: {type(problem).__name__}: {problem}", flush=True)
        status = 1
    sys.exit(status)
