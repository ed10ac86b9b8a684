.. ------------------------------------------------------------------
.. ota_sky130_study.rst  OTA schematic study on SKY130
.. ------------------------------------------------------------------

=======================================
Class AB OTA on SKY130, schematic study
=======================================

1 Scope
=======

This report settles the circuit of the class AB folded-cascode OTA on SKY130
before any layout is drawn. The circuit is Fig. 4 of "Enhanced Single-Stage
Folded Cascode OTA Suitable for Large Capacitive Loads", drawn in xschem as
``blocks/ota/sky130/ota_classab.sch`` with its on-chip bias and a power-up
hold. Every figure below is simulated on the schematic netlist that
``make ota KIT=sky130`` writes. Nothing here is extracted, because no layout
exists yet.

Four kinds of run made the figures, and each table names its run.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/ota_sky130.toml`` on the committed sources,
       seven corners and 40 mismatch samples where a row asks for them
   * - sizing
     - ``python3 blocks/ota/sizing.py``, which runs ``signoff sim`` on the
       benches ``operating``, ``loop`` and ``step`` at the seven corners
   * - mismatch
     - ``make mc KIT=sky130 N=300``, the offset and quiescent testbenches
       with 300 samples
   * - variant
     - ``signoff sim`` with a configuration that points at a copy of the
       netlist with one change, named in the text

2 Circuit
=========

The topology, device names and budgets follow the architecture plan,
section 4. The input pair is ``pfet_01v8_lvt`` with its bulk at vdd. M5 and
M6 are ``pfet_01v8_hvt``, which widens the input window without a
low-threshold shunt (finding R4). C_BAT is one ``cap_mim_m3_1`` of
20 um × 20 um on each side, 0.81 pF at tt, with its top plate on the
quasi-floating gate. Each pseudo-resistor is a pair of minimum-size
``pfet_01v8`` in anti-series, MR1A and MR1B on the M9 side and MR2A and MR2B
on the M10 side, named as on SG13G2. The drain of the A device is on the
quasi-floating gate and that of the B device on g11, and both have gate,
source and bulk on a middle node of their own, ``mid9`` or ``mid10``.
Whichever way the gate moves against g11, one device of the pair has
V_GS = 0 and sets the current, so the I-V curve is symmetric about zero
(section 12). Each pair sits in an
n-well of its own on its middle node, and no junction on the quasi-floating
gate is biased at rest (finding R1).

The sizes of the signal path are listed below, in um.

.. list-table::
   :header-rows: 1
   :widths: 20 26 12 10 8 24

   * - Devices
     - Model
     - W
     - L
     - nf
     - Role
   * - M1, M2
     - ``pfet_01v8_lvt``
     - 16
     - 0.5
     - 4
     - input pair
   * - M3, M4
     - ``pfet_01v8_lvt``
     - 4
     - 0.5
     - 1
     - FVF followers, n = 4
   * - M5, M6
     - ``pfet_01v8_hvt``
     - 2
     - 2
     - 1
     - FVF shunts
   * - MF3, MF4
     - ``nfet_01v8``
     - 1
     - 2
     - 1
     - FVF sinks, IB/4
   * - M9, M10
     - ``nfet_01v8``
     - 16
     - 0.5
     - 4
     - QFG folding sources, 2 IB
   * - M9C, M10C
     - ``nfet_01v8``
     - 16
     - 0.5
     - 4
     - NMOS cascodes
   * - M7, M8
     - ``pfet_01v8``
     - 48
     - 1
     - 12
     - output sources
   * - M7C, M8C
     - ``pfet_01v8``
     - 8
     - 0.5
     - 2
     - PMOS cascodes
   * - M11, M11C
     - ``nfet_01v8``
     - 8, 16
     - 0.5
     - 2, 4
     - QFG reference at IB
   * - MR1A, MR1B, MR2A, MR2B
     - ``pfet_01v8``
     - 0.42
     - 0.15
     - 1
     - pseudo-resistor pairs

The bias takes the 5 uA at ``ibias`` into MB1 and mirrors IB/4 units to the
FVF sinks, to MB2 and MBP for the PMOS bias ``vbp``, and to the two cascode
generators MBN (``vcn``) and MBPC (``vcp``). MP11 feeds M11 with IB from
``vbp``.

