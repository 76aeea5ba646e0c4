# BAMRES

BAMRES is a Tcl library of Magic layout primitives for the sky130A kit, and the second-order continuous-time delta-sigma modulator with a single-OTA resonator loop filter that is laid out with it, for a microphone interface on a die that is short of space. Each primitive draws a cell from a small parameter file and writes that cell's SPICE subcircuit from the same parameters, so LVS compares two independent descriptions.

This release holds the library core and its first primitive, the common-centroid MIM array. Every part that is not built yet, and every specification row that is not met yet, is listed in `signoff/pending`.

## Getting started

You need two commands.

| Command | What it does |
|---|---|
| `make` | Installs what is missing (the Debian packages `patch`, `rsync` and `tcllib`, and a Python venv in `build/venv` from `requirements.txt`), then builds every cell of `cells/` into `build/` and prints the area of each. |
| `make check` | Runs `make`, the unit tests, `signoff run signoff/bamres.toml`, and the comparison of the built areas with the sign-off report, then prints `signoff/pending`. It prints the wall time of each step. |

The project also needs these tools, which `make` checks for but does not install: Magic 8.3, Netgen, KLayout, ngspice, the sky130A kit under `PDK_ROOT` (`/opt/pdk` when unset), and `signoff`, the sign-off command. `signoff run` judges what the build made: the kit's DRC and LVS, parasitic extraction, the benches and the specification table. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the design is not signed off.

CI runs `.ci/run`, which runs `make check` with an empty `HOME`.

## Cells

Each cell has one parameter file, `cells/NAME.tcl`, which holds a Tcl dictionary of keys and values. Lines that begin with `#` are comments. The key `primitive` names the primitive that draws the cell. Lengths are in micrometres and must lie on the kit's 5 nm grid.

A build writes these files.

| File | Content |
|---|---|
| `build/mag/NAME.mag` | layout, read by `signoff` with `build/mag` as its search path |
| `build/gds/NAME.gds` | the same layout in GDS |
| `build/spice/NAME.spice` | the subcircuit, written from the parameters |
| `build/area/NAME.area` | width, height and bounding-box area in µm |

The outline of every cell starts at the origin and lies on the BAMRES grid of 0.46 µm by 0.34 µm, the track pitches of `sky130_fd_sc_hd`. Every shape stays 0.67 µm inside the outline, so two cells placed edge to edge keep the kit's spacing rules.

A parameter file that cannot be built stops the build with one line that begins with `bamres:`, a non-zero exit, and no file of that cell in `build/`. A failed rebuild also removes the files of an earlier build of that cell.

From Tcl inside Magic, `package require bamres` loads the library. `bamres::make_cell NAME PARAMS BUILD` draws one cell from a parameter dictionary and writes its files, and it returns the bounding box, the area in µm² and the ports.

### MIM array

`mim_array` is a common-centroid array of `sky130_fd_pr__cap_mim_m3_1` units shared by two to four capacitors, inside a ring of dummy units.

| Key | Meaning |
|---|---|
| `unit` | side of the square unit, 2 µm to 30 µm |
| `dummy` | width of the dummy units, at least 2 µm (the unit size when left out) |
| `capacitors` | names of the capacitors, two to four |
| `pattern` | one string of letters for each row, top row first, where `A` is the first capacitor, `B` the second and so on |
| `tolerance` | how far a centroid may lie from the centre of the array, in unit pitches, 0.01 when left out and at most 1 |

| Port | Layer | Description |
|---|---|---|
| `NAME_top` | metal3 | top plates of capacitor NAME, on a bus at the left side |
| `NAME_bot` | metal3 | bottom plates of capacitor NAME, on a bus at the right side |
| `dum` | metal3 | dummy ring, to be tied to ground by the block |

Units of one capacitor that sit side by side in a row share one bottom plate 0.84 µm apart. Units of different capacitors must be 1.48 µm apart, because a unit must keep 1.34 µm from the metal3 of another plate, so a pattern that keeps each capacitor in runs along its rows is smaller. A column gap is narrow only where every row has the same capacitor on both sides of it.

Each row connects its first capacitor in the routing channel above it and its second capacitor in the channel below, so a row can hold at most two capacitors. The top plate is contacted along a band 0.8 µm wide on the side that faces the channel. A full-area contact would put metal4 over the whole plate, which Magic's extraction counts as capacitance to the bottom plate even though the top plate shields it.

The centroid of every capacitor, taken over the centres of its units, must lie on the centre of the array within `tolerance`. The pitch is the unit plus 0.84 µm across the rows and the unit plus 2.04 µm along the columns. A symmetric pattern lands on the centre exactly, so the default of 0.01 pitch rejects a side-by-side pattern such as AB/AB or AA/BB. Raise `tolerance`, to one pitch at most, only where the unit counts make a common centroid impossible, as in a binary-weighted bank.

The dummy ring stands 1.48 µm from the active units at the sides and one routing channel (2.04 µm) above and below them.

### Cells of this release

The values are starting points of the sizing study, which rewrites them. The areas come from `make layouts`, and `make check` compares them with `CELL.area_um2` of the sign-off report.

| Cell | Content | Value | Size (µm) | Area (µm²) |
|---|---|---|---|---|
| `mim_c3` | C3,D of both sides, two 20.46 µm units each, pattern AB/BA | 2 × 1.70 pF | 55.66 × 53.72 | 2,990.1 |
| `mim_c1` | C1 as two halves of six 29.5 µm units, pattern AAABBB/BBBAAA | 2 × 10.55 pF | 195.04 × 71.74 | 13,992.2 |
| `mim_small` | smallest array, two 5 µm units each, pattern AB/BA | 2 × 0.106 pF | 24.84 × 22.78 | 565.9 |

C1 is drawn as two halves so that the block can connect them anti-parallel between the two sides (the top plate of one half and the bottom plate of the other on each side), which gives both sides the same plate parasitics.

## Tests

`make test` runs the tcltest suites of `tests/unit` with `tclsh`. Some of them start Magic, and one reads the built GDS files with KLayout from the venv. The suites print each test as it passes and end with a line `N passed, N failed`. Test inputs that the project writes are in `tests/cases`.

## Sign-off

`signoff/bamres.toml` lists the cells and the planted faults, and it includes `signoff/bamres.limits.toml`, the specification table with its corners. That file is a locked copy, and you refresh it at a desk with `make lock`. CI never reaches outside the repository, and `signoff run` compares the copy with the lock where the lock is present.

`signoff/pending` is the one list of what is open: specification rows not met yet, parts not built yet (`plan:` rows), and known misses of the project's own tests (`miss:` rows). A row is removed as soon as nothing fails under it.

| Planted fault | Patch | Must fail |
|---|---|---|
| `mim_spacing` | `tests/faults/mim_spacing.patch`, units on a shared plate 0.70 µm apart | `drc` |

The design review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`.
