# BAMRES

BAMRES is a Tcl library of Magic layout primitives for the sky130A kit, and the second-order continuous-time delta-sigma modulator with a single-OTA resonator loop filter that is laid out with it, for a microphone interface on a die that is short of space. Each primitive draws a cell from a small parameter file and writes that cell's SPICE subcircuit from the same parameters, so LVS compares two independent descriptions.

This release holds the library core and its six primitives: the common-centroid MIM array, the interdigitated resistor array, the binary-weighted R and C trim banks, the common-centroid transistor pair, and the tap and deep n-well rings, with the check that proves every ring closed. It also holds the sizing study of the loop filter, which chooses the filter's values and materials and writes the parameter files of its passive cells, and three blocks with their schematics, layouts and CACE datasheets: the constant-gm bias, the OTA and the StrongARM comparator. The DAC, the clock generator, the loop filter and the modulator itself are not built yet. Every part that is not built yet, every specification row that is not met yet, and every known miss of the project's own tests is listed in `signoff/pending`.

## Getting started

You need two commands.

| Command | What it does |
|---|---|
| `make` | Installs what is missing (the Debian packages `patch`, `rsync` and `tcllib`, and a Python venv in `build/venv` from `requirements.txt`), then builds every cell of `cells/` into `build/` and prints the area of each. |
| `make check` | Runs `make`, the unit tests and the tests of the sizing study and the benches, the CACE datasheets, the ring check, `signoff run signoff/bamres.toml`, and the comparison of the built areas with the sign-off report, then prints `signoff/pending`. It prints the wall time of each step. |

The project also needs these tools, which `make` checks for but does not install: Magic 8.3, Netgen, KLayout with its Python module at `PYTHON_EXE`, ngspice, the sky130A kit under `PDK_ROOT` (`/opt/pdk` when unset), and `signoff`, the sign-off command. `signoff run` judges what the build made: the kit's DRC and LVS, parasitic extraction, the benches and the specification table. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the design is not signed off.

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
| `build/rings/NAME.json` | the rings that the parameters ask for, each with the box it guards, in µm |

The outline of every cell starts at the origin and lies on the BAMRES grid of 0.46 µm by 0.34 µm, the track pitches of `sky130_fd_sc_hd`. Every shape stays 0.67 µm inside the outline, and deep n-well 3.83 µm, so two cells placed edge to edge keep the kit's spacing rules.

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

### Resistor array

`res_array` draws two to four resistors as straight strips side by side, in the order of a pattern, with dummy strips at both ends. The strips of each resistor are joined in series on metal2 tracks in a channel above and below the array, alternately at the top and the bottom.

| Key | Meaning |
|---|---|
| `type` | `res_xhigh_po` (the default), `res_high_po` or `res_iso_pw` |
| `width` | strip width: 0.35, 0.69, 1.41, 2.85 or 5.73 µm for `res_xhigh_po` and `res_high_po`, at least 2.65 µm for `res_iso_pw` |
| `resistors` | names of the resistors, two to four |
| `value` | resistance of each resistor in ohms, one number for all or one for each |
| `pattern` | one string of letters, one for each strip from left to right, where `A` is the first resistor |
| `dummies` | dummy strips at each end, 1 to 4, 1 when left out |
| `tolerance` | how far the centroid of a resistor may lie from the centre, in strip pitches, 0.01 when left out |

Every strip has one length, so each value must be its strip count times one strip value. The length comes from the kit's card at the typical corner and 27 °C: 2,000 Ω per square for `res_xhigh_po` with its width and end corrections, 325 Ω per square at 30 °C for `res_high_po` with its temperature terms and its head, and 3,816 Ω per square at 30 °C for `res_iso_pw` with its temperature terms. A strip shorter than the kit's minimum (0.5 µm for `res_xhigh_po` and `res_high_po`, 26.5 µm for `res_iso_pw`) is refused. The centroid of every resistor must lie on the centre of the array, as in `ABBA` or `ABCDDCBA`.

| Port | Layer | Description |
|---|---|---|
| `NAME_a`, `NAME_b` | metal2 | ends of resistor NAME, on their tracks |
| `vss` | metal1 | p-tap rows above and below a `res_xhigh_po` or `res_high_po` array, and its dummies |
| `dnw` | metal1 | n-tap ring of a `res_iso_pw` array, its deep n-well and its dummies |

`res_xhigh_po` and `res_high_po` strips stand 0.21 µm apart between p-tap rows, and the substrate under them is `vss`. `res_iso_pw` strips stand 1.4 µm apart in one deep n-well, inside an n-well ring with a closed n-tap ring. A `res_iso_pw` array keeps its deep n-well 3.83 µm from the outline, so that an abutted cell's n-well stays 4.5 µm away.

Note that the kit's combined library cannot be used to simulate `res_iso_pw` in ngspice 45. It adds two pw2dn diodes whose series resistance is 0.9 nΩ divided by their area, and the solver then loses the small currents at the resistor's nodes. The unit test `resistor-iso-combined` solves a divider of 100 kΩ of `res_iso_pw` and 100 kΩ of `res_xhigh_po` between 1.0 V and 0.8 V to 0.428 V, against 0.899 V from the cards. It is listed in `signoff/pending`. The layout and its netlist are signed off, but no bench can yet rest on this device.

### Resistor trim chain

`res_trim` is a series chain of an optional fixed part and binary-weighted segments of 1, 2, 4 and more units. A transmission gate across each segment shorts it. Each segment is one serpentine of `res_xhigh_po` or `res_high_po` with 2 legs for each unit, so both of its ends lie at the bottom and it is one device in a transient. Each segment takes its own leg height, so that its value is exactly its weight on the 5 nm grid despite its turns.

| Key | Meaning |
|---|---|
| `type` | `res_xhigh_po` (the default) or `res_high_po` |
| `bits` | number of segments, 1 to 6 |
| `unit` | value of the smallest segment in ohms |
| `fixed` | value of the part that is never shorted, in ohms, 0 when left out |
| `leg` | longest leg of the fixed part in µm; the fixed part is folded into the fewest legs no longer than this, where left out its legs are as long as the unit's |
| `short` | `low` (the default) to short a segment while its bit is low, `high` to short it while its bit is high |
| `width` | strip width, 0.35 µm when left out |
| `nmos_w`, `pmos_w` | widths of the transmission gate, at least 0.42 µm, 0.42 µm when left out |
| `switch_l` | length of the transmission gate, at least 0.15 µm, 0.15 µm when left out |

| Port | Layer | Description |
|---|---|---|
| `a`, `b` | metal2 | ends of the chain, `a` at the fixed part |
| `trimK` | metal2 | bit K, which puts segment K in the chain while high (or while low with `short high`) |
| `vdd`, `vss` | metal1 | supplies of the gates and their inverters, and the substrate |

The resistance is the fixed part plus the code times the unit, plus the on-resistance of each gate that is closed. A gate of 0.42 µm by 0.15 µm reads 31 kΩ at 0.9 V in the unit test `trim-6`, and that value moves by about 0.6 % for each millivolt there, because both of its devices are weak at mid-rail. The segments lie in a row between two dummy pairs of legs, with the switch row below a channel, and a channel for the bits below the switch row.