The power-up hold answers case 1 of the second review, and it waits for the
supply to settle. The switches MS1 and MS2 join each quasi-floating gate to
g11 while node ``hold`` is high, through the inverter MPI and MNI that
drives ``por``. A ramp detector holds ``hold`` high while vdd rises. CPOR
hangs from node ``ramp`` to ground, so while vdd rises the diode MPD1 from
vdd carries CPOR times its slope, and MPD2 mirrors ten times that current
into ``hold``. MNT3 sinks a reference current out of ``hold``. Once vdd
stops rising, ``ramp`` creeps up to it and the diode current decays as
C n V_T / t, so ``hold`` falls a few milliseconds after the ramp ends,
whatever its length. The detector trips at about 40 pA of diode current,
and CPOR draws 58 pA at tt from a ramp of 1.8 V in 100 ms. The release
after that ramp against the release after a 10 us ramp puts the margin at
1.25 to 1.7 over the corners. At an operating point no
current flows in MPD1, ``hold`` is at 0 V and the switches are off, so
every other bench sees the bare circuit.

The reference comes from a chain of unit devices of 1 um by 2 um. MNT1
takes IB/4 from ``ibias`` as the bias units do, MPT1 and MPT2 divide it by
40, and MNT2 and MNT3 by 80, which gives IB/12800, 0.39 nA. The units are in
parallel as kit devices with ``mult``, not as fingers, because the kit's
corner models shift the threshold by an amount that scales with the total
width of a device. In a DC run of two mirrors at the seven corners, a diode
of 20 fingers of 0.5/16 um mirrored into one finger read 0.86 to 1.24 times
its ratio, and 20 single units in parallel 1.02 to 1.03 times. At
L = 2 um, 40 units read 1.11 to 1.14 times, the offset being the
drain-induced barrier lowering, which is the same at every corner. The
devices of the hold are listed below, in um.

.. list-table::
   :header-rows: 1
   :widths: 20 26 10 10 8 26

   * - Devices
     - Model
     - W
     - L
     - mult
     - Role
   * - MNT1
     - ``nfet_01v8``
     - 1
     - 2
     - 1
     - reference seed, IB/4
   * - MPT1, MPT2
     - ``pfet_01v8``
     - 1
     - 2
     - 40, 1
     - chain mirror, IB/160
   * - MNT2, MNT3
     - ``nfet_01v8``
     - 1
     - 2
     - 80, 1
     - chain mirror and reference sink
   * - MPD1, MPD2
     - ``pfet_01v8``
     - 0.5
     - 4
     - 1, 10
     - ramp detector and its mirror
   * - CPOR
     - ``cap_mim_m3_1``
     - 40
     - 40
     -
     - detector capacitor, 3.22 pF at tt
   * - MPI, MNI
     - ``pfet_01v8``, ``nfet_01v8``
     - 0.42
     - 4
     - 1
     - inverter to ``por``
   * - MS1, MS2
     - ``pfet_01v8_lvt``
     - 0.42
     - 0.35
     - 1
     - switches, bulk on g11

Two sizes of the kit's models fail in every ngspice run and are avoided. A
multi-finger device with 2 um fingers at L = 2 um stops with a negative
``Dsub`` in the continuous models, and a device at L = 20 um gave no
operating point at ss_cold or ss_hot in the sign-off run. A device of 20
fingers of 0.42 um finds no model at all, because the width per finger
rounds below the 0.42 um edge of the smallest bin.

3 Results on the schematic
==========================

The sign-off run ends SIGNOFF OPEN. Every binding row and every own row of
the power-up hold is met on the schematic at every corner and sample, and
these rows stay open only because the layout is not drawn. The slew-train
rows are met at tt and the three hot corners and read no value at tt_cold,
ss_cold and ff_cold, where their testbench finds no settled level
(section 12). The worst figure of each row is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 18 14 12 26

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
   * - ``dc_gain``
     - at least 60
     - 62.8
     - dB
     - ff_hot
   * - ``gbw``
     - at least 3
     - 5.29
     - MHz
     - ff_hot
   * - ``phase_margin``
     - at least 55
     - 59.0
     - deg
     - ss_cold
   * - ``slew_rise``
     - at least 4
     - 5.10
     - V/us
     - ss_cold
   * - ``slew_fall``
     - at least 4
     - 5.56
     - V/us
     - ff_hot
   * - ``supply_current``
     - at most 60
     - 38.4
     - uA
     - ff_hot
   * - ``supply_current_mc``
     - at most 60
     - 43.8
     - uA
     - ff_cold, sample 20
   * - ``qfg_bias``, ``qfg_bias_mc``
     - within ±10
     - 0.011
     - mV
     - ss_cold, sample 29
   * - ``pair_current`` (own)
     - 2.5 to 7
     - 4.66 to 5.47
     - uA
     - ss_cold, ff_hot
   * - ``branch_current`` (own)
     - at least 2.5
     - 3.94
     - uA
     - ss_cold
   * - ``powerup_release`` (own)
     - 0.1 to 6 after the ramp
     - 0.65 to 5.39
     - ms
     - ff_cold at 100 ms, ss_hot at 10 us
   * - ``powerup_release_mc`` (own)
     - 0.1 to 6 after the ramp
     - 3.01 to 4.75
     - ms
     - tt, 1 ms ramp
   * - ``powerup_qfg`` (own)
     - within ±10
     - 0.052
     - mV
     - ff_cold at 10 ms
   * - ``powerup_supply`` (own)
     - at most 60
     - 38.4
     - uA
     - ff_hot at 10 us

