<!-- ---------------------------------------------------------------------
  README.md  onager analog layout primitives
---------------------------------------------------------------------- -->

# onager

onager is a Python library of kit-aware analog layout primitives drawn with
klayout.db. One Python call gives the same matched structure on SKY130
(sky130A) and on IHP SG13G2. Each primitive returns a cell that holds its
layout, a SPICE subcircuit with the kit's device names, its pins and its
matching intent. The library also carries the ngspice testbenches of its
test cells and the class AB folded-cascode OTA that it was built to draw.

## 1 Set-up

On a fresh machine with the open PDKs under `$PDK_ROOT`, three commands build
the test cells of both kits and pass the tests.

```sh
make cells KIT=sky130
make cells KIT=ihp-sg13g2
make test
```

The first of them makes a Python environment in `build/venv` with the
package, its `onager` command and pytest. The cells land in
`build/KIT/cells/` as `.gds`, `.spice` and `.json` files.

## 2 Use

The calls below draw an interdigitated pair, a mirror with a guard ring, a
pair of matched MIM capacitors and the OTA's pseudo-resistors on SG13G2, and
write the pair's three views.
The same calls with SKY130 devices draw the same structures on SKY130.

```python
from onager import Kit, mirror, diff_pair, guard_ring, mim_array, pseudo_resistor

k = Kit("ihp-sg13g2")
p = diff_pair(k, dev="sg13_lv_pmos", w=2.0, l=0.5, fingers=8, pattern="ABBA", dummies=1)
m = mirror(k, dev="sg13_lv_nmos", ratio="1:4:4", l=1.0, ring="ptap")
c = mim_array(k, dev="cap_cmim", w=18.0, l=18.0, ratio="1:1", units=4)
r = pseudo_resistor(k, dev="sg13_lv_pmos", gate="separate", pair=True, replica=True)
p.write("build/pair")        # pair.gds, pair.spice, pair.json
```

The command `onager cell` is a thin front end over the same calls. The line
below draws a PMOS mirror on SKY130 and writes `build/mir.gds` with its
`.spice` and `.json` beside it. A bad argument prints one line that names
it and the values it may take, exits with code 2 and writes no file.

```sh
onager cell mirror --kit sky130 --dev pfet_01v8_lvt --l 0.5 --ratio 1:2:2 -o build/mir.gds
```

The public names are listed in the table below, with their defaults where
one applies.

| Name | Result |
|---|---|
| `Kit(name)` | the kit table of `onager/kits/NAME.toml`, with layers, rules and devices |
| `mirror(k, dev, ratio="1:4:4", l=1.0, w=1.0, fingers=1, rows=2, dummies=1, ring="body")` | a common-centroid current mirror |
| `guard_ring(k, box, kind="ptap", net="vss")` | a closed contacted `ptap` or `ntap` ring around a box in um |
| `diff_pair(k, dev, w=1.0, l=0.5, fingers=2, pattern="ABBA", dummies=1, ring="body", split=False, followers=0, bulk="rail")` | a differential pair, or with followers the FVF input quad |
| `transistors(k, dev, w, l, pattern, nets, dummies=1, ring=None)` | one row of fingers on shared diffusion |
| `mim_array(k, dev, w, l, ratio="1:1", units=2, dummies=1, dummy_net="vss", ring=None)` | unit MIM capacitors of w by l um in a common-centroid grid with a ring of dummy units |
| `pseudo_resistor(k, dev, w=None, l=None, gate="mid", pair=False, replica=False, dummies=0, ring="body")` | the symmetric pseudo-resistor of the quasi-floating gates, two PMOS in anti-series in a well of their own |
| `cell.write(stem)` | `STEM.gds`, `STEM.spice` and `STEM.json` in an existing folder, all three or none |

The `ring` argument takes `"body"`, the device's own body ring (`ptap`
around NMOS and `ntap` around PMOS), the name of that ring, or `None` for
no ring. Without a ring the drawer places tap strips below, above and,
where needed, between the rows, so that every diffusion lies within the
kit's latch-up distance of a tap (LU.2 and LU.3 on SKY130, LU.a and LU.b
on SG13G2). A finger too
wide for any such strip is refused with the widest that fits. The end
dummies are shorted devices wherever the row allows, and `STEM.json`
lists every dummy finger with the subcircuit instance that it stays as,
if any.