### Capacitor trim bank

`cap_trim` is a binary-weighted bank of MIM units drawn by `mim_array`, one capacitor for each bit, with a switch for each bit below the array. The default pattern of four bits has every centroid on the centre of the array, with at most two bits in a row:

    CDC
    DBD
    DAD
    DBD
    CDC

| Key | Meaning |
|---|---|
| `form` | `grounded`: each bit's bottom plate is switched to `vss` by an nfet; `series`: each bit's bottom plate is switched to `b` by a transmission gate |
| `unit`, `dummy` | as for `mim_array` |
| `pattern` | a pattern of two to four bits whose counts are 1, 2, 4 and 8, the one above when left out |
| `nmos_w`, `pmos_w`, `switch_l` | size of one switch slice, as for `res_trim` |
| `scaled` | 1 (the default) to give each bit as many switch slices in parallel as it has units, 0 for one slice each |

| Port | Layer | Description |
|---|---|---|
| `a` | metal2 | top plates of every bit |
| `b` | metal2 | far side of the switches, `series` only |
| `trimK` | metal2 | bit K, high to connect bit K |
| `vdd` | metal1 | supply of the transmission gates and their inverters, `series` only |
| `vss` | metal1 | substrate, the grounded switches and the dummy ring |

The drawn capacitance is the code times the unit. The extracted bank adds a fixed part that is present at code 0 (the top-plate bus and, in the `series` form, the open switches in series with every unit), so take the bank's range from its extraction. With `scaled`, every unit sees the same switch resistance, so the bank's time constant does not depend on the code. In the `series` form the bottom plates and their parasitic capacitance sit on the switch side, so you connect `b` to the node of lower impedance (for C3, the OTA output). A transmission gate at 0.9 V is weak, so a `series` bank needs wide gates. The switch row lies under the array where it fits, and to the right of the buses where it does not.

### Transistor pair

`mos_pair` draws two to four devices of `nfet_01v8` or `pfet_01v8` as one-finger units in the rows of a pattern, with dummy units at both ends of every row, inside the body's tap ring: a p-tap ring for nfets, and an n-tap ring in n-well for pfets.

| Key | Meaning |
|---|---|
| `type` | `nfet_01v8` or `pfet_01v8` |
| `w`, `l` | width and length of one unit, at least 0.42 µm and 0.15 µm; `w` may instead give each device its own unit width, as `NAME WIDTH` for every device |
| `devices` | names of the devices, two to four |
| `nets` | the drain, gate and source net of each device, as `NAME {d NET g NET s NET}`; a terminal left out is the net NAME_d, NAME_g or NAME_s |
| `pattern` | one string of letters for each row, top row first, as for `mim_array` |
| `dummies` | dummy units at each end of a row, 0 to 4, 1 when left out; 0 suits devices that match nothing, such as a start-up circuit |
| `tolerance` | how far a centroid may lie from the centre, in unit pitches, 0.01 when left out |

The default tolerance asks for a common centroid, as in `ABBA` or `ABBA`/`BAAB`. An interdigitated pattern such as `ABAB` needs a tolerance of 0.5. Devices that share a net are joined by it, so a mirror gives both devices the net of the gate and of the source, and a diode-connected device gives its drain the gate's net.

| Port | Layer | Description |
|---|---|---|
| each net of `nets` | metal2, or metal1 | on its track, or on the top of its bus where several channels carry it |
| `body` | metal1 | the tap ring, the bulk of every unit and every terminal of the dummies |

Units of different widths in one row share the bottom edge of their diffusions, and the row is as tall as its widest unit. A dummy takes the width of the unit beside it, and the centroid check places every unit of a row at half the height of the row's widest unit.

Sources and drains fall on metal1 into the channel below their row, and gates rise into the channel above it from a stub in the gap between two units. A net that several channels carry runs on a metal1 bus to the right of the units. Units stand 0.83 µm apart, so the gate stubs keep clear of the source and drain stubs, and a unit takes `l` plus 1.41 µm along the row.

A channel is as tall as its pins need. The reach of a net to its bus can ask for one track more, which then runs into the next channel, so `mos_pair` refuses a plan whose metal joins two ports, with one line that names them. Some patterns of four devices in two rows, such as `ABCD`/`DCBA` with a net of its own on every terminal, are refused for it (unit tests `pair-7` and `pair-8`, and `miss:pair-7` in `signoff/pending`). Put the devices in one row, or order them so that the bused nets keep to the channel's ends.

### Rings

`ring` draws a closed ring of one kind around an empty box, or around the cell of another parameter file, which it draws inside.

| Key | Meaning |
|---|---|
| `kind` | `ptap` (p-tap in the substrate), `ntap` (n-tap in an n-well that covers the box), or `dnw` |
| `box` | width and height of the empty box in µm, at least 1 µm each |
| `around` | a cell of the same folder to draw inside, instead of `box` |
| `net` | the ring's port, `vss`, `vdd` or `dnw` by kind when left out |

A tap ring is 0.41 µm wide, with contacts along each side and li all round. A `dnw` ring paints the box p-well, puts the hole of an n-well ring 0.5 µm beyond it, and lets the deep n-well reach 1.03 µm under that ring, while the n-well reaches 0.4 µm beyond the deep n-well. A closed n-tap ring runs in the middle of the n-well ring. The p-well inside needs its own tap, which a `mos_pair` of nfets brings with its body ring.

### Abutment

`abut` places the cells of other parameter files of the same folder side by side, their outlines touching, and flattens them into one cell. Its key `cells` names them. Every net, port and instance takes the name of its cell as a prefix, so the cells stay apart in the netlist unless the level above joins them.

### Ring closure

`make check-rings` runs `checks/ring_closure.py` with KLayout's Python (`PYTHON_EXE`, `/opt/eda/bin/python3` when unset) on every `build/rings/NAME.json` and its GDS. It tests each ring on its defining layer alone, because an open ring is still one net in LVS and metal over a cut hides nothing from extraction.

| Kind | Defining layer | Passes where |
|---|---|---|
| `ptap` | tap (65/44) and psdm (94/20) | one merged polygon has a hole that contains the guarded box |
| `ntap` | tap (65/44) and nsdm (93/44) | as for `ptap` |
| `dnw` | n-well (64/20) | an n-well polygon has a hole that contains the box, and covers the whole edge of the deep n-well (64/18) under the box |

Metal and li never count. A missing or unreadable GDS or ring file, a missing layer, or a ring that the parameters ask for and the layout lacks fails the check, which prints one line for each ring and exits 1. Between `res_iso_pw` strips the kit draws n-well, so each strip of a `res_iso_pw` array has its own closed n-well ring, and the array's n-tap ring goes around them all.

### Cells of this release

The cells of the loop filter (`mim_c1`, `mim_c2`, `mim_c3`, `res_in_dac` and `res_r2`) are written by `make sizing` and hold the values of the sizing study; the others show the primitives at other sizes. The areas come from `make layouts`, and `make check` compares them with `CELL.area_um2` of the sign-off report. Resistances are from the kit's cards at the typical corner and 27 °C, and capacitances from the kit's area formula, as the sizing study gives them in `doc/sizing.md`.