The supply current at tt is 37.1 uA, inside the 48 uA that the plan allows
there. The hold's reference chain adds 1.3 uA of it. The stretch rows of
settling (228 ns rising and 206 ns falling, both at ss_hot), CMRR (82.2 dB), PSRR on vdd (70.0 dB) and on vss (66.3 dB) are
met. The input noise at 1 MHz is 40 nV/rtHz to 57 nV/rtHz. The offset row is
missed, as section 7 explains, and the area row waits for the layout.

The aims of the architecture plan, section 4.2, are met except one. The GBW
is at least 5.29 MHz against the aim of 4.5 MHz. The measured slew is at
least 5.10 V/us, above the bar of 4 V/us with margin, but the true slew from
the release swing is 5.7 V/us to 5.9 V/us (section 5), short of the aim of
6 V/us at every corner. The output must pass the peak current of M9 through
the M7 and M8 mirror on the rising edge, and a wider mirror costs phase
margin at ss_cold, which is already the least at 59°.

4 Input window and step end points
==================================

The sizing run tabulates both FVF bounds at each corner. The ceiling is
where M5 leaves saturation and the floor where M3 does, first from the
operating point and the equations of the plan, then from a DC sweep of the
buffer in the operating bench. The stack floor is V_DS9,sat + V_DS9C,sat.
The table below lists them in V.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 20

   * - Corner
     - Ceiling, equation
     - Ceiling, sweep
     - Floor, equation
     - Floor, sweep
     - Stack floor
   * - tt
     - 0.881
     - 0.943
     - −0.163
     - −0.113
     - 0.120
   * - tt_cold
     - 0.831
     - 0.881
     - −0.332
     - −0.250
     - 0.094
   * - tt_hot
     - 0.957
     - 1.037
     - 0.085
     - 0.021
     - 0.159
   * - ss_cold
     - 0.754
     - 0.790
     - −0.435
     - −0.370
     - 0.094
   * - ss_hot
     - 0.880
     - 0.943
     - −0.020
     - −0.039
     - 0.159
   * - ff_cold
     - 0.907
     - 0.972
     - −0.230
     - −0.157
     - 0.094
   * - ff_hot
     - 1.034
     - 1.130
     - 0.191
     - 0.103
     - 0.158

The ceiling is lowest at ss_cold and the floor highest at ff_hot, as the
plan expected. The common window is 0.103 V to 0.790 V by the sweep and
0.191 V to 0.754 V by the equations, which take the model's V_DSsat and so
lie inside the sweep. The step deck writes its end points as 0.28 V and
0.78 V, inside the swept window at every corner and above the stack floor.
A first choice of 0.30 V to 0.80 V put the top 10 mV above the ss_cold
ceiling. Both choices passed every row, and the lower one raised the least
M7 and M8 current at the top of the step from 3.68 uA to 3.93 uA at
ss_cold.

The step at the two extreme corners of the window is listed below, from the
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14

   * - Figure
     - ss_cold
     - ff_hot
     - Unit
   * - rising slew, 10% to 90%
     - 5.10
     - 6.05
     - V/us
   * - falling slew, 10% to 90%
     - 6.09
     - 5.56
     - V/us
   * - rising settling to 0.1%
     - 215
     - 208
     - ns
   * - falling settling to 0.1%
     - 184
     - 193
     - ns
   * - M1 and M2 current at both step ends
     - 4.66 to 4.74
     - 5.09 to 5.47
     - uA
   * - M7 and M8 current at both step ends
     - 3.94 to 4.78
     - 4.80 to 6.11
     - uA