The pair takes `fingers` fingers for each of its devices A and B, laid out
by one of the patterns `ABBA`, `ABAB` or the two-row `ABBA/BAAB`. Its ports
are listed in the table below.

| Form | Ports |
|---|---|
| common source (`split=False`) | `da db ga gb s` and the body rail |
| split source (`split=True`) | `da db ga gb sa sb` and the body rail |
| split source with `followers=N` | `da db dc dd ga gb sa sb` and the body rail |

The split form breaks the diffusion between the two source nets, as the
OTA's M1 and M2 need, since each sits at the other input's FVF node. With
followers it adds C (gate `ga`, source `sb`) and D (gate `gb`, source `sa`)
of N fingers each, and draws the quad in two rows, the second turned by 180
degrees, so that A with B and C with D share their centroids. With
`bulk="source"` each PMOS has its bulk on its source, the devices of each
source net sit in n-wells of their own with their own taps, and `ring="body"`
then draws a `ptap` ring on `vss` around them. `ABAB` in one row
interdigitates without a common centroid, and the cell's JSON names no
centroid group for it.

The MIM array gives capacitor i of the ratio `ratio[i] × units` units, each
a `cap_mim_m3_1` or `cap_cmim` whose plate sides are `w` and `l`. The units
fill a grid in which every unit of a capacitor has a partner of the same
capacitor turned by 180 degrees about the centre, and a capacitor with an
odd count, of which there may be one, takes the centre unit. A ratio that
leaves two odd counts is refused. One ring of dummy units of the same size
surrounds the grid, with both plates of each dummy on `dummy_net`, and
`dummies=0` leaves the ring out. The ports are listed in the table below,
for capacitors A, B and so on.

| Port | Net |
|---|---|
| `ta tb ...` | the top plate of each capacitor, `capm` on SKY130 and `MIM` on SG13G2 |
| `ba bb ...` | the bottom plate of each capacitor, Metal3 on SKY130 and Metal5 on SG13G2 |
| `dummy_net` | both plates of every dummy unit, when the ring is drawn |

Each column of units carries one vertical line on the top metal (Metal4 or
TopMetal1) and one on the metal below the plates (Metal2 or Metal4) for
every capacitor, with a dummy line at both ends of the column, and each line
has vias only on its own net's units. Each line is as narrow as its row of
vias and the metal's width rule allow, and the lines of a column are spread
evenly across the unit, since a line of another net couples to a plate by
the area it covers. The top-plate lines join horizontal buses above the
array and the bottom-plate lines buses below it, all on the plate metal,
with a dummy bus at both ends of each stack. The kit table names this stack
for each MIM device, and every space, via and enclosure comes from the
table by its rule name. The subcircuit has one instance per
unit, top plate first, and leaves out the dummies, whose plates are shorted.
`STEM.json` names each capacitor's units as a centroid group and lists every
dummy unit. The datasheet "MIM arrays on SKY130 and SG13G2" gives the
capacitance of the test cells against the kits' own values, their parasitics
to the substrate and their mismatch.

The pseudo-resistor is the element that both OTA schematics use on each
quasi-floating gate. Device A runs from end `a` to the middle node `mid`
and device B from end `b` to `mid`, both minimum-size unless `w` and `l`
say otherwise, with their bulk and their n-well on `mid`. With `gate="mid"`
their gates sit on `mid` as on SKY130, and with `gate="separate"` they come
out on `gate`, which the replica-biased SG13G2 form drives. `replica=True`
adds the replica diode R from `copy` to `gate` in a well of its own on
`copy`. `pair=True` draws the elements of both gates, with the port
suffixes 1 and 2, side 2 mirrored about the centre so that MR1, MR2 and the
replicas see alike surroundings. The Metal2 bus of each `mid` runs between
the buses of its own `a` and `b`, so that a step on either end couples to
the middle node alike. A `ptap` ring on `vss` surrounds the wells
unless `ring=None`. A finger narrower than a contact with its enclosure,
such as the 0.15 um of the SG13G2 element, gets a contact pad on each
diffusion column, and its gates keep the poly-to-diffusion space from the
pads. The testbench `pseudo` of each primitive configuration prints each
drawn element's current at 0.1 V and 0.3 V either way at seven corners, and
its ratio to the same devices drawn as the schematic draws them at tt.