| Cell | Content | Value | Size (µm) | Area (µm²) |
|---|---|---|---|---|
| `mim_c1` | C1 as two halves of four 25.12 µm units, pattern AABB/BBAA | 2 × 5.1 pF | 116.84 × 62.9 | 7,349.2 |
| `mim_c2` | C2 as two halves of two 7.55 µm units, pattern AB/BA | 2 × 237 fF | 29.9 × 27.88 | 833.6 |
| `mim_c3` | C3,D of both sides, two 11.835 µm units each, pattern AB/BA | 2 × 574 fF | 38.64 × 36.38 | 1,405.7 |
| `mim_small` | smallest array, two 5 µm units each, pattern AB/BA | 2 × 0.106 pF | 24.84 × 22.78 | 565.9 |
| `res_in_dac` | R_IN,D and R_DAC,D of both sides, 0.35 µm `res_high_po`, four strips each, pattern ABCDDCBAABCDDCBA | 4 × 600 kΩ | 12.42 × 160.14 | 1,988.9 |
| `res_iso_small` | two `res_iso_pw` resistors of 2.65 µm, two strips each, pattern ABBA | 2 × 200 kΩ | 32.66 × 81.26 | 2,654.0 |
| `res_r2` | R2, a fixed part and 5 bits, 0.35 µm `res_xhigh_po`, gates of 0.42 µm by 0.5 µm | 20.74 MΩ + code × 1.81 MΩ | 52.44 × 134.98 | 7,078.4 |
| `res_trim_small` | smallest chain, 3 bits and no fixed part | code × 100 kΩ | 12.42 × 17.68 | 219.6 |
| `cap_trim_series` | `series` bank, 6.4 µm units, 4 µm gates, a slice for each unit | code × 85.8 fF, drawn | 73.6 × 66.3 | 4,879.7 |
| `cap_trim_gnd` | grounded bank of 5 µm units, a 0.42 µm nfet for each unit | code × 53.0 fF, drawn | 34.04 × 49.98 | 1,701.3 |
| `pair_ota_in` | OTA input pair, nfets of 10 µm by 4 µm, four units a side, ABBA/BAAB, p-tap ring | 160 µm² of gate a side | 40.02 × 31.28 | 1,251.8 |
| `mirror_load` | 1:1 pfet mirror of 4 µm by 2 µm units, ABBA, n-tap ring | 2 units a side | 25.3 × 10.88 | 275.3 |
| `pair_small` | nfet pair of 2 µm by 1 µm units, ABBA, p-tap ring | 2 units a side | 18.4 × 9.52 | 175.2 |
| `ring_dnw` | `dnw` ring around `pair_small` | | 29.44 × 20.4 | 600.6 |
| `abut_pairs` | `pair_ota_in` and `mirror_load` edge to edge | | 65.32 × 31.28 | 2,043.2 |
| `bias_nmos` | n1 and n2 of `bias`, nfets of 10 µm by 2 µm, pattern BBABB | 1 and 4 units | 28.52 × 16.66 | 475.1 |
| `bias_start` | start-up nfets of `bias`, pattern ABA, no dummies | 2 and 1 units | 14.72 × 16.32 | 240.2 |
| `bias_pmos` | p1, p2 and the capacitor pc of `bias`, pfets of 4 µm by 4 µm, pattern CABBAC | 2 units each | 48.3 × 10.88 | 525.5 |
| `bias_pullup` | start-up pull-up of `bias`, a 0.42 µm by 20 µm pfet and one held off, A over B, no dummies | | 26.68 × 7.82 | 208.6 |
| `bias_rtrim` | R_bias, `res_high_po` chain of 4 bits shorted while high, fixed part folded into 7 µm legs | 177.6 kΩ + (15 − code) × 3.06 kΩ | 34.5 × 20.74 | 715.5 |
| `ota_ntail` | OTA sinks from `vbn`: the two CMFB tails and the feeds of the `vcp` and load diodes, nfets of 10 µm by 2 µm | 1 unit each | 18.86 × 28.22 | 532.2 |
| `ota_ncas` | OTA nfet cascodes of both sides and of the replica, and the `vcn` diode, 10 µm by 2 µm | 1 unit each | 18.4 × 27.88 | 513.0 |
| `ota_cms` | CMFB sense pairs, nfets of 0.42 µm by 4 µm, BCAD/DACB | 2 units each | 40.48 × 12.58 | 509.2 |
| `ota_nrep` | replica of the input pair and the tail sink of three long units in series, 4.36 µm by 4 µm | 5 and 1 units | 39.56 × 19.04 | 753.2 |
| `ota_pb` | replica feed of two bias units in series, twice, and the `vcn` feed, pfets of 4 µm by 4 µm, no dummies | 2, 2 and 1 units | 30.82 × 10.54 | 324.8 |
| `ota_pcas` | OTA pfet cascodes, 4 µm by 4 µm | 1 unit each | 26.22 × 10.2 | 267.4 |
| `ota_ncap` | compensation of the replica loop, nfet gate capacitance of 10 µm by 3 µm, no dummies | 2 units | 12.42 × 14.96 | 185.8 |
| `ota_load` | fixed part of the OTA loads and its diode, pfets of 0.5 µm by 16 µm, no dummies | 4, 4 and 6 units | 40.94 × 19.72 | 807.3 |
| `ota_cmp` | controlled part of the OTA loads and the CMFB diode, pfets of 0.42 µm by 4 µm, no dummies | 2, 2 and 4 units | 17.02 × 12.58 | 214.1 |
| `ota_pdi` | CMFB sense-side diode and the `vcp` diode, pfets of 0.42 µm by 8 µm, no dummies | 5, 1 and 2 units | 24.84 × 13.94 | 346.3 |
| `ota_rtail` | R_tail and the replica's, `res_high_po`, BBBABBBBABBB | 26.8 kΩ and 134 kΩ | 10.12 × 20.74 | 209.9 |
| `ota_rx` | the replica's sense resistors and the `vcn` offset resistor, `res_xhigh_po`, 56 strips | 2 × 5 MΩ and 1.67 MΩ | 34.5 × 37.74 | 1,302.0 |
| `cmp_nin` | comparator input pair, nfets of 4 µm by 0.15 µm, ABBABAAB | 4 units a side | 19.78 × 10.88 | 215.2 |
| `cmp_tail` | clocked tail of the comparator, 4.2 µm by 0.15 µm, AB, no dummies | 2 units | 6.9 × 9.52 | 65.7 |
| `cmp_nx` | cross-coupled nfets of 1.68 µm and the output inverters' nfets of 0.42 µm, by 0.15 µm, CD/AB, no dummies | 1 unit each | 7.82 × 9.52 | 74.4 |
| `cmp_px` | cross-coupled pfets of 3.36 µm and the output inverters' pfets of 1.26 µm, by 0.15 µm, AB/CD, no dummies | 1 unit each | 8.74 × 12.58 | 109.9 |
| `cmp_ppre` | precharge of the outputs and the integration nodes, 0.42 µm by 0.15 µm, AB/CD, no dummies | 1 unit each | 8.28 × 8.84 | 73.2 |
| `cmp_nlat` | nfets of the NOR SR latch, 0.84 µm by 0.15 µm, AB/DC, no dummies | 1 unit each | 7.82 × 8.84 | 69.1 |
| `cmp_plat` | pfets of the NOR SR latch, 1.68 µm by 0.15 µm, AB/DC, no dummies | 1 unit each | 8.28 × 10.88 | 90.1 |
C1 and C2 are drawn as two halves so that the block can connect each anti-parallel between the two sides (the top plate of one half and the bottom plate of the other on each side), which gives both sides the same plate parasitics. `res_r2` floats between the OTA outputs. Its drawn value at the nominal code is 40.8 MΩ, so that with the OTA's output resistance across it the filter sees 40 MΩ. `cap_trim_series` is not part of the loop filter: it is the C trim bank of the library, which carries the planted fault `trim_msb_open`.