The ff_hot column moved with the new pseudo-resistor, the falling slew from
5.06 V/us to 5.56 V/us and the rising settling from 171 ns to 208 ns. Its
conductance is half that of the old device, and at ff_hot, where the
corner lies at 7.55 kHz, less of the boost leaks away during the 3 us of
each step. The ss_cold column is unchanged within 1 ns and 0.01 V/us.

5 Equations against simulation
==============================

The sizing run prints the reference's equations beside the simulated
figures at each corner. Its ranges over the seven corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Equation
     - Simulated
     - Unit
   * - α = C_BAT / (C_BAT + C_gs9)
     - 0.956 to 0.968
     - 
     - 
   * - GBW from Gm = 2 gm1 (1 + α gm9/gm6)
     - 8.3 to 11.0
     - 5.3 to 7.4
     - MHz
   * - SR, equation (5)
     - 20.5 to 22.0
     - 5.1 to 6.3
     - V/us
   * - M6 release swing
     - 215 to 305
     - 
     - mV
   * - SR from the release swing
     - 5.7 to 5.9
     - 5.1 to 6.3
     - V/us
   * - 10% to 90% reading from GBW, PM and SR
     - 5.2 to 5.5
     - 5.1 to 6.3
     - V/us
   * - C_L bound, equation (3)
     - 6.8 to 7.4
     - 
     - pF
   * - pseudo-resistor pair, conductance at rest
     - 
     - 1.27e-15 to 3.56e-8
     - S
   * - high-pass corner 1/(2π R (C_BAT + C_gg9))
     - 2.11e-4 to 7.55e3
     - 
     - Hz

Equation (2) reads about 1.5 times the simulated GBW. The gm9 boost only
acts above the pseudo-resistor's corner and below the poles of the FVF
nodes, and the loop gain bends between them. Equation (5) reads four times
the measured slew, because its β ratio is a strong-inversion estimate while
M9 sits near weak inversion with a V_DSsat of 64 mV at tt. The release-swing
form of finding R5 lands within 12% of the measured readings, the widest
gap being the rising edge at ss_cold. The two-pole model of finding R6
predicts the rising reading within 5% at tt, tt_cold, ss_cold and ff_cold,
and within 14% at the three hot corners, where the circuit rises faster
than the model. The model is symmetric, while the circuit falls faster
than it rises at the cold and typical corners. The C_L bound stays under 10 pF, the 2× margin on
20 pF, with C_b = 0 on the schematic. The extracted layout brings the
bottom plate of C_BAT and narrows that margin.

The high-pass corner of the pseudo-resistor spans seven decades over the
corners, from 0.21 mHz at ss_cold to 7.55 kHz at ff_hot, with 5.86 Hz at
tt. The pair conducts half as much as the single device it replaces, so
each corner lies an octave lower than before.

6 Power-up
==========

The supply-ramp testbench ``powerup`` starts every node at 0 V and ramps vdd
to 1.8 V in ``tramp``, with gmin at 1e-18 S. It reads the supply current
7 ms after the end of the ramp and each quasi-floating gate against g11 at
that time or 1 ms after the hold lets go, whichever is later. The release is
timed from the end of the ramp. The rows ``powerup_qfg``,
``powerup_supply`` and ``powerup_release`` run it at ramps of 10 us, 1 ms,
10 ms and 100 ms, and ``powerup_release_mc`` at 1 ms with 40 samples.
Before any hold was drawn, a sign-off run of the 1 ms ramp read −247 mV at
ss_cold, with 8 of 14 values outside ±10 mV, and M9 and M10 nearly off.

The release row asks for 0.1 ms to 6 ms after the ramp. g11 settles within
1 mV of its final level 0.11 us to 0.43 us after a 10 us ramp over the
seven corners, so the lower bound leaves the bias far more time than it
needs, and the upper bound keeps the release ahead of the readings at 7 ms,
so that they see the released circuit with its class AB boost back.

The sign-off run reads the figures below at every corner, new hold and new
pseudo-resistors against the committed circuit before this change. The old
figures come from a variant run of the same testbench on that netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - Old, 10 us and 1 ms
     - Old, 10 ms and 100 ms
     - New, all four ramps
   * - release after the ramp
     - 0.49 to 3.58 ms
     - 1.01 to 50.0 ms early
     - 0.65 to 5.39 ms
   * - gate against g11
     - −0.0001 to 0.147 mV
     - 0 to 193 mV
     - −0.017 to 0.052 mV
   * - supply current
     - 34.6 to 37.2 uA
     - 35.6 to 244 uA
     - 35.7 to 38.4 uA

