<!-- ---------------------------------------------------------------------
  README.md  onager analog layout primitives
---------------------------------------------------------------------- -->

# onager

onager is a Python library of kit-aware analog layout primitives drawn with
klayout.db. One Python call gives the same matched structure on SKY130
(sky130A) and, in a later release, on IHP SG13G2. Each primitive returns a
cell that holds its layout, a SPICE subcircuit with the kit's device names,
its pins and its matching intent. The library also carries the ngspice
testbenches of its test cells and, later, the class AB folded-cascode OTA
that it was built to draw.

## 1 Set-up

On a fresh machine with the open PDKs under `$PDK_ROOT`, two commands build
the test cells of the default kit and pass the tests.

```sh
make cells KIT=sky130
make test
```

The first of them makes a Python environment in `build/venv` with the
package and pytest. The cells land in `build/sky130/cells/` as `.gds`,
`.spice` and `.json` files.

## 2 Use

The calls below draw a mirror with a guard ring and write its three views.

```python
from onager import Kit, mirror

k = Kit("sky130")
m = mirror(k, dev="nfet_01v8", ratio="1:4:4", l=1.0, w=2.0, fingers=2, ring="ptap")
m.write("build/mirror")        # mirror.gds, mirror.spice, mirror.json
```

The public names are listed in the table below, with their defaults where
one applies.

| Name | Result |
|---|---|
| `Kit(name)` | the kit table of `onager/kits/NAME.toml`, with layers, rules and devices |
| `mirror(k, dev, ratio="1:4:4", l=1.0, w=1.0, fingers=1, rows=2, dummies=1, ring="body")` | a common-centroid current mirror |
| `guard_ring(k, box, kind="ptap", net="vss")` | a closed contacted `ptap` or `ntap` ring around a box in um |
| `transistors(k, dev, w, l, pattern, nets, dummies=1, ring=None)` | one row of fingers on shared diffusion |
| `cell.write(stem)` | `STEM.gds`, `STEM.spice` and `STEM.json` in an existing folder, all three or none |

The `ring` argument takes `"body"`, the device's own body ring (`ptap`
around NMOS and `ntap` around PMOS), the name of that ring, or `None` for
no ring. Without a ring the drawer places tap strips below, above and,
where needed, between the rows, so that every diffusion lies within the
kit's latch-up distance of a tap (LU.2 and LU.3 on SKY130). A finger too
wide for any such strip is refused with the widest that fits. The end
dummies are shorted devices wherever the row allows, and `STEM.json`
lists every dummy finger with the subcircuit instance that it stays as,
if any.

A bad argument raises `OnagerError` with one line that names the argument
and the values it may take, before any file is written.

## 3 OTA

The class AB folded-cascode OTA lives in `blocks/ota/`. On SKY130 and on
SG13G2 it exists as an xschem schematic with its on-chip bias, and its
layout comes later. The commands below build its netlist, run the mismatch
study and print the sizing equations beside simulation, for either kit.

```sh
make ota KIT=sky130                             # build/sky130/ota/ota_classab.spice
make ota KIT=ihp-sg13g2                         # build/sg13g2/ota/ota_classab.spice
make mc KIT=sky130 N=300                        # offset and quiescent testbenches, N samples
python3 blocks/ota/sizing.py --kit ihp-sg13g2   # equations and input window, seven corners
```

The testbenches are plain ngspice decks in `benches/`, with the
kit-specific ones and each kit's input level in `benches/sky130/` and
`benches/sg13g2/`. `signoff/ota_sky130.toml` and `signoff/ota_sg13g2.toml`
run them at every locked corner. The committed netlists
`blocks/ota/KIT/ota_classab.spice` are written by xschem through
`make ota-view`, and sign-off checks that each matches a fresh build.
`doc/ota_sky130_study.rst` and `doc/ota_sg13g2_study.rst` report the
schematics' figures and the runs that made them.

## 4 Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC
decks, Magic extraction with netgen LVS, and the testbenches at every locked
corner on the extracted netlists. Only a last line of `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` leaves rows of `signoff/pending` unmet.

```sh
make signoff KIT=sky130                # signoff run signoff/primitives_sky130.toml
signoff run signoff/ota_sky130.toml    # after make ota KIT=sky130
signoff run signoff/ota_sg13g2.toml    # after make ota KIT=ihp-sg13g2
```

`.ci/run` installs what it uses, runs `make test`, builds the cells and the
OTA netlists, runs `signoff run` on every configuration in `signoff/` and
prints `signoff/pending`.