## Blocks

A block is drawn from BAMRES cells. Its schematic `xschem/BLOCK.sch` with its symbol `xschem/BLOCK.sym` places the cells' symbols, and its layout script `layout/BLOCK.tcl` places the same cells on the grid, routes them, closes a p-tap ring around the block and labels the block's ports on metal in the top cell. `signoff` compares the two in LVS, so the block's layout and schematic are written apart from each other.

| Step | Command | Output |
|---|---|---|
| Cell symbols | `make symbols` | `build/xschem/cells/CELL.sym` for every cell, from the `.subckt` line of its netlist, with the pins in port order and the cell's netlist as the symbol's definition |
| Netlists | `make schematics` | `build/xschem/BLOCK.spice`, the block's subcircuit followed by those of its cells, for LVS and the benches |
| Layout | `make layouts` | the five build files of the block, as for a cell |
| Datasheet | `make cace` | a CACE run of `cace/BLOCK.yaml` in `build/cace/BLOCK`, then `benches/cace_check.py` on its results |

`xschem/xschemrc` loads the kit's xschem set-up and puts `xschem/` and the cell symbols on the library path, so you open a schematic with `xschem --rcfile xschem/xschemrc xschem/bias.sch`. A symbol's pins sit at fixed places (the first half of the ports down the left side 20 units apart, the rest down the right), so a schematic's labels stay on them when the symbols are written again.

A layout script calls `bamres::block` (`bamres/block.tcl`): `create` names the block and its ports, `add` places a cell's plan at a grid point with its nets, `trunk` runs one net on a metal4 trunk with a via stack and a metal3 drop from each of the cell's pins, `land`, `wire` and `via` draw single connections, `ring` closes the block's tap ring, `label` marks a port, and `finish` checks that every pin is connected and that nets keep their spacing before the plan is written.

`kitcell` places a standard cell of `sky130_fd_sc_hd` by its kit name, as in `bamres::block::kitcell block x1 sky130_fd_sc_hd__dfxbp_1 {CLK clk D d Q q Q_N qn VGND vss VNB vss VPB vdd VPWR vdd} 0 5780 y`, with the lower left corner of its outline at a grid point and an optional mirror (`x` left to right, `y` upside down for a row that shares the rail below it, or `xy`). Its size, pins and obstructions are read from the kit's LEF and its site from the tech LEF. Magic places the kit's own layout from `libs.ref/sky130_fd_sc_hd/mag`, so the block's `.mag` only references it, and the block's netlist has one line for each kit cell in the port order of the kit's SPICE library, from which `signoff` takes the subcircuit (`tests/cases/block/kit_demo.tcl` is an example). Power pins must be on a port named `vdd...` and ground pins on a port named `vss...`, and the ground pins on the net of the block's ring, because the p-well is the substrate. `land` and `trunk` take a pin name, and a stack on a li1 pin starts with an mcon that must lie wholly on one rectangle of the pin, with the same clearance checks as on a BAMRES cell, li1 and the cell's own metal1 included. Well pins take no stack, and a stack on a rail reaches every rail that abuts it. You place the taps (`sky130_fd_sc_hd__tapvpwrvgnd_1`) with `kitcell` too, and `finish` refuses every other kit cell that lies more than 15 µm from a tap of its row, where a row is a run of abutting cells at one height and in one orientation. A kit cell's n-well reaches 0.19 µm past its outline. It must keep 1.27 µm from the n-well of a BAMRES cell and from a kit n-well that it does not touch (a gap of 1.84 µm between two rows), and 4.5 µm from deep n-well, and n-wells that touch must carry one net. The ring keeps 0.5 µm from the n-wells and rails of kit cells, so its margin grows where they lie at the block's edge. Note that `finish` checks spacing only between nets, so two pads of one net that do not touch must still keep the spacing of their metal.

Every bench that runs at more than one temperature goes through `benches/tempco.py`, because the kit's combined library leaves `res_xhigh_po` flat over temperature. It scales the body length of each `res_xhigh_po` instance by the card's factor for the temperature and the corner's sheet resistance, and leaves `res_high_po` and `res_iso_pw`, which follow temperature there, alone. `make cace` writes the corrected netlists of each temperature of a datasheet into `build/cace/BLOCK/dut/`, and the templates include those.

    python -m benches.tempco --temp 125 --res nom build/xschem/bias.spice build/bias_125.spice

Every bench checks every node of its operating points and transients against the rails, and writes no result where one lies outside −0.3 V to 2.1 V, or −0.6 V to 2.4 V in the comparator's benches, whose stacked internal nodes and the flip-flops' own are kicked up to 0.5 V past a rail by their edges, as far as a junction would clamp them. The kit card of `res_xhigh_po` gives a strip a negative resistance at some hundreds of volts across it, so ngspice can settle with nodes far outside the rails. A node past the band is such a solution, not a result. CACE then reports the result as missing, which fails `make cace`. A bench's own signal nodes, such as a step counter or a random source before its scaling, are named with the prefix `ctl_` and are left out, as is the scale of a DC sweep. The check lists the node voltages of the current plot with `display` into the run folder, by a relative name because ngspice lowercases a path inside backquotes, and a listing that cannot be read withholds the result too (`benches/tests/test_rails.py`).

### Bias

`bias` is a constant-gm reference in weak inversion. The reference device n1 (one 10 µm by 2 µm nfet unit, diode-connected) and n2 (four units, over R_bias) carry equal currents through the pfet mirror p1 and p2 (4 µm by 4 µm units, two each), so n2's source sits near UT·ln 4 above ground and gm of n1 times R_bias holds near ln(4)/n over process and temperature. R_bias is `bias_rtrim`, a `res_high_po` chain of a fixed part and four binary segments, drawn in the material of R_IN and R_DAC so that Gm·R_P holds. Each segment is shorted while its `gm_trim` bit is high, so R_bias falls from about 223 kΩ at code 0 to 179 kΩ at code 15 and Gm rises with the code, in uneven but monotonic steps. A pfet MOS capacitor on `vbp` is the stability capacitor. The start-up is an inverter (ns, with a weak pull-up of one 0.42 µm by 20 µm pfet, gate on `vbn`) whose output turns on the injector nk from `vbp` to `vbn` while `vbn` is low. Once the core runs, the pull-up still draws about 120 nA, which the supply current below includes. A second pfet of the same size beside it is held off and only makes the cell's pair. The pull-up was four 0.42 µm by 10 µm pfets in series, and on a supply ramp of 1 µs the model drove their inner nodes to −4 V: its quasi-static charge partition takes the forming channel's charge from nodes that carry only their junctions, which the rail check of every bench refuses as a result. One device has no inner node, and its drain `su` carries the gate of nk.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `gm_trim0` to `gm_trim3` | input | R_bias code, static, bit 3 the most significant; Gm rises with the code |
| `vbn` | output | gate of n1: an nfet of the 10 µm by 2 µm unit with its source on `vss` carries the reference current I(n1) |
| `vbp` | output | gate of the pfet mirror: a pfet of the 4 µm by 4 µm unit with its source on `vdd` carries I(n1)/2 |