The old hold let go before the end of every 10 ms and 100 ms ramp, and at
tt, tt_cold, ss_cold and ff_cold the gates stayed 24 mV to 193 mV above g11,
with up to 244 uA in the supply at tt_cold after a 10 ms ramp. The hot
corners hid the fault, because the old pseudo-resistor there conducts fast
enough in its forward direction to pull the gates back. The new hold lets
go 3.19 ms (ff_cold) to 5.39 ms (ss_hot) after a 10 us ramp and 0.65 ms
(ff_cold) to 2.19 ms (ss_hot) after a 100 ms ramp, and 3.01 ms to 4.75 ms
after a 1 ms ramp over 40 samples at tt. The release is latest after the
fastest ramp, where the detector's diode starts from a large current and
decays longest, and earliest after the slowest, where it trips closest to
its threshold. Section 12 records how the hold came to this form.

The new pseudo-resistor has no fast direction left, so a gate that the
hold let go early would not come back at any corner. The hold therefore
carries the whole burden of the start-up, and the release row holds it to
the settled supply.

The pseudo-resistor's own conductance at the operating point is 3.13e-11 S
at tt and 1.27e-15 S at ss_cold in the operating bench, half that of the
single device it replaces (6.25e-11 S and 2.53e-15 S in the same bench on
the old netlist). The default gmin of 1e-12 S across the drain junctions on
the quasi-floating gate therefore sets the simulated corner at the cold
corners, and the loop bench's reading at 1 uHz lies below it at every
corner.

7 Offset under mismatch
=======================

The stretch row ``offset_3sigma`` is missed. The sign-off run reads
−22.9 mV to 20.6 mV as mean ± 3 sigma over 40 samples at tt, against
±5 mV. Three variant runs with the hold in place, each
``signoff sim ... offset --samples 40 --corner tt``, split the spread. The
sigma was 5.5 mV on the unchanged netlist.

.. list-table::
   :header-rows: 1
   :widths: 56 22

   * - Variant
     - Sigma, mV
   * - unchanged
     - 5.5
   * - M1 to M4 at L = 1 um
     - 4.7
   * - M9 and M10 at 32/1, M11 at 16/1
     - 5.0
   * - MF3 and MF4 at 4/8
     - 4.8
   * - M5 and M6 at 4/4
     - 5.5
   * - M7 and M8 at 96/2
     - 5.4
   * - M1 to M4 at L = 1 um with MF3, MF4 and the mirror units at 4/8
     - 4.2

No single group dominates. The follower-to-pair ratio (M3 to M2), the FVF
sinks and the folding sources each add 2 mV to 3 mV. Reaching 1.7 mV of
sigma would take about four times the gate area in all of them. The input
devices at L = 1 um cut the phase margin to 54.1° at tt_cold in a loop run
of the last variant, below the binding 55°, so no variant was taken.

8 Mismatch over 300 samples
===========================

The mismatch run ``make mc KIT=sky130 N=300`` runs ``signoff sim`` on the
offset testbench at tt and on the quiescent testbench at the seven corners,
each with 300 samples. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * - Figure
     - Range
     - Sigma
     - Unit
   * - offset at tt
     - −15.0 to 21.5
     - 6.51
     - mV
   * - offset, mean ± 3 sigma
     - −19.0 to 20.1
     - 
     - mV
   * - supply current, seven corners
     - 30.6 to 43.8
     - 1.40 to 1.96
     - uA
   * - QFG error, seven corners
     - −0.0023 to 0.0117
     - 
     - mV

The supply current stays under 60 uA in all 2100 samples, at most
43.8 uA at ff_cold, and the QFG error stays within 0.012 mV of g11, the
largest at ss_cold. The offset is that of the circuit before the new
pseudo-resistors and hold, to the last digit. The offset sigma of 6.51 mV over 300 samples is larger
than the 5.5 mV of the 40-sample run in section 7, and the stretch row
stays missed.

9 Sizing path
=============

The sizes came from exploration runs of ngspice on a hand netlist with the
kit's ``sky130.lib.spice``, at tt, ss_cold and ff_hot first and then at all
seven corners. The steps that moved the figures are listed below, with the
worst rising slew of the 0.5 V step.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Rising slew, V/us
   * - First cut, M5 2/1 ``pfet_01v8``, M9 4/1, M7 4/2
     - 1.45
   * - M5 1/2, M9 16/1 for a larger release swing and weak inversion
     - 2.6
   * - M9 16/0.5, M7 32/1, cascodes 16/0.5
     - 3.7
   * - M5 and M6 as ``pfet_01v8_hvt``, step from 0.3 V
     - 4.6
   * - C_BAT 20 um × 20 um, M7 and M8 48/1
     - 5.2

