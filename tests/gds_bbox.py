# Outline of the top cell of each GDS, in um

import sys

import klayout.db as db

for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    print(f"{tops[0].name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