The OTA sets its input pair's current from these gates, so that its Gm follows 1/R_bias. Load `vbn` and `vbp` with gates only.

The layout is 84.64 µm by 31.28 µm (2,647.5 µm²): the pfet cells along the top, the nfets and R_bias along the bottom, every net on a metal4 trunk over the cells, inside a p-tap ring.

The datasheet is `cace/bias.yaml`. The figures below are from the `make cace` run at the desk on the netlists of this release (CACE 2.13.0, ngspice 45, run folder `RUN_2026-12-22_17-26-47`), at 1.8 V and code 8 unless the row says otherwise, over tt, ss, ff, sf and fs at −40, 27 and 125 °C, with the temperature correction applied.

| Figure | tt 27 °C | Range | Limit |
|---|---|---|---|
| gm(n1)·R_bias, code 0 | 1.1173 | 1.0880 to 1.1389 (−2.6 % to +1.9 %) | ±5 % of tt 27 °C |
| gm(n1)·R_bias, code 8 | 1.1158 | 1.0861 to 1.1379 (−2.7 % to +2.0 %) | ±5 % of tt 27 °C |
| gm(n1)·R_bias, code 15 | 1.1143 | 1.0843 to 1.1368 (−2.7 % to +2.0 %) | ±5 % of tt 27 °C |
| I(n1), code 0 | 210.8 nA | 163.8 to 273.8 nA | |
| I(n1), code 8 | 236.8 nA | 184.4 to 307.2 nA | |
| I(n1), code 15 | 264.3 nA | 206.4 to 341.6 nA | |
| Supply current | 0.593 µA | 0.439 to 0.839 µA | at most 3 µA |
| Supply current at 1.62 V, 1.98 V | 0.505, 0.723 µA | 0.372 to 1.000 µA | |
| Change of supply current, 1.62 V to 1.98 V | 0.218 µA | 0.163 to 0.288 µA | |
| Start-up, supply ramp of 1 µs from 0 V | 3.96 µs | 3.08 to 4.74 µs | starts |
| Start-up, supply ramp of 1 ms from 0 V | 956 µs | 942 to 965 µs | starts |

The start-up time is when I(n1) enters and stays within 1 % of its operating point, from a transient in which every node starts at 0 V. The bench sets no node guess, because under `uic` ngspice takes a `.nodeset` as the initial value, which gave earlier runs a start from `vbn` at 0.5 V. With the slow ramp the current follows the supply, so the time mostly measures the ramp. The weak-inversion expression of the thesis "A power-efficient Delta-Sigma ADC with a passive input stage for audio applications", Section 4.3.1, Equation 4.4, gives ln(4)/n = 0.990 for n = 1.4, and the test `test_bias.py` requires the simulated 1.1158 within a factor of 0.7 to 1.4 of it. Without the start-up devices the core stays dead at tt 27 °C from a zero initial condition, which the test applies as a patch to a copy of the schematic (`tests/faults/bias_no_startup.patch`).

### OTA

`ota` is the loop filter's transconductor: a tail-resistor-linearised pseudo-differential nfet pair with nfet and pfet cascodes, whose tail node is held by a replica loop, and a two-pair CMFB. Each input device is four 10 µm by 4 µm units in weak inversion (`pair_ota_in`), and both sides share the common source node `sp`, which reaches the tail node `t` through R_tail of 26.8 kΩ (`ota_rtail`). For exponential devices the third-order term of the differential current cancels when 2·R_tail·I0 = U_T/2 (I0 the current of one side). The source voltage acts on the current with 1/U_T, not with 1/(n·U_T) as the gate voltage does, so R_tail = U_T/(4·I0), the thesis's Equation 4.3 with n = 1, about 23 kΩ at 283 nA; the drawn value is the optimum of a sweep of R_tail for HD3 at tt and 27 °C. R_tail and I0 both follow R_bias, so the cancellation holds over corners and temperature.

The pair's current does not follow the input common mode. A replica of the pair (five 4.36 µm by 4 µm units, `ota_nrep`) sits on its own tail resistor of 5·R_tail above `t`, with its gate on `cmi`, the input common mode taken through two 5 MΩ `res_xhigh_po` resistors from `inp` and `inn` (`ota_rx`). It is fed by four bias pfet units, two in series twice (`ota_pb`), which carry the current of one unit, and an nfet sink of three long units in series, driven from the replica's drain `dr`, holds `t` where the replica carries exactly that current. The pair then carries 40/21.8 of it, about 283 nA a side, and Gm follows 1/R_bias through `gm_trim`. About 0.5 pF of nfet gate capacitance on `dr` (`ota_ncap`) compensates this loop. The nfet cascode gate `vcn` sits one diode and 1.67 MΩ of `res_xhigh_po` above `t`, so the input devices keep about 0.1 V of drain-source voltage at every corner, temperature and input common mode. The pfet loads are a fixed part (0.5 µm by 16 µm units, mirrored 2 to 3 from a diode fed by one `vbn` unit, `ota_load`) and a controlled part (`ota_cmp`) driven from the CMFB's diode `ctl`. The CMFB compares each output with `cmi` in a pair of 0.42 µm by 4 µm nfets (`ota_cms`), so the output common mode follows the input common mode, and its reference-side currents set `ctl`. The pfet cascode gate `vcp` comes from a diode of one long unit over two in parallel (`ota_pdi`).

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `inp`, `inn` | input | the `vx` nodes; each sees 5 MΩ to the input common mode through the replica's sense resistors, which the loop filter must count in R_P |
| `outp`, `outn` | output | the `vy` nodes; `inp` drives `outn`, so the OTA inverts, and the loop filter's C3 runs from each input to the output of the same sign |
| `vbn`, `vbp` | input | the gates of the `bias` block |

The layout is 89.24 µm by 94.18 µm (8,404.6 µm², `make layouts`): the nfet cells in the left column, the folded `ota_rx` with `ota_rtail` and `ota_ncap` at the bottom of the right column, and the n-well cells together above them, inside one p-tap ring. To save area, the cells `ota_load`, `ota_cmp`, `ota_pb`, `ota_pdi` and `ota_ncap` have no dummy units, which weakens the edge matching of the loads and the feeds.

