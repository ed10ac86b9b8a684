.. ------------------------------------------------------------------
.. mim_array.rst  MIM arrays, capacitance, parasitics and mismatch
.. ------------------------------------------------------------------

===============================
MIM arrays on SKY130 and SG13G2
===============================

1 Scope
=======

This datasheet describes the ``mim_array`` primitive and the figures of its
test cells on both kits. The figures come from three runs, each named in the
table that holds its figures.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/primitives_sky130.toml`` and
       ``signoff run signoff/primitives_sg13g2.toml``, both ending
       SIGNOFF PASS
   * - capacitance
     - ``pytest tests/test_capacitor.py -k against_the_kit``, which draws
       ``mim_cbat``, extracts it with ``signoff extract`` and runs the
       capacitor testbench on the extracted netlist with the kit's typical
       models in ngspice
   * - mismatch
     - ``signoff sim signoff/primitives_KIT.toml capacitor --corner tt``,
       40 samples on the extracted netlist

2 Structure
===========

Capacitor i of the ratio takes ``ratio[i] × units`` units of ``w`` by ``l``
um. The units fill a grid as square as their count allows, row by row in
the mirrored order that the mirrors use, so that each unit faces a unit of
its own capacitor across the centre of the array. One ring of dummy units of
the same size surrounds the grid, and both plates of every dummy sit on
``dummy_net``.

Each unit is its cap layer over a bottom plate that encloses it by the
plate enclosure, with a strip along its lower edge for one row of vias down
to the metal below. Each column of units carries one vertical line on the
top metal and one on the metal below for every capacitor, with a dummy line
at both ends. Each line is drawn at the least width that holds its row of
vias and the metal's width rule, and the lines of a column are spread across
the unit with equal gaps of at least the metal's space. A line of another
net under or over a plate couples to it by the area that it covers, so the
gaps take what the lines leave of the unit. A line has vias only on the
units of its own net. The top-plate lines end on buses above the array and
the bottom-plate lines on buses below it, both on the plate metal, and the
columns of the right half take the lines in mirrored order. The dummy lines
on the top metal reach the inner dummy bus below the array as well, which
joins the dummies' two plates.

The layers of each kit are listed below, as the kit tables name them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Role
     - SKY130 ``cap_mim_m3_1``
     - SG13G2 ``cap_cmim``
   * - bottom plate and buses
     - Metal3 (70/20)
     - Metal5 (67/0)
   * - top plate
     - capm (89/44)
     - MIM (36/0)
   * - via on the top plate
     - via3 (70/44)
     - Vmim (129/0)
   * - top-plate lines
     - Metal4 (71/20)
     - TopMetal1 (126/0)
   * - via from a bus to a top-plate line
     - via3 (70/44)
     - TopVia1 (125/0)
   * - via from a plate to its line
     - via2 (69/44)
     - Via4 (66/0)
   * - bottom-plate lines
     - Metal2 (69/20)
     - Metal4 (50/0)

The spaces that set the unit site are listed below for the C_BAT units, in
um, as the drawer takes them from the kit tables.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - SKY130, 10 um units
     - SG13G2, 18 um units
   * - plate enclosure of the cap
     - 0.14 (capm.3)
     - 0.60 (MIM.c)
   * - space between plates
     - 1.20 (capm.2b)
     - 0.60 (M5.f)
   * - via strip below the cap
     - 0.405
     - 0.84
   * - unit pitch in x and y
     - 11.48, 11.745
     - 19.80, 20.04
   * - top-plate line width and least space
     - 0.48, 0.30 (m4.2)
     - 1.64 (TM1.a), 1.64 (TM1.b)
   * - top-plate line gap as drawn
     - 2.69
     - 3.81
   * - bottom-plate line width and least space
     - 0.37, 0.14 (m2.2)
     - 0.29, 0.21 (M4.b)
   * - bottom-plate line gap as drawn
     - 2.84
     - 5.61

The dummy lines at both ends of a column and the dummy buses at both ends of
each bus stack keep the two capacitors of a pair alike. A first SG13G2
drawing, with one dummy bus next to the array and the dummy line at one end
of each column, gave 59.3 fF from ``ta`` to the dummy net and 31.7 fF from
``tb``. The drawing described here gives the two capacitors' plates equal
figures within 0.3 fF on both kits, as section 5 lists.

3 Test cells
============

The test cells of both primitive configurations are listed below. Both are
1:1 or 1:2 arrays with one ring of dummy units, and both pass DRC and LVS
with device sizes on both kits in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 20 19 19

   * - Cell
     - Ratio
     - Units
     - Unit, SKY130 and SG13G2
     - Size on SKY130
     - Size on SG13G2
   * - ``mim_cbat``
     - 1:1
     - 4
     - 10 um, 18 um square
     - 67.68 × 53.02 um
     - 118.20 × 87.73 um
   * - ``mim_ratio_1_2``
     - 1:2
     - 2
     - 5 um, 12 um square
     - 31.20 × 33.02 um
     - 68.40 × 63.73 um

``mim_cbat`` is the OTA's C_BAT pair at its schematic size. Each capacitor is
2 × 2 units of a quarter of the schematic's plate, 20 um square on SKY130
and 36 um square on SG13G2. The extracted cells keep ``parasitics = "c"``,
since they hold no MOS.