The first cut held its pair current well but slewed near 2 IB/C_L plus a
small boost, since the release swing of a 2/1 shunt is under 100 mV. The
``hvt`` shunts lowered the floor of the window by about the threshold
difference, which let the step sit low enough for the ss_cold ceiling.

10 Not run
==========

No layout, extraction, DRC or LVS exists for the OTA, so the area row and
every row on the extracted netlist are open. The sf and fs corners are not
in the specification and were only run once in the exploration, where every
binding figure held. The power-up rows cover ramps of 10 us to 100 ms, and
no ramp outside that range was simulated. At tt_cold, ss_cold and ff_cold
no gate drifts far enough in a train of 40 cycles for the slew-train
testbench to find a settled level, with the old pseudo-resistor or the new
one (section 12).

11 Pumping of the quasi-floating gates
======================================

Each slewing edge lifts one quasi-floating gate through C_BAT and pulls the
other down. MR1 and MR2 have gate, source and bulk on g11, so a drain lifted
above g11 turns the device on in weak inversion, while a drain below g11
leaves it off with V_GS = 0. Far more charge leaves the gate on the lifting
edge than returns on the other, and a train of steps pumps the gate below
g11. This section estimates the pumping at tt by hand from the I-V curve of
MR1 and holds the estimate against the slew-train testbench.

Three runs made the figures. The I-V run is ngspice on MR1 alone, as drawn,
with the kit's tt models at 27 °C, the source, gate and bulk at the g11
level of 0.630 V, and the drain swept from −300 mV to +300 mV against them
in 1 mV steps. The waveform run is the circuit of the ``slewtrain`` bench
at tt with both gates started at g11, two cycles at a time step of 0.5 ns.
The train run is ``signoff sim signoff/ota_sky130.toml slewtrain
--schematic --corner tt``.

The current that the I-V run draws out of the gate is listed below, positive
where it discharges the gate.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Drain against g11, mV
     - Current, pA
   * - −300
     - −2.64
   * - −100
     - −1.97
   * - −50
     - −1.66
   * - +50
     - 7.84
   * - +100
     - 39.6
   * - +200
     - 539
   * - +300
     - 4395

Below g11 the current levels off near 2 pA, and above it the current grows
by a decade every 70 mV to 110 mV. At g11 itself it is nil.

The waveform run gives the excursion of each gate in the first cycle, and
the I-V curve integrated over that excursion gives the charge through MR1.
The rising half runs from 1 us to 4 us and the falling half from 4 us to
7 us. The figures are listed below, with the drift per cycle that the net
charge predicts against the 0.81 pF of C_BAT.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - qfg9
     - qfg10
     - Unit
   * - lift above g11, peak
     - 235, rising edge
     - 234, falling edge
     - mV
   * - pull below g11, trough
     - −101, falling edge
     - −124, rising edge
     - mV
   * - time above +50 mV in the lifting half
     - 105
     - 93
     - ns
   * - charge out of the gate per cycle
     - 76.9
     - 60.3
     - aC
   * - charge into the gate per cycle
     - 0.21
     - 0.26
     - aC
   * - drift per cycle, hand estimate
     - −94.6
     - −74.1
     - µV
   * - drift in the first cycle, waveform run
     - −71.3
     - −68.9
     - µV
   * - drift per cycle, train run, train from 0 mV
     - −67.6
     - −65.2
     - µV

Nearly all the charge leaves in the 100 ns after the lifting edge, where MR1
passes up to 1.17 nA, and what returns below g11 is under 0.5 % of it. The
hand estimate reads 1.40 times the train's drift on qfg9 and 1.14 times on
qfg10, so the two agree within a factor of 2. The train reads its drift over
cycles 20 to 40, at −2.08 mV and −2.01 mV. Against the first cycle of the
waveform run the ratios are 1.33 and 1.08. The estimate runs high because it
takes the DC curve through an excursion of 100 ns and divides by C_BAT
alone, while the gate of M9 or M10 adds about 4 % to the gate's capacitance
(section 5).