The datasheet is `cace/ota.yaml`, run by `make check`, with four templates in `cace/templates/`: `ota_dc.sch`, `ota_tail.sch` and `ota_cmfb.sch` (the two loops broken in `.ac`, from copies of the netlist that `benches/loopbreak.py` writes from `cace/ota_tail.loopbreak` and `cace/ota_cmfb.loopbreak`) and `ota_noise.sch`. `ota_dc.sch` walks one DC sweep from the operating point at code 8 for Gm, HD3 and the output resistance about rest, and then runs one transient from the operating point at rest, with a hold of 100 µs before each reading, for Gm at both ends of the input common-mode range, the output resistance and output common mode with the outputs 200 mV and 400 mV apart each way, and Gm at codes 15 and 0. The transient is there because under the compatibility mode that CACE writes into its run folders (`ngbehavior=hsa`) ngspice's DC sweeps and fresh operating points at cold corners land on a second solution of the circuit's equations, with the tail node at −0.72 V, `dr` at the rail and mA flowing round the `res_xhigh_po` strips of `ota_rx`, while a transient follows the circuit's own point. Every bench includes the bias block at code 8 and the loop filter's load (R2 = 40.8 MΩ and C2 = 474 fF floating, C3,D = 574 fF from each output to its input), and the loop benches feed the inputs through R_IN and R_DAC in parallel with C1 across them. The noise bench refers the OTA's differential input noise to the modulator input with the sizing study's transfer 2·(1 + s·τ1)/(1 + s·τ2), τ1 = (C1 + C3)·R_P and τ2 = C3/Gm, and splits it into a white part (the density at 1 MHz over the band) and the rest. The figures below are from the CACE run `RUN_2026-12-22_17-28-28` of `make cace` at the desk (CACE 2.13.0, ngspice 45, four jobs), over tt, ss, ff, sf and fs at −40, 27 and 125 °C with the temperature correction applied, at code 8 and an input common mode of 0.9 V unless the row says otherwise. Two results miss their limits and are listed in `signoff/pending`: the thermal noise (`miss:cace:ota:noise_thermal`) and the output common mode over the swing (`miss:cace:ota:vocm_swing`).

| Figure | tt 27 °C | Range | Limit |
|---|---|---|---|
| Gm of each side, code 8 | 6.800 µS | 6.054 to 7.216 µS | 6.467 to 6.866 µS at tt 27 °C |
| Gm, codes 0 and 15 | 6.066, 7.562 µS | 5.345 to 6.457, 6.771 to 8.009 µS | rises with the code |
| Gm·R_bias, code 8 | 1.355 | 1.318 to 1.375 (−2.7 % to +1.5 %) | ±5 % of tt 27 °C |
| Gm change, input common mode 0.875 and 0.925 V | −0.20 %, +0.17 % | −0.34 % to +0.40 % | ±3 % |
| Output common mode at rest | 0.899 V | 0.872 to 0.925 V | 0.85 to 0.95 V |
| Output common mode over ±200 mV a side, farthest from 0.9 V | 0.873 V | 0.741 to 0.998 V | 0.85 to 0.95 V (missed) |
| Output resistance of each side, over ±200 mV a side | 1,254 MΩ | 647 to 1,986 MΩ | at least 408 MΩ |
| Output resistance of each side, about rest | 1,982 MΩ | 1,059 to 2,210 MΩ | at least 408 MΩ |
| HD3 at 10 mV peak | −98.2 dBc | −114.4 to −90.8 dBc | below −70 dBc at tt 27 °C |
| HD3 with the tail resistors shorted | −64.7 dBc | −69.7 to −61.2 dBc | above HD3 with them |
| Supply current of the OTA and its CMFB | 1.72 µA | 1.33 to 2.23 µA | at most 6 µA at tt 27 °C |
| Replica loop, phase margin and unity gain | 88.4°, 391 kHz | 81.5° to 104.0°, 271 to 439 kHz | at least 60° |
| CMFB loop, phase margin and unity gain | 68.9°, 175 kHz | 64.9° to 76.1°, 137 to 198 kHz | at least 60° |
| Input noise at 1 kHz and 100 kHz | 158.7, 90.0 nV/√Hz | 138.4 to 185.4, 75.0 to 111.6 nV/√Hz | |
| Input noise, 20 Hz to 20 kHz | 16.9 µV rms | 14.5 to 20.1 µV rms | |
| Thermal part at the modulator input | 93.0 dB below full scale | 90.9 to 94.5 dB | at least 98 dB (missed) |
| Flicker part at the modulator input | 95.1 dB below full scale | 94.0 to 96.2 dB | at least 92 dB |

The output common mode moves with the swing because the CMFB's sense pairs leave their range at 100 to 200 mV a side and the tails of the CMFB follow the bias unit while the pair's current follows the replica, so the share of the tail current that the loads need changes with temperature (41 % to 63 % on the `ctl` side at rest, read at the desk from the operating points). At the sizing study's largest `vy` of 220 mV between the outputs at 0 dBFS (110 mV a side) it lies 3 mV below 0.9 V at tt 27 °C and 63 mV below it at fs −40 °C (the readings at 190 mV apart in the same run). With 40 mismatch samples at tt and 27 °C, the `ota` bench of `signoff` reads an input offset sigma of 1.24 mV and a Gm sigma of 0.24 µS on the schematic (`signoff sim signoff/bamres.toml ota --schematic` at the desk).

The thermal part of the noise misses the plan's budget of 98 dB: at 1 MHz the input pair gives 77 % of it and the pfet loads 21 %, and with 6.67 µS a side the input pair's shot noise alone leaves about 96 dB, so the budget needs about twice the Gm from the sizing study. The three attempts on copies of the netlist are in the row `miss:cace:ota:noise_thermal`. The total OTA noise still leaves the study's DR estimate above the specification. The hand check of `benches/tests/test_ota_curve.py` takes Gm = I0/(n·U_T) with I0 = 40/21.8 of one bias pfet unit (118 nA) and n = 1.5, 5.58 µS against the simulated value, and `benches/tests/test_ota_datasheet.py` compares the walk's Gm and HD3 at tt and 27 °C with a plain DC sweep (`benches/ota_curve.py`) and the bench's noise transfer with the sizing study's MNA solution.

    python -m benches.ota_curve --corner ss_hot --out build/ota_curve_ss_hot.txt

writes the large-signal curve of the extracted OTA with its bias (from the last `signoff` run, `build/signoff/bamres/netlists/`) at a corner of the specification, the output short-circuit current against a differential input from −50 to +50 mV in 0.5 mV steps, for the behavioural loop. It fails with one line where the simulation fails or the curve is not monotonic.

### Comparator

`comparator` is a StrongARM latch that decides on every rising edge of `clk`, followed by two inverters and a NOR SR latch. q is high after a decision with `inp` above `inn`, and q and qb each drive the retiming flip-flop of one DAC side. The input pair is four 4 µm by 0.15 µm units a side in one row (`cmp_nin`), on a clocked tail of two 4.2 µm by 0.15 µm nfets (`cmp_tail`). The cross-coupled nfets are 1.68 µm and the pfets 3.36 µm wide, and the output inverters' pfets are three times as wide as their nfets, so that the output that wins rises early. The inverters stay in the same state while the latch precharges, so both latch outputs see the same load whatever the SR latch holds. Without them the state-dependent gate capacitance of a NAND latch on the outputs moved the trip point by more than 3 mV in a first version.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.8 V and ground |
| `inp`, `inn` | input | `vy` of the two sides, common mode about 0.9 V |
| `clk` | input | 20.48 MHz, decides on the rising edge |
| `q`, `qb` | output | decision and its complement, each to one flip-flop of the DAC |