A bad argument raises `OnagerError` with one line that names the argument
and the values it may take, before any file is written.

## 3 OTA

The class AB folded-cascode OTA lives in `blocks/ota/`. On SKY130 and on
SG13G2 it exists as an xschem schematic with its on-chip bias. On SKY130 it
also has a layout, drawn by `blocks/ota/layout.py` from the library's
primitives with every size read from the committed netlist, and its rows
are judged on its extracted netlist, where the phase margin and the slew
train still miss (`signoff/pending`). The figures hold at 1.8 V, with the
supply, the bias current and the temperature steady since the power-up hold
let go. No supply range is characterised. The commands below build the
netlist and the layout, run the mismatch study and print the sizing
equations beside simulation, for either kit.

```sh
make ota KIT=sky130                             # build/sky130/ota/ota_classab.spice, .gds and .extracted.spice
make ota KIT=ihp-sg13g2                         # build/sg13g2/ota/ota_classab.spice
make mc KIT=sky130 N=300                        # offset and quiescent testbenches, N samples
python3 blocks/ota/sizing.py --kit ihp-sg13g2   # equations and input window, seven corners
```

On SKY130 `make ota` also extracts the layout with Magic through
`blocks/ota/extract.tcl`, one card per finger, and `python -m
onager.extraction` merges the parallel fingers and writes the parasitic
capacitors in order of their nets, as Magic's own order changes from build
to build. Each set that matches one schematic device alone takes that
device's name and its form, of `nf` fingers or of `mult` units, so that
the testbenches' current probes find it and the kit's models see the
schematic's device. `signoff/ota_sky130.toml` names this netlist as the
cell's extraction, and every row runs on it.

The testbenches are plain ngspice decks in `benches/`, with the
kit-specific ones and each kit's input level in `benches/sky130/` and
`benches/sg13g2/`. `signoff/ota_sky130.toml` and `signoff/ota_sg13g2.toml`
run them at every locked corner. The committed netlists
`blocks/ota/KIT/ota_classab.spice` are written by xschem through
`make ota-view`, and sign-off checks that each matches a fresh build. The
symbol `ota_classab.sym` beside each schematic places the OTA in a larger
xschem sheet, with the pins in the order of the subcircuit.

A behavioural model stands in for the transistors in system testbenches.
`blocks/ota/ota_classab_macro.va` holds the transconductance, the DC gain,
a second pole, separate slew currents for each edge, the quiescent current
and the bias input, and `blocks/ota/KIT/ota_classab_macro.spice` gives each
kit's parameters, fitted at tt. `tests/test_macro.py` compiles the model
with openvaf and holds its loop gain, GBW, phase margin, slew rates and
supply current at tt against the transistor figures in
`tests/cases/ota_macro_tt.txt`. The SKY130 figures come from `signoff run
signoff/ota_sky130.toml` on the extracted layout,
`build/sky130/ota/ota_classab.extracted.spice`, so that the model carries
the layout's phase margin. The SG13G2 figures come from
`signoff run signoff/ota_sg13g2.toml` on the schematic netlist,
`build/sg13g2/ota/ota_classab.spice`, as that kit has no layout yet.

```sh
openvaf blocks/ota/ota_classab_macro.va -o build/ota_classab_macro.osdi
```
`doc/ota_sky130_study.rst` and `doc/ota_sg13g2_study.rst` report the
schematics' figures and the runs that made them.

Beside the locked rows, each OTA configuration binds rows of the project's
own at every corner. The range rows read the loop gain, phase margin and
GBW at both end levels of the slew step. The slew-train rows repeat the
slew step as a square wave and read each quasi-floating gate's settled
level and the slew rates there. The power-up rows ramp the supply in 10 us
to 100 ms from all nodes at 0 V, and `bias_ripple` bounds the swing of g11
at rest after each step.

## 4 Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC
decks, Magic extraction with netgen LVS, and the testbenches at every locked
corner on the extracted netlists. Only a last line of `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` leaves rows of `signoff/pending` unmet.

```sh
make signoff KIT=sky130                # signoff run signoff/primitives_sky130.toml
make signoff KIT=ihp-sg13g2            # signoff run signoff/primitives_sg13g2.toml
signoff run signoff/ota_sky130.toml    # after make ota KIT=sky130
signoff run signoff/ota_sg13g2.toml    # after make ota KIT=ihp-sg13g2
```