The pumping stops only where the charge that leaves on the lifting edge
falls to the 10 aC that 1.66 pA returns over a 6 us cycle at −50 mV. The
train run finds zero drift at −51.7 mV on qfg9 and −49.7 mV on qfg10, and
from those levels the buffer slews at 1.48 V/us rising and 1.77 V/us
falling, against 5.54 V/us and 6.32 V/us from rest.

12 Pseudo-resistor and power-up hold attempts
=============================================

This section records the forms of pseudo-resistor and hold that were
simulated before the committed ones, each against the old circuit. Five
kinds of run made the figures.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command or deck
   * - I-V
     - ngspice on one pseudo-resistor alone with the kit's corner models, the
       g11 side held at 0.65 V and the gate side stepped from −300 mV to
       +300 mV against it, one operating point per step, gmin at 1e-18 S
   * - screening train
     - ngspice on a copy of the netlist with one candidate, the slew step of
       ``step.sp`` repeated for 40 cycles from both gates forced to −60,
       −30, −15, 0 and +15 mV, steps of 5 ns at most, reltol 1e-4 and
       vntol 1e-9, zero drift interpolated between the starts
   * - train
     - the slew-train rows of the sign-off run on the new netlist, and
       ``signoff sim`` of the same ``slewtrain`` testbench (section 11) at
       the seven corners on the old netlist
   * - hold variant
     - the ``powerup`` testbench on a copy of the netlist with one candidate
       hold and the new pseudo-resistors, at the seven corners
   * - sign-off
     - the sign-off run of section 3, and a variant run of its ``powerup``
       rows on the old netlist

12.1 Pseudo-resistor
--------------------

The old device, gate, source and bulk on g11 and drain on the gate, turns on
in weak inversion when the gate rises above g11 and stays at V_GS = 0 when
it falls below. The I-V run reads the current at ±300 mV listed below, in A,
with the ratio of the two magnitudes, for the old device and the committed
pair.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 14 20 16

   * - Corner
     - Old, −300 mV
     - Old, +300 mV
     - Old ratio
     - New, ±300 mV
     - New ratio
   * - tt
     - −2.64e-12
     - 4.40e-9
     - 1670
     - 2.55e-12
     - 1.00
   * - tt_cold
     - −2.02e-15
     - 1.08e-10
     - 53500
     - 1.95e-15
     - 1.01
   * - tt_hot
     - −9.15e-10
     - 1.27e-7
     - 139
     - 8.87e-10
     - 1.00
   * - ss_cold
     - −8.69e-17
     - 1.80e-11
     - 207000
     - 8.45e-17 to 1.07e-16
     - 1.27
   * - ss_hot
     - −1.99e-10
     - 5.04e-8
     - 254
     - 1.94e-10
     - 1.00
   * - ff_cold
     - −3.85e-14
     - 4.75e-10
     - 12300
     - 3.66e-14
     - 1.00
   * - ff_hot
     - −3.57e-9
     - 3.22e-7
     - 90.2
     - 3.43e-9
     - 1.00

The pair is symmetric by construction, and at ss_cold, where it passes
1e-16 A, the solver's residue leaves the two polarities 27 % apart. Each
candidate below is a pair of minimum-size ``pfet_01v8`` in anti-series, and
they differ in where the gates and wells sit. The I-V ratio is the range
over the seven corners, and the settled levels are those of the screening
train on qfg9, where the trains bracket zero drift.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Candidate
     - I-V ratio at ±300 mV
     - tt, mV
     - tt_hot, mV
     - ss_hot, mV
     - ff_hot, mV
   * - old device, for comparison
     - 90 to 207000
     - −58.2
     - −37.8
     - −53.2
     - −24.1
   * - gates on the middle node, both wells on g11
     - 5.7 to 52
     - −55.8
     - −10.1
     - −24.8
     - −7.0
   * - gates on g11 and on the gate, both wells on g11
     - 4.7 to 44
     - −1.4
     - −7.9
     - −14.7
     - −6.7
   * - gates on the middle node, wells on g11 and on the middle node
     - 2.6 to 14.5
     - −17.8
     - −5.7
     - −9.6
     - −5.6
   * - gate, source and bulk of both on the middle node, committed
     - 1.00 to 1.27
     - −8.3
     - −3.5
     - −5.8
     - −4.2
   * - committed, at L = 0.5 um
     - 
     - 
     - below −30
     - below −30
     - 
   * - committed, with MS1 and MS2 in the middle node's well
     - 
     - 
     - −4.4
     - −8.7
     - −4.3