The datasheet is `cace/comparator.yaml`, with three templates in `cace/templates/`. Every template includes the netlist that `signoff extract` writes from the layout, which `cace/comparator.uses` names, so every figure of the datasheet is one of the extracted comparator. CACE's summary still says "netlist source: schematic", because the templates include that netlist themselves.

`comparator_tran.sch` includes the bench `comparator` of `signoff` (`benches/decks/comparator.sp`), so both measure one way, and adds the datasheet's derived figures. The bench drives `clk` through one `sky130_fd_sc_hd__clkbuf_2`, loads each output with one `sky130_fd_sc_hd__dfxbp_1` clocked 4 ns after the comparator, and feeds the inputs through 1 kΩ with C3 (574 fF) from each input to ground and C2 (474 fF) across them. It first finds the trip point over 15 decisions in a row, moving the input against each decision by half its last step, and then flips the sign of the input about the trip point before each edge, from 10 mV down to 10 µV in decades. It times each decision from `clk` at the comparator's pin to the later of q and qb at mid-rail, integrates the input sources' current while the clock is high for the kickback, and averages the supply current of the comparator alone. The trip point is known to about 1 µV, so no smaller input is simulated. The regeneration time constant is the slope of the delay against ln(1/v) over 1 mV, 100 µV and 10 µV, and the delays at 10 nV, 1 nV and the smallest input that must be resolved follow from it, on the assumption that the latch stays linear below 10 µV. The transient takes steps of at most 50 ps, to hold the time of CI. At 5 ps, desk runs of the bench `comparator` of `signoff` read 44.3 ps and 1.245 ns at v_min at tt 27 °C against 40.5 ps and 1.183 ns, and 2.319 ns at ss −40 °C against 2.322 ns, so the time constants of the faster corners read up to about 9 % short, while the slowest corner, which sets the row, holds.

That smallest input comes from the DR row. A decision still open at the retiming edge can leave both flip-flops with one value, and the DAC then gives zero for a period, an error of the full DAC step that bypasses the noise shaping (finding B2 of the plan's review). At a rate r of such periods the error lies OSR/(2r) below full scale, which must be 10 dB under the DR row of 80 dB, so r ≤ 2.56·10⁻⁷. With `vy` gaussian of the sizing study's rms at −6 dBFS (2.08 mV) the density at zero is 192 per volt, and r = 2·v_min·192 V⁻¹ gives v_min = 0.67 nV. The retiming edge is planned 4.0 ns after the clock edge, which leaves 1 ns of the study's 5 ns of excess loop delay to the flip-flop and the DAC inverter, and the flip-flop needs 0.6 ns of set-up (the largest entry of the kit's Liberty table of `dfxbp_1` at ss, −40 °C and 1.76 V), so the delay at v_min is held to 3.4 ns. `dac` and `clockgen` must measure both figures (`plan:block:dac`, `plan:block:clockgen`).

`comparator_noise.sch` measures the input-referred noise by the fraction of ones against a DC input (the thesis, Section 4.4), over 200 decisions at 100 MHz at five inputs about the trip point, fitted to a gaussian distribution function. It finds the trip point first, over 17 noiseless decisions in a row, and writes no result where the fraction of ones does not cross one half over the five inputs. ngspice adds no device noise in a transient, so the bench places sources sized from a device estimate: a random charge of kT/C_p on each integration node at the end of its precharge, and a white voltage of 4kT/gm over 5 GHz in series with each input gate. C_p comes from an `.ac` of the precharged node, and the integration gain A and time T from a noiseless decision at 1 mV, so that gm = A·C_p/T. The hand figure is kT/C_p·(4/A + 2/A²), and the fit must lie within a factor of 2 of it. The result is an estimate, held to a tenth of the study's largest change of `vy` in one clock period at −6 dBFS (5.36 mV). `comparator_offset.sch` finds the offset of 40 mismatch samples (seeds 1 to 40, the kit's `tt_mm` section) by bisection.

The figures below are from the CACE run `RUN_2026-12-23_07-52-57` of `make cace` at the desk (CACE 2.13.0, ngspice 45, six jobs) on the extracted netlist of this release, over tt, ss and ff at −40, 27 and 125 °C for the decision figures, and at tt 27 °C, ss 125 °C and ff −40 °C for the noise.

| Figure | tt 27 °C | Range | Limit |
|---|---|---|---|
| Decision delay at 10 mV, 1 mV | 0.515, 0.607 ns | 0.418 to 0.672, 0.498 to 0.855 ns | |
| Decision delay at 100 µV, 10 µV | 0.701, 0.794 ns | 0.570 to 1.084, 0.642 to 1.329 ns | |
| Decision delay at 10 nV, 1 nV (from the fit) | 1.074, 1.167 ns | 0.857 to 2.040, 0.927 to 2.277 ns | |
| Regeneration time constant | 40.5 ps | 30.7 to 103.0 ps | |
| Decision delay at v_min = 0.67 nV | 1.183 ns | 0.940 to 2.319 ns (ss −40 °C) | at most 3.4 ns |
| Kickback, common, at 10 mV and 10 µV | −13.6 fC | −15.5 to −12.2 fC | |
| Kickback, differential, at 10 mV | 0.064 fC | 0.060 to 0.068 fC | at most 2 fC |
| Kickback, differential, at 10 µV | 0.027 fC | 0.025 to 0.027 fC | at most 2 fC |
| Supply current at 20.48 MHz | 4.55 µA | 4.24 to 5.84 µA | at most 8 µA |
| Input-referred noise, estimate | 167 µV (hand 242 µV) | 212 µV at ss 125 °C (hand 286 µV), 147 µV at ff −40 °C (hand 253 µV) | at most 536 µV, within 0.5 to 2 of the hand figure |
| Offset sigma and mean, 40 samples at tt 27 °C | 4.71 mV, 0.28 mV | | printed |

The kick is the charge that the comparator puts on `vy`, negative when it draws charge from it. The differential part stays small because both integration nodes fall to ground in every decision and each input couples alike to its own integration node. In a loop of 512 times oversampling the offset acts at the comparator, after the loop filter's gain, so the datasheet only prints it.

The layout is 28.52 µm by 35.02 µm (998.8 µm², `make layouts`): `cmp_nin` and `cmp_tail` along the bottom, `cmp_ppre`, `cmp_nx` and `cmp_nlat` above them, and `cmp_px` over `cmp_nx` with `cmp_plat` over `cmp_nlat`, inside one p-tap ring. The inputs rise in stacks over the pair to metal4. p and r each rise from the pair's bottom channel on metal3 across both input tracks to `cmp_nx`, and run on metal4 of equal length to `cmp_ppre`. on and op rise side by side from `cmp_nx` to `cmp_px` and reach `cmp_ppre` on metal4, and onb and opb run from `cmp_nx` and `cmp_px` to the SR latch. In the netlist that `signoff extract signoff/bamres.toml comparator` writes at the desk for this layout, the wiring adds 12.3 and 11.3 fF to p and r and 12.6 and 11.9 fF to on and op, with 5.1 fF between on and op, and `inp` couples 0.39 fF to p against 0.40 fF from `inn` to r. The remaining imbalance gives a trip point of +1.0 to +1.4 mV over the 15 conditions of a desk run of `signoff sim signoff/bamres.toml comparator`, which the datasheet's benches find and take the input about.