Beside the locked rows, both primitive configurations hold a stretch row of
the project's own, `cbat_mismatch`, which the capacitor testbench reads on
the C_BAT test cell `mim_cbat`. It bounds the capacitance of A over that of
B within ±0.1% in each of 40 mismatch samples, since the mismatch models of
both kits cover the MIM capacitor.

Magic extracts the SG13G2 layouts with the kit's own tech file, as on
SKY130. `tests/test_magic_sg13g2.py` records this by extracting one drawn
transistor of each oxide and comparing its model, width and length.

`.ci/run` installs what it uses, runs `make test`, builds the cells of both
kits and runs both checkers on each, builds the OTA netlists and the SKY130
OTA layout, runs the two primitive configurations side by side and then
`signoff run` on every other configuration in `signoff/`, and prints
`signoff/pending`.

## 5 Own checkers

Two checkers measure a drawn cell on its GDS against the intent in its
JSON, since RC extraction sees neither a missing guard ring nor a broken
common centroid. Both take the intent from the JSON and every figure from
the layout, print one line per group or ring, and exit with 1 and one line
on a miss or on an input that they can't measure.

```sh
onager check centroid build/sky130/cells/quad_p.gds build/sky130/cells/quad_p.json
onager check rings build/sky130/cells/quad_p.gds build/sky130/cells/quad_p.json
make check KIT=sky130          # every built cell, reports in build/sky130/checks/
```

The centroid checker extracts the MOS gates with klayout.db on the kit's
layers, gives each the group whose gate, drain and source nets it has, and
prints the area-weighted centroid of each group. The groups of each matched
set must agree within 10 nm in x and in y, and each row of a cell drawn with
dummies must end in a dummy at both sides. On a MIM array it takes the units
of the cap layer instead, each with the nets of its top and bottom plates
traced through the kit's stack, and requires the bottom and top rows to hold
dummies only. The ring checker merges the tap
diffusion of each ring's kind, requires one closed loop with exactly one
hole, and requires every gate of the groups that the ring encloses to lie in
that hole.

Both primitive configurations plant three faults, each a patch in
`tests/faults/` that the `[[fault]]` entry applies to a copy of the project.
They are listed in the table below.

| Fault | Patch | Caught by |
|---|---|---|
| `ring_spacing` | moves the right side of every guard ring one grid step inside the diffusion-to-tap space | `drc` |
| `ring_deleted` | takes the ring out of the layout of `mirror_n_w2_f2` | the ring checker |
| `broken_centroid` | draws every pair row as AABB, both rows of the quad alike | the centroid checker on `quad_p` |

Both OTA configurations plant faults in the xschem sheet of their schematic
in the same way, each meant for one spec row, as the table below lists.
Each fault's row alone runs again on the planted copy. On SKY130 the copy's
layout is drawn and extracted again from the planted netlist, and the patch
also moves the groups, lanes or columns of the floorplan that the planted
netlist would not fit otherwise, so the row runs on the planted extraction. On SG13G2 it runs on
the planted schematic.

| Fault | Patch | Caught by |
|---|---|---|
| `cbat_short` | joins each C_BAT's top plate to its bottom plate | `gbw` on SKY130, `qfg_bias` on SG13G2 |
| `qfg_tied` | ties the quasi-floating gates to g11 | `slew_rise` |
| `fvf_widened` | makes the followers M3 and M4 four times wider | `gbw` on SKY130, `pair_current` on SG13G2 |
| `cascode_ring` | widens M11C to 64/1 um on SKY130, where the M11 loop rang on the schematic | not caught on the extraction, where `bias_ripple` reads 0.0003 mV; in `signoff/pending` |

## 6 Build benchmark

`make bench` builds every test cell of both kits, each in a process of its
own, and prints its build time and peak memory beside its share of the drc
and lvs time of the last sign-off report. The report times each check as a
whole, so each cell is given an even share of it. The targets are a build
under 1% of that share and a peak under 200 MB. In the `make bench` run that
followed this release's sign-off runs, every cell peaked between 82 and 91 MB, and the builds
took 4 ms to 200 ms against shares of 0.44 s to 0.48 s, so only one cell of
55 met the time target. About 77 MB of each peak is the interpreter and
klayout alone, and inserting the shapes of a small mirror alone takes some
6 ms in klayout.db.
