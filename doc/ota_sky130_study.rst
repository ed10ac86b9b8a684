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
quasi-floating gate. The pseudo-resistors MR1 and MR2 are minimum-size
``pfet_01v8`` with gate, source and bulk on g11, the M11 side (finding R1).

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
   * - MR1, MR2
     - ``pfet_01v8``
     - 0.42
     - 0.15
     - 1
     - pseudo-resistors

The bias takes the 5 uA at ``ibias`` into MB1 and mirrors IB/4 units to the
FVF sinks, to MB2 and MBP for the PMOS bias ``vbp``, and to the two cascode
generators MBN (``vcn``) and MBPC (``vcp``). MP11 feeds M11 with IB from
``vbp``.

The power-up hold answers case 1 of the second review. MPT1, MNT1 and MNT2
make a sink of about 1 nA from ``vbp``. CPOR, a 22 um × 22 um MIM, lifts node
``hold`` with vdd during the ramp, and the inverter MPI and MNI turns it into
``por``. While ``por`` is low, the PMOS switches MS1 and MS2 join each
quasi-floating gate to g11. The sink lets ``hold`` fall once vdd stops
rising, and the switches open. At an operating point ``hold`` is at 0 V and
the switches are off, so every other bench sees the bare circuit. MS1 and
MS2 sit in the n-well of the pseudo-resistors, on g11.

Two sizes of the kit's models fail in every ngspice run and are avoided. A
multi-finger device with 2 um fingers at L = 2 um stops with a negative
``Dsub`` in the continuous models, and a device at L = 20 um gave no
operating point at ss_cold or ss_hot in the sign-off run. The hold uses
L = 16 um for that reason.

3 Results on the schematic
==========================

The sign-off run ends SIGNOFF OPEN. Every binding row is met on the
schematic at every corner and sample, and the rows themselves stay open
only because the layout is not drawn. The worst figure of each row is
listed below.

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
     - 5.27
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
     - 5.06
     - V/us
     - ff_hot
   * - ``supply_current``
     - at most 60
     - 37.2
     - uA
     - ff_hot
   * - ``supply_current_mc``
     - at most 60
     - 42.5
     - uA
     - ff_cold, sample 20
   * - ``qfg_bias``, ``qfg_bias_mc``
     - within ±10
     - 0.018
     - mV
     - tt, sample 30
   * - ``pair_current`` (own)
     - 2.5 to 7
     - 4.66 to 5.47
     - uA
     - ss_cold, ff_hot
   * - ``branch_current`` (own)
     - at least 2.5
     - 3.93
     - uA
     - ss_cold
   * - ``powerup_release`` (own)
     - 1.2 to 6
     - 1.49 to 4.17
     - ms
     - ff_cold, ss_hot
   * - ``powerup_qfg`` (own)
     - within ±10
     - 0.067
     - mV
     - ff_cold

The supply current at tt is 35.9 uA, inside the 48 uA that the plan allows
there. The stretch rows of settling (229 ns rising at ss_hot, 212 ns falling
at ff_hot), CMRR (82.2 dB), PSRR on vdd (70.0 dB) and on vss (66.3 dB) are
met. The input noise at 1 MHz is 40 nV/rtHz to 57 nV/rtHz. The offset row is
missed, as section 7 explains, and the area row waits for the layout.

The aims of the architecture plan, section 4.2, are met except one. The GBW
is at least 5.27 MHz against the aim of 4.5 MHz. The measured slew is at
least 5.06 V/us, above the bar of 4 V/us with margin, but the true slew from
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
     - 5.93
     - V/us
   * - falling slew, 10% to 90%
     - 6.08
     - 5.06
     - V/us
   * - rising settling to 0.1%
     - 215
     - 171
     - ns
   * - falling settling to 0.1%
     - 185
     - 212
     - ns
   * - M1 and M2 current at both step ends
     - 4.66 to 4.74
     - 5.05 to 5.47
     - uA
   * - M7 and M8 current at both step ends
     - 3.93 to 4.78
     - 4.80 to 5.18
     - uA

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

Equation (2) reads about 1.5 times the simulated GBW. The gm9 boost only
acts above the pseudo-resistor's corner and below the poles of the FVF
nodes, and the loop gain bends between them. Equation (5) reads four times
the measured slew, because its β ratio is a strong-inversion estimate while
M9 sits near weak inversion with a V_DSsat of 64 mV at tt. The release-swing
form of finding R5 lands within 16% of the measured readings, the widest
gap being the falling edge at ff_hot. The two-pole model of finding R6
predicts the rising reading within 5% at tt, tt_cold, ss_cold and ff_cold,
and within 12% at the three hot corners, where the circuit rises faster
than the model. The model is symmetric, while the circuit falls faster
than it rises at the cold and typical corners. The C_L bound stays under 10 pF, the 2× margin on
20 pF, with C_b = 0 on the schematic. The extracted layout brings the
bottom plate of C_BAT and narrows that margin.

6 Power-up
==========

The supply-ramp bench ``powerup`` starts every node at 0 V, ramps vdd to
1.8 V in 1 ms and reads each quasi-floating gate against g11 at 8 ms, with
gmin at 1e-18 S. Before the hold was added, a sign-off run on the schematic
read −247 mV at ss_cold, with 8 of 14 values outside ±10 mV. M9 and M10
were then nearly off. With the hold, the sign-off run reads at most 0.067 mV
at every corner. The hold lets go 1.49 ms to 4.17 ms after the ramp starts
over the corners, and 2.07 ms to 2.42 ms over 40 samples at tt.

The hold times the fall of ``hold`` from the end of the ramp. A supply that
rises much slower than 1 ms per 1.8 V lets the 1 nA sink keep ``hold`` low,
so the switches open early. That case is not simulated.

The pseudo-resistor's own conductance at the operating point is
6.3e-11 S at tt and 3.3e-19 S at ss_cold, from an operating point of the
hand netlist. The default gmin of 1e-12 S across the drain junctions on the
quasi-floating gate therefore sets the simulated corner at the cold
corners, about 0.2 Hz, and the loop bench's reading at 1 uHz lies below it
at every corner.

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
     - 29.6 to 42.5
     - 1.4 to 1.95
     - uA
   * - QFG error, seven corners
     - −0.00002 to 0.113
     - 
     - mV

The supply current stays under 60 uA in all 2100 samples, at most
42.5 uA at ff_cold, and the QFG error stays within 0.113 mV of g11, the
largest at tt. The offset sigma of 6.51 mV over 300 samples is larger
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
binding figure held. Supply ramps slower than 1 ms were not simulated.