`benches/tests/test_comparator.py` compares the fitted time constant at tt 27 °C with C/gm of the cross-coupled pair at its metastable point (42.5 ps from gm = 695 µS and C = 29.6 fF against 40.5 ps, a ratio of 0.95), v_min with the derivation above, the delay at 10 mV with one decision from the operating point (0.494 ns against 0.515 ns), and the common kick with the step that it leaves on 10 pF in series with each input (−14.7 fC against −13.6 fC), all on the extracted netlist. It also runs the bench `comparator` of `signoff` on a behavioural comparator of known regeneration (`tests/cases/comparator_model.sp`, τ = 200 ps), once with qb and once with q as the later output and with the larger differential kick on either sign, against the delays, time constant, kick and supply current worked out by hand (0.469 ns at 10 mV, 1.873 ns at 10 µV, 204.4 ps and 3.838 ns at v_min against 0.470, 1.865 ns, 203.1 ps and 3.818 ns, and 1.5 fC), and once with its outputs swapped, which must print no figure.

## Sizing study

`make sizing` runs the study of the loop filter in `sizing/` with the venv's Python. It writes `doc/sizing.md` and the parameter files of `mim_c1`, `mim_c2`, `mim_c3`, `res_in_dac` and `res_r2`, each of which says that it is generated. Change the study, not those files, and commit what it writes. `make test` fails where the committed files differ from what the study writes.

The study solves the single-ended filter by MNA for its values, runs the ideal modulator in time for the swings and the quantisation noise, takes the OTA's noise from ngspice `.noise` runs of its devices on the kit's combined library, reads the resistor and MIM cards from the kit, and plans every candidate's cells with the primitives to get its area. It then keeps the smallest candidate that meets every budget. Its choices, each argued in `doc/sizing.md`:

- R_IN, R_DAC and R_bias are drawn in `res_high_po` and R2 in `res_xhigh_po`. With the 27 °C trim held, f0 then stays within −7.1 % and +10.7 % over −40 to 125 °C at every R and C corner, where `res_xhigh_po` throughout would drift by −16.3 % and +30.0 %.
- The loop filter has no C trim bank. f0 is trimmed by the R2 chain (`r2_trim`, 32 codes) and Q by the OTA's transconductance (`gm_trim`, 16 codes).
- The filter's values are R_IN = R_DAC = 600 kΩ on each side, R2 = 40 MΩ floating, C1 = 10.2 pF, C2 = 474 fF and C3,D = 574 fF on each side, and 6.67 µS of transconductance on each side, for f0 = 11.55 kHz and Q = 1.00. The study estimates a worst DR of 87.6 dB at 125 °C, and 0.029 mm² for the modulator.
- The OTA must have an output resistance of at least 1 GΩ on each side, so its input pair must be cascoded. Finding F1 of the design review gives the reason.

The figures are those of an ideal model with the ngspice noise of single devices. They are the budgets of the blocks, not measurements of them, and the loop filter's benches (`plan:block:loopfilter`, `plan:cace:loopfilter`) will measure them.

## Tests

`make test` runs the tcltest suites of `tests/unit` with `tclsh`. Some of them start Magic, one reads the built GDS files with KLayout from the venv, and some run ngspice on the kit's combined library, one thread each, in folders under `build/test-ngspice`. The suites print each test as it passes and end with a line `N passed, N failed`. Test inputs that the project writes are in `tests/cases`.

At the same time, on the second core, `make test` runs the tests of the sizing study in `sizing/tests` and of the benches in `benches/tests` with pytest from the venv. They check the kit readers against small copies of the kit's files, the MNA solver and the loop against hand calculations, the noise runs against the weak-inversion floor, each budget just inside and just past its limit, and that the committed generated files equal what `make sizing` writes. The bench tests check the temperature correction against the card in ngspice, the CACE post-check against small result files (with listed misses and relative limits), the bias against its hand calculation, that the bias stays dead without its start-up devices, the loop break of `benches/loopbreak.py`, the OTA curve command against wrong inputs and its Gm against a hand calculation, and the OTA datasheet's noise transfer against the sizing study, its Gm and HD3 against a plain DC sweep, and its output resistance and output common mode over the swing against a DC sweep of the outputs apart. The tests of the comparator's datasheet and of its sign-off bench are described under Comparator.

A test whose case is a known miss is listed in `signoff/pending` as `miss:NAME`. It passes while its case fails and prints the miss, and it fails once its case passes, so that you drop the row.

## Sign-off

`signoff/bamres.toml` lists the cells and the planted faults, and it includes `signoff/bamres.limits.toml`, the specification table with its corners. That file is a locked copy, and you refresh it at a desk with `make lock`. CI never reaches outside the repository, and `signoff run` compares the copy with the lock where the lock is present.

`signoff/pending` is the one list of what is open: specification rows not met yet, parts not built yet (`plan:` rows), and known misses of the project's own tests (`miss:` rows). A datasheet result that misses its limit after three recorded attempts stands there as `miss:cace:BLOCK:RESULT`, and `make cace` prints it and goes on. A row is removed as soon as nothing fails under it.

The bench `ota` (`benches/decks/ota_offset.sp`) runs the OTA with its bias at code 8 and prints its input offset `offset_mv`, its Gm `gm_us` and its supply current `idd_ua`. At 40 mismatch samples with fixed seeds it measures the stretch row `ota_offset_sigma`.

The bench `comparator` (`benches/decks/comparator.sp`) runs the extracted comparator with its clock buffer, flip-flop loads and input network, finds the trip point and measures a sequence of inputs about it (see Comparator). The datasheet's decision template includes it. It prints `delay_10m_ns`, `delay_10u_ns`, `tau_ps`, `delay_min_ns`, `kick_diff_fc`, `kick_common_fc`, `trip_mv` and `idd_ua`, and it prints nothing where a node leaves −0.6 V to 2.4 V or a decision goes the wrong way. The rows `comparator_delay_min` (at most 3.4 ns) and `comparator_kick_diff` (at most 2 fC) judge it at every corner at −40, 27 and 125 °C.

| Planted fault | Patch | Must fail |
|---|---|---|
| `mim_spacing` | `tests/faults/mim_spacing.patch`, units on a shared plate 0.70 µm apart | `drc` |
| `trim_msb_open` | `tests/faults/trim_msb_open.patch`, the MSB bus of `cap_trim_series` left off its channel in the layout | `lvs` of `cap_trim_series` |
| `ring_gap_full` | `tests/faults/ring_gap_full.patch`, every tap ring cut through in tap, contact and li | `make check-rings` |
| `ring_gap_diffusion` | `tests/faults/ring_gap_diffusion.patch`, every tap ring's diffusion cut under a continuous li strap | `make check-rings` |
| `ring_gap_nwell` | `tests/faults/ring_gap_nwell.patch`, the n-well of every deep n-well ring cut | `make check-rings` |

The design review of the plan, of the sizing change and of the OTA change, with the test or run that covers each finding, is in `doc/design_review.rst`.
