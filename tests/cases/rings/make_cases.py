# Ring closure test cases

import json
import os
import random
import sys

import klayout.db as db

DBU = 0.001
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
LI1 = (67, 20)
MET1 = (68, 20)

# Guarded box and ring of the p-tap cases, in um
GUARD = (0, 0, 10, 10)
TAP_HOLE = 0.3
TAP_WIDTH = 0.41
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.18

# Deep n-well cases, in um
DEEP = (0, 0, 20, 20)
DEEP_GUARD = (2, 2, 18, 18)
NWELL_WIDTH = 1.43
NWELL_OUTSIDE = 0.4


def box(x0, y0, x1, y1):
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(DBU))


def frame(outer, width):
    # Draw four sides that overlap at the corners
    x0, y0, x1, y1 = outer
    region = db.Region()
    region += box(x0, y0, x1, y0 + width)
    region += box(x0, y1 - width, x1, y1)
    region += box(x0, y0, x0 + width, y1)
    region += box(x1 - width, y0, x1, y1)
    return region


def grow(area, by):
    x0, y0, x1, y1 = area
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def tap_ring(guard=GUARD):
    return frame(grow(guard, TAP_HOLE + TAP_WIDTH), TAP_WIDTH)


def implant_ring(guard=GUARD):
    return frame(grow(guard, TAP_HOLE + TAP_WIDTH + IMPLANT_ENCLOSURE), TAP_WIDTH + 2 * IMPLANT_ENCLOSURE)


def right_cut(guard, y, height):
    # Cut across the right side of a tap ring
    right = guard[2] + TAP_HOLE
    return box(right, y, right + TAP_WIDTH, y + height)


def nwell_ring(outer=None, width=NWELL_WIDTH):
    return frame(outer or grow(DEEP, NWELL_OUTSIDE), width)


def ptap_shapes(guard=GUARD, cut=None):
    tap = tap_ring(guard)
    if cut is not None:
        tap -= cut
    return {TAP: tap, PSDM: implant_ring(guard)}


def merge_shapes(*groups):
    merged = {}
    for group in groups:
        for layer, region in group.items():
            merged[layer] = merged.get(layer, db.Region()) + region
    return merged


def write_gds(folder, name, shapes, sub_shapes=None, offset=(0, 0), extra_top=None, file_name=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for layer, region in shapes.items():
        top.shapes(layout.layer(*layer)).insert(region)
    if sub_shapes:
        sub = layout.create_cell(f"{name}_ring")
        for layer, region in sub_shapes.items():
            sub.shapes(layout.layer(*layer)).insert(region)
        top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(*offset))))
    if extra_top:
        other = layout.create_cell(extra_top)
        other.shapes(layout.layer(*MET1)).insert(box(40, 0, 41, 1))
    layout.write(os.path.join(folder, file_name or f"{name}.gds"))


def write_json(folder, name, rings, cell=None):
    data = {"cell": cell or name, "rings": [{"kind": kind, "box": list(area)} for kind, area in rings]}
    with open(os.path.join(folder, f"{name}.json"), "w", encoding="utf-8") as channel:
        json.dump(data, channel)