LVS matches the layout whether the subcircuit lists the shorted dummy units
or not. With them, netgen matched 24 devices and 5 ports of ``mim_cbat`` on
both kits, and without them 8 devices and 5 ports. The subcircuit leaves
them out, as the mirrors leave out their shorted dummy fingers.

4 Capacitance against the kit
=============================

The hand calculation takes each unit as its area times the kit's area
capacitance plus its perimeter times the kit's perimeter capacitance, at
the drawn sides. On SKY130 these are ``camimc`` = 2.00 fF/um² and
``cpmimc`` = 0.19 fF/um of
``combined/rescap/res_typical__cap_typical__lin.spice``. On SG13G2 they are
``cap_carea`` = 1.5 fF/um² of the ``cap_typ`` section of ``cornerCAP.lib``
and ``CJSW`` = 0.04 fF/um of the ``cmim_core`` model in
``capacitors_mod.lib``, whose subcircuit hands w and l over in um. The
results of the capacitance run are listed below, per capacitor of
``mim_cbat``.

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 22 18

   * - Kit
     - Hand calculation
     - Extracted, A
     - Extracted, B
     - Difference
   * - SKY130
     - 830.4 fF
     - 831.3 fF
     - 831.3 fF
     - +0.11%
   * - SG13G2
     - 1955.5 fF
     - 1956.8 fF
     - 1956.8 fF
     - +0.07%

The extracted figure holds the wiring between the two plates of a capacitor,
7.1 fF on SKY130 and 1.3 fF on SG13G2. The SKY130 model that sign-off
simulates, ``sky130_fd_pr__cap_mim_m3_1`` of
``combined/continuous/models_capacitors.spice``, has no perimeter term and
grows each side by ``sw_cap_mim_dw`` = 0.15 um instead, which gives
824.2 fF for the four units. The test holds both capacitors within 5% of the
hand calculation.

5 Parasitics
============

The extracted parasitics of each plate port of ``mim_cbat`` are listed
below, in fF, from the C lines of the extracted netlist in the capacitance
run. The cell has no substrate tie, so Magic names the substrate
``untied_substrate``. The dummy net ``vss`` shields most of the array from
it, and in a block where ``vss`` is the substrate tie the two columns add.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Port
     - SKY130, substrate
     - SKY130, ``vss``
     - SG13G2, substrate
     - SG13G2, ``vss``
   * - ``ta``
     - 1.17
     - 27.34
     - 6.95
     - 40.58
   * - ``tb``
     - 1.21
     - 27.49
     - 7.07
     - 40.85
   * - ``ba``
     - 14.90
     - 40.14
     - 21.60
     - 65.66
   * - ``bb``
     - 15.05
     - 40.16
     - 21.79
     - 65.44

The same netlists couple the two capacitors with 13.0 fF from ``ta`` to
``tb`` and 24.8 fF from ``ba`` to ``bb`` on SKY130, and with 37.5 fF and
53.0 fF on SG13G2, since the lines of each capacitor pass over and under
the other's units.

An earlier drawing made every line as wide as the plate allowed. It gave
97.4 fF from each bottom plate and 51.5 fF to 52.0 fF from each top plate to
``vss`` on SKY130, and 211.2 fF and 57.3 fF to 57.8 fF on SG13G2, with
28.5 fF and 55.1 fF between the capacitors on SKY130 and 51.8 fF and
152.8 fF on SG13G2. The narrow lines cover less of each plate, which lowers
these figures, but they also leave more of the plates open to the
substrate. Each bottom plate gains 4.4 fF to 4.5 fF to the substrate on
SKY130 and 5.9 fF to 6.0 fF on SG13G2, and each top plate on SG13G2 gains
3.0 fF to 3.1 fF.

6 Mismatch
==========

Both kits' models give the MIM capacitor a mismatch term, and sign-off's
mismatch samples load it, so both configurations carry the row
``cbat_mismatch``. On SKY130 the model scales each unit's capacitance by
``AGAUSS(0, 1, 1) × sw_mm_cmim / sqrt(area)``, with ``sw_mm_cmim`` = 4.7e-3
of ``models_global.spice``, under ``MC_MM_SWITCH``, which the sample header
sets to 1. On SG13G2, ``capacitors_mod_mismatch.lib`` scales ``cmim_core`` by
``1 + (agauss(1, 0.01, 1) − 1) / sqrt(area)``, area in um², and the sample
header loads it through the ``cap_typ_mismatch`` section of
``cornerCAP.lib``. For four units per capacitor these give a ratio sigma of
0.033% on SKY130 and 0.039% on SG13G2.

The mismatch run gave the figures below for the ratio error of A over B in
``mim_cbat``, against the row's bound of ±0.1% in every sample.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Kit
     - Range over 40 samples
     - Sigma
     - Row
   * - SKY130
     - −0.0721% to 0.0584%
     - 0.0308%
     - met
   * - SG13G2
     - −0.0567% to 0.0879%
     - 0.0323%
     - met

7 Refusals
==========

Beside the arguments that every primitive checks, ``mim_array`` refuses a
ratio that leaves more than one capacitor with an odd unit count, a plate
too narrow for the lines of its column (with the least width that holds
them), a unit outside the kit's area bounds (MIM.f and MIM.g on SG13G2), a
dummy net that is a plate port, and any ring, since the array has no
diffusion to tie.