With a well on g11, the device whose source rises above g11 sees its bulk
below its source, and the forward body bias raises its current 5 to 35
times above that of the committed pair at +300 mV. Only the committed form
keeps the device at V_GS = 0 with its bulk on its own source in both
directions. A form with gate, source and
bulk of each device on its outer terminal has the same I-V curve, but it
puts the well of the gate-side device, and that well's junction to the
substrate, on the quasi-floating gate, which finding R1 rules out. In the
committed form the middle node carries the well, and at rest it sits at the
gate's level, so no junction on the gate is biased. A longer device conducts
less, which leaves the forward current of the junctions on the gate to set
the drift at the hot corners, and the pumping returns. Moving the switches into the middle
node's well changes their drain junction but pumps more at tt_hot and
ss_hot.

The train runs read the settled levels and the slew rates at those levels
listed below, qfg9 and qfg10 in mV and rising and falling in V/us. At the
three cold corners neither circuit's gates drift both ways within 40
cycles, and the testbench finds no settled level. In the screening train
the gates moved there by at most 0.14 mV in 40 cycles with the old device
and 0.011 mV with the new pair.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Old level
     - Old slew
     - New level
     - New slew
   * - tt
     - −51.7, −49.7
     - 1.48, 1.77
     - −8.87, −8.08
     - 5.50, 6.10
   * - tt_hot
     - −37.6, −35.4
     - 5.16, 4.74
     - −3.58, −3.10
     - 5.76, 6.07
   * - ss_hot
     - −50.7, −48.8
     - 3.87, 3.80
     - −5.89, −5.31
     - 5.49, 6.19
   * - ff_hot
     - −24.1, −22.1
     - 5.48, 4.50
     - −4.19, −4.10
     - 6.03, 5.43

The committed pair still settles a few mV below g11. Its current levels off
near the V_GS = 0 leakage of one device beyond about 100 mV either way, so the
drift follows how long the gate spends above and below g11 in each cycle,
and the lifting excursion lasts longer. The level is −8.87 mV at tt, within
the ±10 mV of the train row with little margin.

12.2 Power-up hold
------------------

The hold variant runs record the holds listed below, each with the new
pseudo-resistors, and the first row is the old hold on the old netlist in
the sign-off variant run. The release is after the end of the ramp, a
negative figure meaning a release before the ramp ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Hold
     - 10 us ramp, ms
     - 100 ms ramp, ms
     - Failing case
   * - CPOR from vdd lifting ``hold`` against a sink of about 1 nA, old
     - 0.81 to 3.58
     - −50.0 to −39.6
     - ss_cold, 10 ms, 193 mV
   * - NMOS diode detector on a 36 um CPOR from vdd, chain of 20-finger
       0.5/16 devices from ``vbp``, 0.5/16 detector, mirror 10
     - 2.32 to 6.82, none by 7 ms at tt_hot and ss_hot
     - −19.0 to 4.70
     - ff_cold, 100 ms, 212 mV
   * - as above on a 37 um CPOR, chain of 40-finger 1/2 devices from a 1/2
       seed on ``vbp``, 0.5/2 detector, mirror 24
     - 1.69 to 5.54, none by 7 ms at ss_hot
     - −21.7 to 4.18
     - ff_cold and ff_hot, 100 ms, 230 mV at ff_cold
   * - PMOS diode detector on a 40 um CPOR to ground, chain of 1/2 units in
       parallel from ``ibias``, 0.5/8 detector, mirror 20
     - 3.73 to 5.92
     - 0.71 to 2.27
     - none, 5.92 ms at ss_hot close to 6 ms
   * - as above, 0.5/4 detector, mirror 10, second divider 80, committed
     - 3.19 to 5.39
     - 0.65 to 2.19
     - none

The release after a fast ramp is C n V_T over the trip current, while the
trip current must stay below CPOR times the slope of the slowest ramp, so
the two bounds of the release row leave room only for a trip current that
varies little over the corners. The chain of 0.5/16 fingers and the chain
of 40-finger diodes spread by a factor of 2.3 and 1.4, from the
threshold shift that the kit's corner models scale with the total width of
a device. Unit devices in parallel hold the chain within ±6 % (30.0 nA to
33.6 nA in MPT2), and the remaining spread of the release comes from
CPOR's cap corners (2.86 pF to 3.61 pF) and from n V_T. The gate
capacitance of the detector mirror adds to CPOR in the decay but not in the
trip, so the last step shortened the detector and lowered its mirror
ratio.