def write_text(folder, file_name, text):
    with open(os.path.join(folder, file_name), "w", encoding="utf-8") as channel:
        channel.write(text)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)
    names = []

    def case(name, shapes, rings, **options):
        write_gds(folder, name, shapes, **options)
        write_json(folder, name, rings)
        names.append(name)

    # Draw the p-tap rings
    case("ptap_closed", ptap_shapes(), [("ptap", GUARD)])
    case("ptap_gap", ptap_shapes(cut=right_cut(GUARD, 5, 0.005)), [("ptap", GUARD)])
    strap = tap_ring()
    case("ptap_strap", merge_shapes(ptap_shapes(cut=right_cut(GUARD, 4.85, 0.3)), {LI1: strap, MET1: strap}),
         [("ptap", GUARD)])
    case("ptap_box_large", ptap_shapes(), [("ptap", grow(GUARD, 0.5))])
    case("ptap_box_shifted", ptap_shapes(), [("ptap", (0.5, 0, 10.5, 10))])
    case("ptap_hier", {}, [("ptap", (5, 5, 15, 15))], sub_shapes=ptap_shapes(), offset=(5, 5))

    # Draw the n-tap rings, one with the wrong implant
    well = {NWELL: box(*grow(GUARD, TAP_HOLE + TAP_WIDTH + NWELL_ENCLOSURE))}
    case("ntap_closed", merge_shapes(well, {TAP: tap_ring(), NSDM: implant_ring()}), [("ntap", GUARD)])
    case("ntap_psdm", merge_shapes(well, {TAP: tap_ring(), PSDM: implant_ring(), NSDM: box(2, 2, 4, 4)}),
         [("ntap", GUARD)])

    # Draw the deep n-well rings
    deep = {DNWELL: box(*DEEP)}
    case("dnw_closed", merge_shapes(deep, {NWELL: nwell_ring()}), [("dnw", DEEP_GUARD)])
    cut = box(DEEP[2] + NWELL_OUTSIDE - NWELL_WIDTH, 10, DEEP[2] + NWELL_OUTSIDE, 10.005)
    case("dnw_gap", merge_shapes(deep, {NWELL: nwell_ring() - cut}), [("dnw", DEEP_GUARD)])
    case("dnw_inside", merge_shapes(deep, {NWELL: nwell_ring(grow(DEEP, -0.1))}), [("dnw", DEEP_GUARD)])
    flush = nwell_ring() - box(DEEP[2], -1, DEEP[2] + 1, 21)
    case("dnw_flush_side", merge_shapes(deep, {NWELL: flush}), [("dnw", DEEP_GUARD)])
    case("dnw_missing", {NWELL: nwell_ring(), DNWELL: box(30, 0, 35, 5)}, [("dnw", DEEP_GUARD)])

    # Draw two rings in one cell, each order open
    beside = (20, 0, 30, 10)
    case("two_second_open", merge_shapes(ptap_shapes(), ptap_shapes(beside, right_cut(beside, 5, 0.005))),
         [("ptap", GUARD), ("ptap", beside)])
    case("two_first_open", merge_shapes(ptap_shapes(cut=right_cut(GUARD, 5, 0.005)), ptap_shapes(beside)),
         [("ptap", GUARD), ("ptap", beside)])
    case("two_closed", merge_shapes(ptap_shapes(), ptap_shapes(beside)), [("ptap", GUARD), ("ptap", beside)])

    # Write cells that cannot be checked
    case("no_ring", {MET1: box(0, 0, 1, 1)}, [])
    case("no_layers", {LI1: strap, MET1: strap}, [("ptap", GUARD)])
    case("no_dnwell", {NWELL: nwell_ring()}, [("dnw", DEEP_GUARD)])
    case("two_tops", ptap_shapes(), [("ptap", GUARD)], extra_top="stray")
    write_gds(folder, "wrong_top_cell", ptap_shapes(), file_name="wrong_top.gds")
    write_json(folder, "wrong_top", [("ptap", GUARD)])
    write_json(folder, "absent_gds", [("ptap", GUARD)])
    generator = random.Random(7)
    write_text(folder, "garbled_gds.gds", "".join(
        generator.choice("abcdefghijklmnopqrstuvwxyz0123456789 \n") for _ in range(2000)))
    write_json(folder, "garbled_gds", [("ptap", GUARD)])
    with open(os.path.join(folder, "ptap_closed.gds"), "rb") as channel:
        stream = channel.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as channel:
        channel.write(stream[:len(stream) // 2])
    write_json(folder, "truncated", [("ptap", GUARD)])
    write_text(folder, "garbled_json.json", '{"cell": "ptap_closed", "rings": [{"kind": "ptap", "box": [0, 0')
    write_json(folder, "unknown_kind", [("pwell", GUARD)])
    write_text(folder, "bad_box.json", json.dumps({"cell": "bad_box", "rings": [{"kind": "ptap", "box": [0, 0, 10]}]}))
    write_text(folder, "flat_box.json", json.dumps({"cell": "flat_box", "rings": [{"kind": "ptap", "box": [0, 5, 10, 5]}]}))
    write_json(folder, "other_name", [("ptap", GUARD)], cell="ptap_closed")

    print(f"cases: wrote {len(names)} ring cells and their faults to {folder}")


if __name__ == "__main__":
    main()
