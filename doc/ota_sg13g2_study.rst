.. ------------------------------------------------------------------
.. ota_sg13g2_study.rst  OTA schematic study on SG13G2
.. ------------------------------------------------------------------

========================================
Class AB OTA on SG13G2, schematic study
========================================

1 Scope
=======

This report settles the circuit of the class AB folded-cascode OTA on IHP
SG13G2 at 1.2 V before any layout is drawn. The circuit is Fig. 4 of
"Enhanced Single-Stage Folded Cascode OTA Suitable for Large Capacitive
Loads", drawn in xschem as ``blocks/ota/sg13g2/ota_classab.sch`` with its
on-chip bias and a power-up hold, the same topology and device names as on
SKY130. Every sign-off figure below is simulated on the schematic netlist
that ``make ota KIT=ihp-sg13g2`` writes. Nothing is extracted.

The runs that made the figures are listed below, and each table names its
run.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/ota_sg13g2.toml`` on the committed sources,
       seven corners and 40 mismatch samples where a row asks for them
   * - sizing
     - ``python3 blocks/ota/sizing.py --kit ihp-sg13g2``, which runs
       ``signoff sim`` on the benches ``operating``, ``loop`` and ``step``
       at the seven corners
   * - mismatch
     - ``make mc KIT=ihp-sg13g2 N=300``
   * - exploration
     - ngspice on a hand netlist of the same topology with the kit's
       ``cornerMOSlv``, ``cornerMOShv``, ``cornerRES`` and ``cornerCAP``
       sections, through the project's testbenches, one set of sizes at a
       time
   * - pseudo-resistor
     - ``signoff sim`` on copies of the schematic netlist, one form of MR1
       and MR2 in each, through the project's testbenches and three decks
       of this study, with gmin at 1e-18 S. The first sweeps qfg9 against
       g11 over ±300 mV through a source between them. The second steps
       qfg9 by a forced ±100 mV or ±260 mV in 2 ns and integrates the
       element's current over the next 200 ns. The third repeats the slew
       step every 6 us for 40 cycles from rest and averages each gate
       against g11 over each cycle.
   * - slew train
     - ``signoff sim`` of the slew-train testbench ``slewtrain`` at the
       seven corners, on the netlist before the change and on the
       committed one
   * - range sweep
     - ``signoff sim signoff/ota_sg13g2.toml loop --schematic`` at the
       seven corners with ``--at cload=20p`` and ``--at vin=`` from 0.15 V
       to 0.70 V, and the ``operating`` testbench with ``--at vcm=`` at the
       same levels, on the netlist with followers of two fingers
   * - levers
     - ``signoff sim build/issue13/i13.toml`` on copies of the schematic
       netlist with one lever or combination each, listed in section 12.1

2 Circuit
=========

The topology follows the SKY130 schematic. Four choices differ, and each
answers a finding of the design review.

The input devices share wells with their followers (second review,
case 2). M1 and M4 have their bulk on s4, and M2 and M3 on s3. The
followers therefore carry no body effect, and neither do the input devices.

M5 and M6 are thick-oxide ``sg13_hv_pmos`` (finding R4). A thin-oxide shunt
left the top of the step without M7 and M8 current at the cold corners,
as section 4 lists.

M9, M10, M11 and the NMOS cascodes are thick-oxide ``sg13_hv_nmos``
(findings R1 and R7). The kit's thin-oxide NMOS keeps a gm/gds of only 20
to 40 at the 0.2 V that each device of the output stack gets at 1.2 V,
whatever its length, and its gate tunnelling pulls the quasi-floating gate
down. Section 7 gives the figures.

MR1 and MR2 are each a pair of minimum-size devices in anti-series, whose
gates a replica holds a fixed V_SG0 below their joined sources (finding R1).
The pseudo-resistance then scales with the replica's current of a few nA
rather than with the leakage of a device at V_GS = 0, which is far too
small at the cold corners, and the pair blocks in both directions, so a
slewing edge no longer pumps the gate below g11. Sections 5 and 6 give the
figures.

The sizes of the signal path and the pseudo-resistors are listed below, in
um. The bias unit IB is 6 uA, because MB1 is 3.33 um wide against 1 um for
each IB/4 unit, and the follower ratio n = W1/W3 is about 3.

.. list-table::
   :header-rows: 1
   :widths: 20 26 12 10 8 24

   * - Devices
     - Model
     - W
     - L
     - ng
     - Role
   * - M1, M2
     - ``sg13_lv_pmos``
     - 10
     - 0.5
     - 4
     - input pair
   * - M3, M4
     - ``sg13_lv_pmos``
     - 3.3
     - 0.5
     - 2
     - FVF followers
   * - M5, M6
     - ``sg13_hv_pmos``
     - 5
     - 1
     - 1
     - FVF shunts
   * - MF3, MF4
     - ``sg13_lv_nmos``
     - 1
     - 2
     - 1
     - FVF sinks, IB/4
   * - M9, M10
     - ``sg13_hv_nmos``
     - 48
     - 0.5
     - 6
     - QFG folding sources
   * - M9C, M10C
     - ``sg13_hv_nmos``
     - 256
     - 1
     - 32
     - NMOS cascodes
   * - M7, M8
     - ``sg13_lv_pmos``
     - 12
     - 0.5
     - 12
     - output sources
   * - M7C, M8C
     - ``sg13_lv_pmos``
     - 16
     - 0.5
     - 2
     - PMOS cascodes
   * - M11, M11C
     - ``sg13_hv_nmos``
     - 24, 128
     - 0.5, 1
     - 3, 16
     - QFG reference
   * - MR1A, MR1B, MR2A, MR2B
     - ``sg13_lv_pmos``
     - 0.15
     - 0.13
     - 1
     - pseudo-resistor pairs
   * - MRG1, MRG2
     - ``sg13_lv_pmos``
     - 0.15
     - 0.13
     - 1
     - gate replicas
   * - MRF1, MRC1, MRF2, MRC2
     - ``sg13_lv_nmos``
     - 0.3
     - 2
     - 1
     - gate tracker pairs
   * - MPL1, MPL2
     - ``sg13_lv_pmos``
     - 2
     - 10
     - 1
     - tracker mirror diodes
   * - MPC1, MPC2
     - ``sg13_lv_pmos``
     - 4
     - 10
     - 2
     - tracker mirror copies, 2:1
   * - CG1, CG2
     - ``cap_cmim``
     - 4
     - 4
     -
     - gate bootstrap, 24.6 fF at tt
   * - CBAT1, CBAT2
     - ``cap_cmim``
     - 36
     - 36
     -
     - batteries, 1.95 pF at tt

Every finger is at most 10 um wide and every length at most 10 um, the
limits that the kit's xschem checks give for both oxides.

The nA currents of the pseudo-resistor trackers come from one chain.
MPT1, 0.15/10 from ``vbp``, feeds MNT1, twenty fingers of 0.15/10 as a
diode. The sinks MNG1 and MNG2 are single fingers of the same size, so each
carries a twentieth of MPT1's current, the replica current I_rep of 3.0 nA
at tt. MNL1 and MNL2 are two such fingers each.

The power-up hold waits for the supply to settle, as the SKY130 hold does.
While node ``hold`` is high, the inverter MPI and MNI keeps ``por`` low, and
the switches MS1 and MS2 join each quasi-floating gate to g11. CPOR hangs
from node ``ramp`` to ground, so while vdd rises the thick-oxide diode MPD1
from vdd carries CPOR times the slope, and MPD2 mirrors four times that
current into ``hold``. A sink of unit devices pulls ``hold`` down against
it. Once vdd stops rising, ``ramp`` creeps up to it, the diode current
decays, and ``hold`` falls a few milliseconds after the end of any ramp
from 10 us to 100 ms. After the release a second inverter, MPI2 and MNI2,
turns on the keeper MPK, which ties ``ramp`` to vdd so that the detector
draws nothing and a slow droop of the supply cannot fire it again. At an
operating point ``ramp`` sits at vdd, ``hold`` at 0 V and the switches are
off, so every other testbench sees the bare circuit.

The sink current comes from its own chain of unit devices of 1 um by
10 um. Eight thin-oxide PMOS units in series from ``vbp``, MPR1 to MPR8, feed
the diode MNR of 48 thick-oxide fingers, and ten thick-oxide units
in series, MNS1 to MNS10, copy it out of ``hold``. The division thus rests
on counts of equal units, which hold over the corners, and not on one long
device. The devices of the hold are listed below, in um, with the width
of one finger for MPD2 and MNR.

.. list-table::
   :header-rows: 1
   :widths: 20 22 10 10 10 28

   * - Devices
     - Model
     - W
     - L
     - count
     - Role
   * - MPD1, MPD2
     - ``sg13_hv_pmos``
     - 0.5
     - 2
     - 1, 4 fingers
     - ramp diode and its mirror, well on ``ramp``
   * - CPOR
     - ``cap_cmim``
     - 42
     - 42
     - 1
     - ramp capacitor
   * - MPR1 to MPR8
     - ``sg13_lv_pmos``
     - 1
     - 10
     - 8 in series
     - reference from ``vbp``
   * - MNR
     - ``sg13_hv_nmos``
     - 1
     - 10
     - 48 fingers
     - reference diode
   * - MNS1 to MNS10
     - ``sg13_hv_nmos``
     - 1
     - 10
     - 10 in series
     - sink out of ``hold``
   * - MPK
     - ``sg13_hv_pmos``
     - 0.3
     - 10
     - 1
     - keeper of ``ramp`` after the release
   * - MPI, MNI, MPI2, MNI2
     - ``sg13_lv_pmos``, ``sg13_lv_nmos``
     - 0.3
     - 0.5
     - 1
     - inverters to ``por`` and ``keep``
   * - MS1, MS2
     - ``sg13_lv_pmos``
     - 0.15
     - 0.13
     - 1
     - switches from each gate to g11

Each pseudo-resistor is drawn as listed below for the M9 side, and the M10
side repeats it with the names ending in 2 and the nets in 10.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Device
     - Connection
   * - MR1A
     - qfg9 to ``mid9``, gate on ``gate9``, well on ``mid9``
   * - MR1B
     - g11 to ``mid9``, gate on ``gate9``, well on ``mid9``
   * - MRF1
     - follower, gate on ``mid9``, source on ``low9``, drain on the
       mirror diode MPL1
   * - MRC1
     - diode from ``copy9`` to ``low9``, matched to MRF1
   * - MNL1
     - tail of MRF1 and MRC1, 2 I_rep
   * - MPC1
     - copy of MPL1 into ``copy9``, twice MRF1's current
   * - MRG1
     - replica diode from ``copy9`` to ``gate9``, well on ``copy9``
   * - MNG1
     - sink of MRG1, I_rep
   * - CG1
     - ``mid9`` to ``gate9``

MRF1 and MRC1 share their tail, and MPC1 feeds ``copy9`` with twice MRF1's
current, so MRF1 carries (I_MNL1 + I_MNG1)/3 = I_rep, MRC1 the same, and
neither current is a difference of mirrored ones. ``copy9`` follows
``mid9`` within 2 mV (ss_cold) to 23 mV (ff_hot). MRG1 then puts ``gate9``
V_SG0 below ``copy9``, the V_SG of a minimum-size device at I_rep, 0.089 V
at ff_hot to 0.457 V at ss_cold. CG1 couples the fast part of an edge onto
``gate9`` ahead of the nA tracker. The trackers
draw about 18 nA from vdd at tt. The replica MRR and its sink MNR of the
single-device form are gone.

3 Results on the schematic
==========================

The figures of this section come from ``signoff run
signoff/ota_sg13g2.toml`` on the schematic with the followers of two
fingers (section 11) and the ramp detector of section 2. Every binding row
is met at every corner and sample except four. ``slew_fall`` misses at
ff_hot and tt_hot, ``train_slew_fall`` at ff_hot, and the two range rows at
one end of the slew step each. The worst figure of each row is listed
below.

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
     - 60.1
     - dB
     - ss_hot
   * - ``gbw``
     - at least 3
     - 6.66
     - MHz
     - ss_hot
   * - ``phase_margin``
     - at least 55
     - 56.4
     - deg
     - ss_cold
   * - ``slew_rise``
     - at least 4
     - 4.97
     - V/us
     - ss_hot
   * - ``slew_fall``
     - at least 4
     - 3.29, missed
     - V/us
     - ff_hot, and 3.998 at tt_hot
   * - ``supply_current``
     - at most 60
     - 46.7
     - uA
     - ff_hot
   * - ``supply_current_mc``
     - at most 60
     - 53.3
     - uA
     - ff_cold, sample 22
   * - ``qfg_bias``, ``qfg_bias_mc``
     - within ±10
     - 0.037
     - mV
     - ff_hot, sample 39
   * - ``pair_current`` (own)
     - 3 to 7
     - 4.07 to 5.41
     - uA
     - ss_cold, ff_hot
   * - ``branch_current`` (own)
     - at least 2.5
     - 3.50
     - uA
     - ss_cold
   * - ``bias_ripple`` (own)
     - at most 1
     - 0.0003
     - mV
     - ss_cold
   * - ``dc_gain_range`` (own)
     - at least 60
     - 23.8, missed
     - dB
     - ff_hot at 0.2 V
   * - ``phase_margin_range`` (own)
     - at least 55
     - 41.6, missed
     - deg
     - ss_cold at 0.6 V
   * - ``gbw_range`` (own)
     - at least 3
     - 5.01
     - MHz
     - ff_hot at 0.2 V
   * - ``powerup_release`` (own)
     - 0.1 to 6 after the ramp
     - 0.62 to 4.68
     - ms
     - ff_cold 100 ms, ff_hot 10 us
   * - ``powerup_release_mc`` (own)
     - 0.1 to 6 after the ramp
     - 2.64 to 4.22
     - ms
     - tt, 1 ms ramp
   * - ``powerup_qfg`` (own)
     - within ±10
     - 0.0051
     - mV
     - ff_hot
   * - ``powerup_supply`` (own)
     - at most 60
     - 46.7
     - uA
     - ff_hot
   * - ``train_qfg`` (own)
     - within ±10
     - 9.05
     - mV
     - ss_cold
   * - ``train_slew_rise`` (own)
     - at least 4
     - 5.12
     - V/us
     - tt_hot
   * - ``train_slew_fall`` (own)
     - at least 4
     - 3.10, missed
     - V/us
     - ff_hot

The slew rows at each corner are listed below, from the same run. The train
rows are read from the settled levels of the slew train.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Row
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - rising, V/us
     - 5.11
     - 5.09
     - 5.11
     - 4.97
     - 4.97
     - 5.19
     - 5.56
   * - falling, V/us
     - 4.64
     - 4.65
     - 4.00
     - 4.53
     - 4.23
     - 4.71
     - 3.29
   * - train rising, V/us
     - 5.20
     - 5.20
     - 5.12
     - 5.40
     - 5.12
     - 5.19
     - 5.31
   * - train falling, V/us
     - 4.73
     - 4.75
     - 4.01
     - 4.91
     - 4.37
     - 4.71
     - 3.10
   * - train level, qfg9, mV
     - 2.03
     - 2.28
     - 0.16
     - 8.91
     - 4.07
     - −0.01
     - −6.28

The falling slew at tt_hot reads 3.998 V/us, which rounds to the 4.00 of
the table and misses the bar by 0.002 V/us. The supply current at tt is
45.5 uA, inside the 48 uA that the plan allows there. Of the stretch rows,
settling after a falling 0.5 V step (247 ns at ss_cold), CMRR (71.7 dB),
PSRR on vdd (63.3 dB) and on vss (65.1 dB) are met. Settling after a rising
0.5 V step is missed at five corners, at most 1377 ns at tt, because the
0.2 V to 0.7 V settling step leaves the input window at its top. The input
noise at 1 MHz is 26.4 nV/rtHz to 41.0 nV/rtHz. The offset row is missed at
−15.1 mV to 15.2 mV as mean ± 3 sigma over 40 samples, and the area row
waits for the layout.

The aims of the architecture plan, section 4.2, are met except the falling
slew at ff_hot and tt_hot. The GBW is at least 6.66 MHz against the aim of
4.5 MHz. The rising slew is at least 4.97 V/us. On the netlist before the
symmetric pseudo-resistors the step testbench read 4.61 V/us to 4.80 V/us
rising at tt, ss_cold and ff_hot, and 2.99 V/us falling at ff_hot, since
the single device discharged C_BAT during the edge itself (section 6). With
single-finger followers the falling slew read 3.47 V/us at ff_hot and
4.17 V/us at tt_hot (section 11).

4 Input window and step end points
==================================

The sizing run tabulates both FVF bounds at each corner. The ceiling is
where M5 leaves saturation and the floor where M3 does, first from the
operating point and the equations of the plan, then from a DC sweep of the
buffer in the operating bench. With the bulk of M3 on its source, neither
bound carries body effect. The stack floor is V_DS9,sat + V_DS9C,sat. The
table below lists them in V.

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
     - 0.580
     - 0.579
     - 0.007
     - 0.034
     - 0.222
   * - tt_cold
     - 0.579
     - 0.578
     - −0.083
     - −0.022
     - 0.178
   * - tt_hot
     - 0.598
     - 0.597
     - 0.175
     - 0.176
     - 0.288
   * - ss_cold
     - 0.535
     - 0.534
     - −0.183
     - −0.077
     - 0.179
   * - ss_hot
     - 0.551
     - 0.550
     - 0.074
     - 0.091
     - 0.288
   * - ff_cold
     - 0.625
     - 0.624
     - 0.019
     - 0.036
     - 0.178
   * - ff_hot
     - 0.647
     - 0.647
     - 0.277
     - 0.273
     - 0.287

The common window is 0.273 V to 0.534 V by the sweep, 0.261 V wide, with
the ceiling at ss_cold and the floor at ff_hot. The output stack floor
reaches 0.288 V at the hot corners. Neither edge leaves room for the locked
0.4 V step. The step deck writes 0.2 V to 0.6 V, which passes the ceiling
by 0.07 V at ss_cold and the stack floor by 0.09 V at the hot corners. The
rows that measure the harm at both ends of the step hold at every corner.
M1 and M2 carry 4.14 uA to 5.63 uA against the 3 uA to 7 uA of
``pair_current``, and M7 and M8 at least 2.72 uA against the 2.5 uA of
``branch_current``, the least at the top of the step at ss_cold.

The remedies of the architecture plan, section 4.2, were tried in turn on
the exploration netlist, with the 0.2 V to 0.6 V step unless a row says
otherwise. Their figures are listed below, each the worst over the seven
corners.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Attempt
     - Result
   * - Thin-oxide ``sg13_lv_pmos`` shunt, 1/1
     - M7 and M8 carry 0 uA at the top of the step at tt_cold and
       ss_cold, M1 8.20 uA at the bottom at ff_hot, phase margin 42°
   * - Thick-oxide ``sg13_hv_pmos`` shunt, 6/1
     - M7 and M8 at least 3.29 uA, M1 at most 6.69 uA, kept
   * - Thick-oxide shunt, 3/0.5, for a larger release swing
     - M7 and M8 1.55 uA at the top at ss_cold, M1 7.73 uA at the bottom
       at ff_hot
   * - Followers with bulk on source, in shared wells
     - in every run above, so that neither follower nor input device has
       body effect
   * - Step moved up to 0.25 V to 0.65 V
     - M7 and M8 0 uA at the top at ss_cold, also with M1 to M4 at
       L = 0.25 um
   * - Level shift between M3's drain and M5's gate
     - not built, see below

The level shift lowers the floor set by M3, which is not the binding edge.
The step's lower end is bound by the output stack at the hot corners, and
its upper end by M5 and M6 leaving saturation at ss_cold, which a level
shift at M5's gate cannot move. The step therefore runs 0.2 V to 0.6 V and
gives up falling slew at the hot corners, where the output nears the stack
floor at the bottom of the step.

The falling slew was then pushed by a search over 57 sets of sizes on the
exploration netlist, each run at all seven corners. The attempts that moved
the falling slew at ff_hot are listed below.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Attempt
     - Falling slew at ff_hot, V/us
     - What it cost
   * - Starting set, shunts 6/1, M9 48/0.5, M9C 64/1, vcn from MBN 1/3
     - 2.35
     -
   * - Bias unit raised to 5.6 uA, MB1 3.6 um
     - 2.69
     - DC gain 56.7 dB at the hot corners
   * - Shunts 4/1 for a larger release swing
     - 3.06
     - M7 and M8 1.58 uA at the top at ss_cold, phase margin 49.2°
   * - M9 and M10 56/0.5, on a later set
     - 3.04
     - M7 and M8 2.37 uA at the top at ss_cold, phase margin 53.1°
   * - Bias unit 6 uA, vcn lowered with MBN 1/1.6, M9C and M10C 256/1,
       pair 10/0.5 over followers 3.3/0.5, CBAT 36 um
     - 3.17
     - none at the binding rows, kept
   * - The same with fingers of at most 10 um and MBN 1/1.5
     - 2.99
     - the sign-off figure with the single-device pseudo-resistor
   * - The same with the symmetric pseudo-resistor of section 6
     - 3.47
     - none, kept

Each change that widens the window at ff_hot narrows it at the top of the
step at ss_cold, where M6 runs out of drain voltage, g6 falls and the
coupled fall in M9's current takes M7 and M8 down with it. The symmetric
pseudo-resistor lifts the figure to 3.47 V/us and mends tt_hot, where the
fall now reads 4.17 V/us, but the output stack floor still holds ff_hot.
The miss is therefore kept in ``signoff/pending`` with its best figure.

The 0.5 V settling step of the stretch rows runs 0.2 V to 0.7 V. It is
measured and printed though it cannot fit. Its rising edge settles in
242 ns to 1361 ns and its falling edge in 184 ns to 246 ns.

5 Quasi-floating gate bias
==========================

The quiescent testbench reads each quasi-floating gate against g11. The
attempts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Circuit, run
     - Error
   * - Thin-oxide M9 16/0.5, pseudo-resistor gate on g11, sign-off
       quiescent run at tt
     - −30.6 mV, from 0.52 pA of gate current in M9
   * - Thin-oxide M9, replica with an ideal 200 pA, exploration
     - −0.1 mV to −0.3 mV at seven corners
   * - Thick-oxide M9, pseudo-resistor gate on g11, exploration
     - −109 mV at tt_cold, −199 mV at ss_cold, +176 mV at ff_cold
   * - Thick-oxide M9, single device with the replica MRR fed by MNR,
       sign-off with 40 samples
     - at most 0.0037 mV
   * - Thick-oxide M9, symmetric pair with its tracked gate, sign-off with
       40 samples
     - at most 0.011 mV

The thick-oxide device removes the tunnelling current, but the plain
pseudo-resistor still fails at the cold corners, where its own conductance
at V_GS = 0 is so small that junction leakage sets the node. The replica
fixes the conductance near I_rep / (n V_T) at every corner. The symmetric
pair keeps that replica and sets each of its halves to the same V_SG0.

The kit's thick-oxide model gives M9 no gate current at the operating point
at tt, ss_cold and ff_hot in the pseudo-resistor run, so the product of
finding R1 is 0 mV at ss_cold for the 29 MΩ of the pair there. The
quiescent rows read at most 0.011 mV over seven corners and 40 samples.

The pair's conductance at the operating point, printed by the sizing run
from the operating bench, is 21.7 nS at ss_hot to 60.6 nS at ff_hot. With C_BAT and
the gate of M9 on the node, the high-pass corner is 1.58 kHz at ss_hot and
5.38 kHz at ff_hot, 1260 times below the GBW of 6.79 MHz at ff_hot. The
operating bench of the netlist before the change gave the single device
58.0 nS to 189 nS and a corner of 4.24 kHz to 16.8 kHz.

6 Symmetric pseudo-resistors
============================

A single device with source and well on g11 and its gate V_SG0 below
conducts exponentially once its drain rises above g11, since the drain then
acts as its source, and saturates near I_rep once the drain falls below.
Each slewing edge lifts one gate by 100 mV to 260 mV for about 100 ns
through C_BAT, so the device drains C_BAT on every lifting edge and
refills it only at I_rep, and a train of steps pumps the gate down. The
pair of section 2 joins two such devices at their sources, on ``mid9``,
and holds both gates V_SG0 below that node. Whichever way the current
flows, the half whose source is the joined node then has a fixed V_SG0 and
saturates near I_rep, so the pair blocks both ways. Without a gate that
follows the joined node the pair rectifies as the single device does, as
the attempts below show.

The I-V of the element in place, from the DC sweep of the pseudo-resistor
run, is listed below at ±260 mV. The currents are magnitudes, and the
positive side lifts qfg9 above g11.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - Before, −260 mV
     - Before, +260 mV
     - Now, −260 mV
     - Now, +260 mV
     - Unit
   * - tt
     - 2.94
     - 2100
     - 2.33
     - 2.86
     - nA
   * - tt_cold
     - 2.92
     - 3654
     - 2.46
     - 3.09
     - nA
   * - tt_hot
     - 3.63
     - 1081
     - 2.42
     - 3.03
     - nA
   * - ss_cold
     - 2.09
     - 3442
     - 1.86
     - 2.43
     - nA
   * - ss_hot
     - 2.43
     - 915
     - 1.74
     - 2.21
     - nA
   * - ff_cold
     - 4.23
     - 3939
     - 3.39
     - 4.13
     - nA
   * - ff_hot
     - 8.29
     - 1619
     - 5.03
     - 6.35
     - nA

The ratio of the two sides at ±260 mV is 1.22 to 1.30 now against 195 to
1646 before. Over ±300 mV the pair carries at most 6.81 nA at any corner,
where the single device reached 6.10 uA at ff_cold. Its conductance at
zero is 21.7 nS to 60.6 nS against 59.2 nS to 193 nS, since two halves lie
in series. The ratio at ±300 mV is at most 1.37, at ss_cold, so the tracker
holds its pair over the whole sweep.

The charge that the element passes in the first 200 ns after a forced
2 ns step of qfg9, from the same run, is listed below. It is the charge
that one edge moves, since an edge lifts the gate for about that long.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - Before, −260 mV
     - Before, +260 mV
     - Now, −260 mV
     - Now, +260 mV
     - Unit
   * - tt
     - 0.60
     - 409
     - 0.48
     - 1.25
     - fC
   * - tt_cold
     - 0.59
     - 717
     - 0.51
     - 1.36
     - fC
   * - tt_hot
     - 0.74
     - 210
     - 0.50
     - 1.21
     - fC
   * - ss_cold
     - 0.43
     - 672
     - 0.39
     - 1.17
     - fC
   * - ss_hot
     - 0.50
     - 175
     - 0.36
     - 1.01
     - fC
   * - ff_cold
     - 0.86
     - 776
     - 0.69
     - 1.66
     - fC
   * - ff_hot
     - 1.67
     - 320
     - 1.04
     - 1.95
     - fC

On the 1.95 pF of C_BAT, 409 fC moves the gate by 210 mV, so the single
device gave away most of a lifting edge's charge within that edge. The
pair moves 1.95 fC at most, 1 mV. The lifting side still passes 1.9 to 3.0
times the charge of the falling side.

The gate levels of the 40-cycle train of the pseudo-resistor run are
listed below as the mean over the 40th cycle of each gate against g11,
with both slew rates of that cycle.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Before, mean, mV
     - Before, rise and fall, V/us
     - Now, mean, mV
     - Now, rise and fall, V/us
   * - tt
     - −24.3, −24.2
     - 3.97, 3.68
     - 0.03, −0.01
     - 5.38, 4.92
   * - tt_cold
     - −25.4, −25.5
     - 3.81, 3.53
     - 0.07, 0.13
     - 5.38, 4.93
   * - tt_hot
     - −24.1, −23.0
     - 3.87, 3.30
     - 0.17, −0.18
     - 5.30, 4.22
   * - ss_cold
     - −34.7, −35.2
     - 3.51, 3.09
     - −0.61, −0.41
     - 5.51, 5.05
   * - ss_hot
     - −30.4, −30.2
     - 3.75, 3.38
     - −0.56, −0.98
     - 5.24, 4.53
   * - ff_cold
     - −19.6, −19.6
     - 4.09, 3.76
     - 0.23, 0.26
     - 5.47, 4.97
   * - ff_hot
     - −18.1, −15.1
     - 3.99, 2.74
     - 0.43, 0.26
     - 5.55, 3.33

The slew-train testbench reads each gate 1 ns before a rising edge and
finds the level at which its drift per cycle is zero. Its figures on both
netlists, from the slew-train run, are listed below, the level for qfg9
and qfg10 and the rates from that level.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Before, level, mV
     - Before, rise and fall, V/us
     - Now, level, mV
     - Now, rise and fall, V/us
   * - tt
     - −21.7, −21.7
     - 3.99, 3.69
     - 2.26, 2.44
     - 5.36, 4.93
   * - tt_cold
     - −22.9, −22.5
     - 3.84, 3.54
     - 2.52, 2.62
     - 5.37, 4.94
   * - tt_hot
     - −23.4, −21.8
     - 3.87, 3.30
     - 0.39, 0.72
     - 5.27, 4.22
   * - ss_cold
     - −28.6, −28.0
     - 3.52, 3.09
     - 9.38, 9.68
     - 5.48, 5.08
   * - ss_hot
     - −26.5, −25.4
     - 3.73, 3.37
     - 4.31, 4.83
     - 5.22, 4.57
   * - ff_cold
     - −19.0, −18.4
     - 4.13, 3.78
     - 0.13, 0.14
     - 5.46, 4.97
   * - ff_hot
     - none
     - none
     - −4.99, −5.14
     - 5.55, 3.30

On the netlist before the change the testbench finds no settled level for
qfg10 at ff_hot and therefore prints no figure there. The level that it
reads now is not a pumped offset. The FVF nodes sit at different levels on
the two plateaus of the input, and C_BAT carries that step to the gate,
since 6 us lies far above the high-pass corner. In the 40th cycle of the
train the gate at the end of the low plateau sits 9.8 mV above its cycle
mean at ss_cold, 2.3 mV above at tt and 5.4 mV below at ff_hot, which
accounts for the 9.68 mV that the testbench reads at ss_cold. Only the falling rate at
ff_hot misses 4 V/us, at 3.30 V/us, for the reason of section 4.

The attempts are listed below with their figures over the seven corners.
The mean and the rates are those of the 40th cycle of the train.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Element
     - Ratio at ±260 mV
     - Mean, mV
     - Worst rise and fall, V/us
     - Result
   * - Single device, gate on ``vpr`` (before)
     - 195 to 1646
     - −15.1 to −35.2
     - 3.51, 2.74
     - pumps
   * - Pair with drains joined, each well on its outer terminal, both gates
       on ``vpr``
     - 86 to 946
     - −10.8 to −26.9
     - 4.10, 3.00
     - rectifies
   * - Pair with sources joined in one well, both gates on ``vpr``
     - 96 to 1119
     - −9.3 to −24.5
     - 4.24, 3.05
     - rectifies
   * - Pair with gate and well of each half on its outer terminal,
       V_GS = 0
     - 0.80 to 3.99 where the sweep converges
     -
     -
     - the quiescent testbench reads +210 mV and 322 uA at tt, +128 mV at
       ss_cold
   * - Drains joined, the qfg9 half's gate coupled by a 4 um capacitor and
       held by a replica on g11
     - 86 to 946, as the pair on ``vpr``
     - −1.46 to 0.82
     - 5.28, 3.26
     - pumps little but rectifies at DC
   * - Sources joined, gate tracked by a follower and diode on a PMOS
       mirror from MPM, no CG
     - 1.27 to 1.35
     - −2.27 to 0.29
     - 5.20, 3.33
     - 2.78 fC against 0.31 fC in 200 ns at ss_cold
   * - The same with CG, 4 um
     - 1.27 to 1.35
     - −0.47 to 0.83
     - 5.28, 3.34
     - an operating point at ss_cold fails under mismatch
   * - Sources joined, follower and diode on one tail with a 2:1 mirror,
       CG 4 um
     - 1.22 to 1.30
     - −0.98 to 0.43
     - 5.24, 3.33
     - kept

On the tracker fed from MPM, CG of 2.5 um or 6 um moved the mean after 40
cycles by less than 0.1 mV at tt, ss_cold and ff_hot against 4 um. There the
follower carried the difference of three mirrored currents, I_MNL1 −
I_MPC1 + I_MNG1, which fell to 0.016 nA in one sample at ss_cold, and one
of the 280 operating points of the quiescent testbench failed to converge
in the sign-off run. The tracker with the 2:1 mirror takes its follower
current from the sum of its two sinks, and over 40 samples at ss_cold,
tt_cold, ss_hot and ff_hot in the pseudo-resistor run its follower carries
at least 2.0 nA and every operating point converges directly. On the first
tracker, halves MR1B and MR2B of twice the width lowered the slew-train
level at ss_cold from 10.2 mV to 7.6 mV, since they pump the mean slightly
negative. They were not kept, because they make the element asymmetric by
design to offset a plateau step that the cycle mean does not show.

Over 40 mismatch samples at tt the ratio at ±260 mV spreads from 0.35 to
4.12, with a median of 1.25, and the conductance at zero from 10 nS to
256 nS. On 16
samples of the 40-cycle train at tt the cycle mean stays within −1.23 mV
to 0.99 mV, and the rates are at least 4.94 V/us rising and 4.22 V/us
falling.

7 DC gain and the output stack
==============================

At 1.2 V with the output at 0.4 V, each device of the NMOS output stack
gets about 0.2 V. The intrinsic gain of the kit's devices there, from a DC
sweep of single devices at 10 uA at tt in the exploration, is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device
     - gm/gds at 0.2 V
     - gm/gds at 0.3 V
     - gm/gds at 0.4 V
   * - ``sg13_lv_nmos`` 32/1
     - 23.0
     - 25.6
     -
   * - ``sg13_lv_nmos`` 32/4
     - 32.4
     - 36.8
     - 41.5
   * - ``sg13_hv_nmos`` 32/1
     - 43.3
     - 70.6
     - 87.0
   * - ``sg13_hv_nmos`` 32/2
     - 44.9
     - 92.8
     - 123.1
   * - ``sg13_lv_pmos`` 32/2
     - 55.1
     - 120.7
     - 177.5

Longer thin-oxide NMOS gains little, so the output resistance of the plan's
thin-oxide stacks could not reach 60 dB. The DC gain of the exploration
netlist moved as listed below, at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Output stack
     - DC gain, dB
   * - Thin-oxide M9, M10 and cascodes
     - 44.7 to 49.5
   * - Thin-oxide M9 and M10, thick-oxide cascodes
     - 54.2 to 62.5
   * - Thick-oxide M9, M10 and cascodes
     - 62.2 to 69.3

The final set reads 60.3 dB at ss_hot in the sign-off run, with the phase
margin at least 55.9° at ss_cold. The folding-node pole was rechecked by
that loop run, since M9C and M10C grew to 256 um to keep M10 in saturation
on the falling edge.

8 Equations against simulation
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
     - 0.984 to 0.991
     -
     -
   * - GBW from Gm = 2 gm1 (1 + α gm9/gm6)
     - 8.7 to 14.1
     - 6.7 to 10.6
     - MHz
   * - SR, equation (5)
     - 17.9 to 22.2
     - 3.5 to 5.7
     - V/us
   * - M6 release swing
     - 133 to 193
     -
     - mV
   * - SR from the release swing
     - 4.4 to 5.0
     - 3.5 to 5.7
     - V/us
   * - 10% to 90% reading from GBW, PM and SR
     - 4.1 to 4.8
     - 5.1 to 5.7 rising
     - V/us
   * - C_L bound, equation (3)
     - 3.1 to 4.8
     -
     - pF
   * - pseudo-resistor conductance
     -
     - 21.7 to 60.6
     - nS
   * - high-pass corner 1/(2π R (C_BAT + C_gg9))
     - 1.58 to 5.38
     -
     - kHz

Equation (2) reads about 1.3 times the simulated GBW, and equation (5)
four to six times the measured slew, for the reasons given in the SKY130
study. With the symmetric pseudo-resistor C_BAT keeps its charge through
the edge, and the rising readings now lie 7% to 20% above the release-swing
form, the most at ff_hot. That form lands within 3% of the falling readings
at tt, ss_hot and the cold corners, and overstates them by 7% at tt_hot and
32% at ff_hot, where the output stack rather than the boost limits the
fall. The two-pole model reads 10% to 25% below the rising readings. The
C_L bound stays
under 10 pF with C_b = 0 on the schematic. The thick-oxide M9 has a small
C_gs, so α is near 1 with the 36 um C_BAT.

9 Power-up
==========

The supply-ramp testbench ``powerup`` starts every node at 0 V, ramps vdd
to 1.2 V in 10 us, 1 ms, 10 ms or 100 ms, and reads each quasi-floating
gate against g11 and the supply current after the release, with gmin at
1e-18 S. The release is read where ``por`` last rises through half the
supply, and timed from the end of the ramp.

The first timer of this schematic counted up from the start of the bias,
through a chain of unit sinks into CPOR, and let go 0.53 ms (ss_cold,
10 ms) to 50.0 ms (ff_cold, 100 ms) before the 10 ms and 100 ms ramps
ended. The gates still read within 0.0051 mV there, since the
pseudo-resistor holds them after the release, but the hold did not wait for
the supply. The ramp detector of section 2 replaced it. An earlier first
timer with a single long sink let go at 0.5 ms at the fast corners, before a
1 ms ramp ended, and needed a 300 um channel to reach 1.2 ms there, beyond
the kit's 10 um limit.

With the ramp detector, the hold lets go 0.61 ms (ff_cold, 100 ms) to
4.68 ms (ff_hot, 10 us) after the end of every ramp at every corner, and
2.64 ms to 4.22 ms after a 1 ms ramp over 40 samples at tt. The gates read
within 0.0051 mV and the supply at most 46.7 uA 7 ms after every ramp. These
figures come from ``signoff run signoff/ota_sg13g2.toml`` on the schematic
with single-finger followers; the run of section 11 with two fingers reads
the same bounds within 0.01 ms.

10 Mismatch over 300 samples
============================

The mismatch run ``make mc KIT=ihp-sg13g2 N=300`` runs ``signoff sim`` on
the offset testbench at tt and on the quiescent testbench at the seven
corners, each with 300 samples. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * - Figure
     - Range
     - Sigma
     - Unit
   * - offset at tt
     - −12.6 to 13.2
     - 4.41
     - mV
   * - offset, mean ± 3 sigma
     - −12.8 to 13.7
     -
     - mV
   * - supply current, seven corners
     - 38.8 to 53.4
     - 1.39 to 2.49
     - uA
   * - QFG error, seven corners
     - −0.018 to 0.137
     -
     - mV

The supply current stays under 60 uA in all 2100 samples, at most 53.4 uA
at ff_cold. The QFG error is largest at ss_cold in sample 300, the one
operating point of the run that converged only through ngspice's transient
fallback. The offset sigma of 4.41 mV is below the 6.51 mV of the SKY130
schematic, and the stretch row of ±5 mV stays missed.

11 Followers of two fingers and the output range
================================================

11.1 Followers of two fingers
-----------------------------

M3 and M4 were single fingers of ``sg13_lv_pmos``, 3.3 um by 0.5 um. Two
single fingers in the input quad have centroids at least one finger pitch
apart, far beyond the 10 nm of the centroid checker (design review, R13).
Each follower now has two fingers of 1.65 um at the same total width,
``w=3.3u ng=2``, set in the schematic and written to the netlist by ``make
ota-view KIT=ihp-sg13g2``. No other device changed.

The figures come from two runs of ``signoff run signoff/ota_sg13g2.toml`` on
the schematic, the last one before the change and the first one after it,
each at seven corners and 40 mismatch samples where a row asks for them.
Both end SIGNOFF FAIL on ``spec``, because ``dc_gain_range`` and
``phase_margin_range`` miss and stand in no pending row. The worst figure of
each row is listed below, with its corner after the change.

.. list-table::
   :header-rows: 1
   :widths: 28 16 18 18 20

   * - Row
     - Limit
     - Before
     - After
     - Where, after
   * - ``dc_gain``
     - at least 60 dB
     - 60.28
     - 60.10
     - ss_hot
   * - ``gbw``
     - at least 3 MHz
     - 6.70
     - 6.66
     - ss_hot
   * - ``phase_margin``
     - at least 55°
     - 55.68
     - 56.39
     - ss_cold
   * - ``slew_rise``
     - at least 4 V/us
     - 5.09
     - 4.97
     - ss_hot
   * - ``slew_fall``
     - at least 4 V/us
     - 3.47, missed at ff_hot
     - 3.29, missed at ff_hot and tt_hot
     - ff_hot
   * - ``supply_current``
     - at most 60 uA
     - 46.72
     - 46.71
     - ff_hot
   * - ``supply_current_mc``
     - at most 60 uA
     - 53.30
     - 53.30
     - ff_cold, sample 22
   * - ``qfg_bias``
     - within ±10 mV
     - 0.0051
     - 0.0051
     - ff_hot
   * - ``qfg_bias_mc``
     - within ±10 mV
     - −0.041
     - 0.037
     - ff_hot, sample 39
   * - ``pair_current`` (own)
     - 3 to 7 uA
     - 4.18
     - 4.07
     - ss_cold
   * - ``branch_current`` (own)
     - at least 2.5 uA
     - 3.13
     - 3.50
     - ss_cold
   * - ``powerup_release`` (own)
     - 0.1 to 6 ms
     - 0.61 to 4.68
     - 0.62 to 4.68
     - ff_cold and ff_hot
   * - ``powerup_release_mc`` (own)
     - 0.1 to 6 ms
     - 4.22
     - 4.22
     - tt, sample 14
   * - ``powerup_qfg`` (own)
     - within ±10 mV
     - 0.0051
     - 0.0051
     - ff_hot
   * - ``powerup_supply`` (own)
     - at most 60 uA
     - 46.72
     - 46.71
     - ff_hot
   * - ``dc_gain_range`` (own)
     - at least 60 dB
     - 24.43, 7 of 14 outside
     - 23.80, 7 of 14 outside
     - ff_hot, 0.2 V
   * - ``phase_margin_range`` (own)
     - at least 55°
     - 40.48, 5 of 14 outside
     - 41.61, 5 of 14 outside
     - ss_cold, 0.6 V
   * - ``gbw_range`` (own)
     - at least 3 MHz
     - 5.34
     - 5.01
     - ff_hot, 0.2 V
   * - ``train_qfg`` (own)
     - within ±10 mV
     - 9.64
     - 9.05
     - ss_cold
   * - ``train_slew_rise`` (own)
     - at least 4 V/us
     - 5.27
     - 5.12
     - tt_hot
   * - ``train_slew_fall`` (own)
     - at least 4 V/us
     - 3.31, missed at ff_hot
     - 3.10, missed at ff_hot
     - ff_hot
   * - ``offset_3sigma`` (stretch)
     - within ±5 mV
     - −14.9
     - 15.2
     - tt, 40 samples
   * - ``settle_rise`` (stretch)
     - at most 300 ns
     - 1361
     - 1377
     - tt
   * - ``settle_fall`` (stretch)
     - at most 300 ns
     - 246
     - 247
     - ss_cold
   * - ``cmrr`` (stretch)
     - at least 60 dB
     - 72.9
     - 71.7
     - ff_hot
   * - ``psrr_vdd`` (stretch)
     - at least 50 dB
     - 63.7
     - 63.3
     - ss_hot
   * - ``psrr_vss`` (stretch)
     - at least 50 dB
     - 65.1
     - 65.1
     - ff_hot
   * - ``input_noise`` (stretch)
     - no limit, nV/rtHz
     - 26.3 to 41.0
     - 26.4 to 41.0
     - seven corners
   * - ``dc_gain_settle_range`` (stretch)
     - at least 60 dB
     - 24.43
     - 23.80
     - ff_hot, 0.2 V
   * - ``phase_margin_settle_range`` (stretch)
     - at least 55°
     - 22.32
     - 23.19
     - tt_cold, 0.7 V
   * - ``gbw_settle_range`` (stretch)
     - at least 3 MHz
     - 5.34
     - 5.01
     - ff_hot, 0.2 V

The rows that moved most are listed below at each corner, before and after
the change.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Row
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``dc_gain``, before, dB
     - 65.75
     - 65.86
     - 60.44
     - 65.74
     - 60.28
     - 66.00
     - 60.62
   * - ``dc_gain``, after, dB
     - 65.43
     - 65.54
     - 60.21
     - 65.53
     - 60.10
     - 65.48
     - 60.27
   * - ``phase_margin``, before, °
     - 58.26
     - 55.86
     - 60.51
     - 55.80
     - 60.54
     - 55.68
     - 60.63
   * - ``phase_margin``, after, °
     - 59.07
     - 56.60
     - 61.33
     - 56.39
     - 61.22
     - 56.72
     - 61.71
   * - ``slew_rise``, before, V/us
     - 5.29
     - 5.26
     - 5.28
     - 5.09
     - 5.10
     - 5.46
     - 5.73
   * - ``slew_rise``, after, V/us
     - 5.11
     - 5.09
     - 5.11
     - 4.97
     - 4.97
     - 5.19
     - 5.56
   * - ``slew_fall``, before, V/us
     - 4.81
     - 4.81
     - 4.17
     - 4.63
     - 4.36
     - 4.96
     - 3.47
   * - ``slew_fall``, after, V/us
     - 4.64
     - 4.65
     - 3.998
     - 4.53
     - 4.23
     - 4.71
     - 3.29
   * - ``train_slew_fall``, before, V/us
     - 4.91
     - 4.92
     - 4.19
     - 5.03
     - 4.51
     - 4.97
     - 3.31
   * - ``train_slew_fall``, after, V/us
     - 4.73
     - 4.75
     - 4.006
     - 4.91
     - 4.37
     - 4.71
     - 3.10
   * - ``pair_current``, before, uA
     - 4.47
     - 4.40
     - 4.51
     - 4.18
     - 4.39
     - 4.59
     - 4.65
   * - ``pair_current``, after, uA
     - 4.28
     - 4.22
     - 4.31
     - 4.07
     - 4.24
     - 4.29
     - 4.36

The two fingers of 1.65 um need less V_SG than the single finger of 3.3 um
at the same IB/n, 1.2 mV less at ss_cold with the output at 0.6 V and 4.1 mV
less at ff_hot at 0.4 V in the operating testbench, against a copy of the
netlist with the single finger put back. M1 sits on M4's source with its
gate at M4's level and so takes M4's V_SG, as M2 takes M3's. The pair
therefore carries 2.7% to 6.7% less current, and the slew rates fall by 2%
to 6%. The falling slew at tt_hot drops to 3.998 V/us and joins ff_hot as a
miss, and the train's falling slew there holds by 0.006 V/us. The phase
margin at the kit's vcm rises by 0.6° to 1.1°. A copy of the netlist with
the single finger's drain and source areas forced onto the two-finger
devices reads the margin within 0.07° and the slew within 0.001 V/us of the
two-finger figures, so the smaller shared drain is not the cause. Copies
with the single finger put back reproduce the figures before the change to
the last printed digit, in the loop testbench at tt and ss_cold at 0.6 V and
at ff_hot at 0.2 V, and in the step testbench at tt_hot and ff_hot.

11.2 Loop figures over the output range
---------------------------------------

The range sweep ran the loop testbench at every input level from 0.15 V to
0.70 V in 50 mV steps at the seven corners, with 20 pF on the output, which
follows the input. The DC loop gain, read at 1 uHz, is listed below in dB.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Level, V
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.15
     - 24.5
     - 29.0
     - 20.2
     - 29.0
     - 20.8
     - 28.9
     - 17.6
   * - 0.20
     - 33.1
     - 45.0
     - 25.7
     - 45.0
     - 25.8
     - 45.0
     - 23.8
   * - 0.25
     - 46.9
     - 58.4
     - 32.6
     - 58.4
     - 32.5
     - 58.3
     - 31.9
   * - 0.30
     - 58.1
     - 63.3
     - 42.8
     - 63.3
     - 42.7
     - 63.2
     - 42.8
   * - 0.35
     - 63.4
     - 64.9
     - 53.2
     - 64.9
     - 53.1
     - 64.8
     - 53.3
   * - 0.40
     - 65.4
     - 65.5
     - 60.2
     - 65.5
     - 60.1
     - 65.5
     - 60.3
   * - 0.45
     - 66.2
     - 65.8
     - 63.8
     - 65.8
     - 63.7
     - 65.7
     - 63.8
   * - 0.50
     - 66.4
     - 65.8
     - 65.1
     - 65.8
     - 65.0
     - 65.8
     - 65.2
   * - 0.55
     - 66.3
     - 65.7
     - 64.9
     - 65.6
     - 64.7
     - 65.6
     - 65.0
   * - 0.60
     - 65.7
     - 65.3
     - 62.1
     - 65.0
     - 61.8
     - 65.3
     - 62.5
   * - 0.65
     - 64.4
     - 64.4
     - 55.7
     - 62.5
     - 55.1
     - 64.6
     - 56.4
   * - 0.70
     - 60.3
     - 62.3
     - 48.7
     - 53.7
     - 47.5
     - 63.3
     - 49.4

The phase margin is listed below in degrees.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Level, V
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.15
     - 62.5
     - 59.2
     - 68.7
     - 59.0
     - 65.7
     - 59.5
     - 111.9
   * - 0.20
     - 61.0
     - 57.7
     - 65.5
     - 57.5
     - 64.5
     - 57.9
     - 74.3
   * - 0.25
     - 59.9
     - 57.3
     - 63.6
     - 57.1
     - 63.2
     - 57.4
     - 67.5
   * - 0.30
     - 59.6
     - 57.0
     - 62.3
     - 56.9
     - 62.1
     - 57.1
     - 63.7
   * - 0.35
     - 59.3
     - 56.8
     - 61.7
     - 56.7
     - 61.6
     - 56.9
     - 62.3
   * - 0.40
     - 59.1
     - 56.6
     - 61.3
     - 56.4
     - 61.2
     - 56.7
     - 61.7
   * - 0.45
     - 58.7
     - 56.3
     - 61.0
     - 55.9
     - 60.7
     - 56.5
     - 61.3
   * - 0.50
     - 58.2
     - 55.8
     - 60.5
     - 54.8
     - 59.9
     - 56.2
     - 60.9
   * - 0.55
     - 57.1
     - 54.5
     - 59.6
     - 51.4
     - 58.2
     - 55.7
     - 60.5
   * - 0.60
     - 54.0
     - 50.7
     - 57.9
     - 41.6
     - 54.4
     - 54.4
     - 59.6
   * - 0.65
     - 46.1
     - 40.0
     - 53.9
     - 30.3
     - 46.4
     - 50.5
     - 58.0
   * - 0.70
     - 31.8
     - 23.2
     - 45.6
     - 68.9
     - 35.5
     - 39.4
     - 54.1

The unity loop-gain frequency is listed below in MHz.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Level, V
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.15
     - 8.18
     - 10.02
     - 5.82
     - 9.98
     - 6.21
     - 10.00
     - 1.39
   * - 0.20
     - 8.35
     - 10.17
     - 6.28
     - 10.13
     - 6.38
     - 10.18
     - 5.01
   * - 0.25
     - 8.44
     - 10.25
     - 6.48
     - 10.20
     - 6.49
     - 10.27
     - 5.98
   * - 0.30
     - 8.49
     - 10.30
     - 6.59
     - 10.25
     - 6.56
     - 10.34
     - 6.44
   * - 0.35
     - 8.54
     - 10.36
     - 6.65
     - 10.30
     - 6.61
     - 10.40
     - 6.61
   * - 0.40
     - 8.58
     - 10.41
     - 6.70
     - 10.36
     - 6.66
     - 10.45
     - 6.69
   * - 0.45
     - 8.63
     - 10.46
     - 6.74
     - 10.43
     - 6.71
     - 10.50
     - 6.75
   * - 0.50
     - 8.70
     - 10.54
     - 6.80
     - 10.57
     - 6.79
     - 10.56
     - 6.80
   * - 0.55
     - 8.83
     - 10.70
     - 6.88
     - 10.93
     - 6.94
     - 10.64
     - 6.85
   * - 0.60
     - 9.12
     - 11.09
     - 7.03
     - 11.71
     - 7.25
     - 10.79
     - 6.93
   * - 0.65
     - 9.75
     - 11.93
     - 7.35
     - 11.95
     - 7.75
     - 11.19
     - 7.08
   * - 0.70
     - 10.44
     - 12.46
     - 7.87
     - 6.36
     - 8.14
     - 12.05
     - 7.40


Two of the margin readings mean little. At ff_hot and 0.15 V the loop has
17.6 dB of gain and crosses unity at 1.39 MHz. At ss_cold and 0.70 V M5 and
M6 are deep in triode, the class AB boost fades and the crossing falls from
11.9 MHz to 6.36 MHz, so the margin of 68.9° comes with 53.7 dB of DC gain.
The edges of the band were found again in 10 mV steps from 0.37 V to 0.41 V
at tt_hot, ss_hot and ff_hot and from 0.46 V to 0.52 V at ss_cold and
tt_cold.

11.3 Band and its bounds
------------------------

60 dB of DC loop gain and 55° of phase margin hold together at every corner
from 0.40 V to 0.49 V of output, a band 90 mV wide on the 10 mV steps. The
GBW inside it is at least 6.66 MHz, at ss_hot and 0.40 V. The band is
narrower than the 0.3 V to 0.55 V that the second review estimated (R10).
Neither end of the 0.2 V to 0.6 V slew step lies in it, nor does the 0.7 V
top of the settling step. The kit's vcm of 0.4 V, where the binding loop
rows read, sits on its lower edge, so ``dc_gain`` holds by 0.10 dB at
ss_hot.

The operating testbench at the levels of the sweep gives the drain voltage
of the device that bounds each edge, listed below in V. The saturation
voltage of each device moves by less than 5 mV over the levels, except
M5's, which grows from 0.183 V to 0.224 V as M5 enters triode.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Level, V
     - M10C V_DS, ss_hot
     - M10C V_DS,sat
     - M5 V_SD, ss_cold
     - M5 V_SD,sat
     - M8C V_SD, ss_hot
     - M8C V_SD,sat
   * - 0.35
     - 0.121
     - 0.138
     - 0.371
     - 0.183
     - 0.398
     - 0.166
   * - 0.40
     - 0.170
     - 0.138
     - 0.321
     - 0.184
     - 0.348
     - 0.166
   * - 0.45
     - 0.219
     - 0.138
     - 0.272
     - 0.184
     - 0.299
     - 0.167
   * - 0.50
     - 0.269
     - 0.138
     - 0.222
     - 0.185
     - 0.250
     - 0.167
   * - 0.55
     - 0.318
     - 0.138
     - 0.172
     - 0.187
     - 0.201
     - 0.167
   * - 0.60
     - 0.368
     - 0.138
     - 0.123
     - 0.195
     - 0.153
     - 0.168
   * - 0.65
     - 0.418
     - 0.138
     - 0.075
     - 0.224
     - 0.108
     - 0.170

The lower edge is the output stack floor at the hot corners. The gain
crosses 60 dB between 0.39 V, where it reads 59.0 dB to 59.2 dB, and
0.40 V, where it reads 60.1 dB to 60.3 dB, at tt_hot, ss_hot and ff_hot.
There f2 sits at 0.23 V and M10C needs 0.138 V, so the floor V_f2 +
V_DS,sat10C lies at 0.37 V, and M10C's output conductance at ss_hot rises
from 1.76 uS at 0.50 V to 3.79 uS at 0.40 V and 9.12 uS at 0.35 V. At the
cold corners f2 sits at 0.15 V and M10C needs 0.083 V, a floor of 0.23 V,
and the gain passes 60 dB between 0.25 V and 0.30 V.

The upper edge is the phase margin at ss_cold as the output nears the FVF
ceiling. The margin falls below 55° between 0.49 V, where it reads 55.1°,
and 0.50 V, where it reads 54.8°, and at tt_cold between 0.52 V and 0.55 V.
M5 at ss_cold has 37 mV of drain voltage in hand at 0.50 V and none at
about 0.54 V, the ceiling that section 4 found, so the margin gives out
about 45 mV below the ceiling. The gain alone would hold at the hot corners
up to about 0.60 V, where M8C at ss_hot falls out of saturation, so the top
of the band is bound by the phase margin rather than the gain.

12 Levers for the falling slew
==============================

12.1 Runs
---------

Sections 12 to 16 try three levers on the falling slew at the hot corners,
which the step run on the schematic of section 11 reads as 3.29 V/us at
ff_hot and 3.998 V/us at tt_hot. The levers are a level shift between M3's
drain and M5's gate, a bias unit that rises with temperature, and a wider
sink stack. Each lever and each combination ran on a copy of the
schematic netlist, written by the script ``build/issue13/nets.py`` into
``build/issue13/net/NAME.spice``, before anything was drawn. The scratch
configuration ``build/issue13/i13.toml`` includes the locked limits and the
project's testbenches and points the schematic at
``build/issue13/net/$net.spice``. The commands are listed below, with NAME
for the netlist and C for the seven corners.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - step
     - ``signoff sim build/issue13/i13.toml step --schematic -D net=NAME
       --corner C --at cload=20p --at vstep=0.4 -j 2``
   * - loop
     - ``signoff sim build/issue13/i13.toml loopscan --schematic -D net=NAME
       --corner C --at cload=20p --at vin=0.4,0.2,0.6 -j 2``, where
       ``loopscan`` is the loop testbench with the operating point of the
       power-up hold and the loop gain at ten frequencies printed beside
       its own figures
   * - budget
     - ``signoff sim build/issue13/i13.toml quiescent --schematic -D net=NAME
       --corner ff_cold,ff_hot --samples 40 -j 2``
   * - operating
     - ``signoff sim build/issue13/i13.toml operating --schematic -D net=NAME
       --corner C --at vcm=0.4,0.2,0.6 -j 2``
   * - train
     - ``signoff sim build/issue13/i13.toml slewtrain --schematic -D
       net=NAME --corner C --at cload=20p --at vstep=0.4 -j 2``

The netlists of the sections are listed below. Each row names its change
against the schematic of section 11, called ``base``.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Netlist
     - Change
   * - ``ls10``, ``ls20``
     - ideal 0.1 V or 0.2 V source from M3's drain up to g5 and from M4's
       drain up to g6, exploration only
   * - ``s1``
     - level shift of section 13 on both sides, MLR 0.36/10 with a 20 um
       ``cap_cmim`` across it, MF3 and MF4 1.5 um
   * - ``s2``
     - ``s1`` with MF3 and MF4 1.65 um
   * - ``s2n``
     - ``s2`` without the capacitor
   * - ``s3p``
     - ``s2n`` with an ``rppd`` resistor 0.5 um by 220 um in place of MLR
   * - ``s3h``
     - ``s2n`` with an ``rhigh`` resistor 0.5 um by 42 um in place of MLR
   * - ``s3i``
     - ``s2n`` with an ideal 115 kΩ in place of MLR, exploration only
   * - ``s4``, ``s4b``
     - ``s2n`` with MLR 0.15/4.2 or 0.15/3.5
   * - ``g1`` to ``g3``
     - ``c1`` with MLR's gate on s3 or s4 and MLR 0.15/1, 0.3/1 or 0.6/1
   * - ``b1``
     - MBR1 0.15/10 from ``ibias`` to vss with its gate on vdd, MB1 2.99 um
   * - ``b3``
     - MBR1 and MBR2 0.15/7.5 in series, MB1 2.96 um
   * - ``b4``
     - MBR1 and MBR2 0.15/10 in series, MB1 3.0 um
   * - ``w``
     - M9 and M10 144/0.5, M11 72/0.5, MF3 and MF4 2.75 um, M3 and M4
       18.2/0.5 with 4 fingers, M1 and M2 20/0.5 with 8 fingers, M5 and M6
       3.5/1
   * - ``wa``
     - ``w`` with M9 and M10 96/0.5 and M11 48/0.5
   * - ``wb3``, ``wab3``
     - ``w`` and ``wa`` with the bias of ``b3``
   * - ``ws``
     - ``w`` with the shift of ``s4b`` and MF3 and MF4 3.4 um
   * - ``c1``
     - ``s4b`` with M5 and M6 5.5 um
   * - ``c1n1``, ``c1s``
     - ``c1`` with MBN 1/1.3, or with MB1, MB2, MNP, MF3 and MF4 twice as wide
   * - ``c3``
     - ``s4b`` with the bias of ``b4``
   * - ``c1h``
     - ``c1`` with the shift on the inp side alone, MF4 back to 1 um
   * - ``c1q``
     - ``c1h`` with M5 and M6 5.25 um
   * - ``c1qn``
     - ``c1q`` with MBN 1/1.4, the one-sided variant of section 16
   * - ``sy1``
     - ``c1`` with M5 and M6 5.25 um and MBN 1/1.4, the shift on both sides
   * - ``sy3``
     - ``sy1`` with MLR6 0.15/2
   * - ``sy4``, ``sy4m``
     - ``sy1`` with MB2 and MNP 2 um, MF3 and MF4 3.3 um and MB1 7.2 um or
       7.0 um

12.2 Current budget
-------------------

The greatest supply current over 40 mismatch samples, from the budget run,
is listed below for each lever and combination, with the row's limit of
60 uA.

.. list-table::
   :header-rows: 1
   :widths: 16 52 16 16

   * - Netlist
     - Lever
     - ff_cold, uA
     - ff_hot, uA
   * - ``base``
     - none
     - 53.30
     - 51.22
   * - ``s2``
     - level shift, both sides, with capacitor
     - 55.08
     - 52.98
   * - ``s2n``
     - level shift, both sides
     - 55.08
     - 52.78
   * - ``s4b``
     - level shift, both sides, short MLR
     - 55.10
     - 52.84
   * - ``b1``
     - tracking bias, one shunt
     - 38.75
     - 47.73
   * - ``b3``
     - tracking bias, two shunts of 7.5 um
     - 45.12
     - 50.45
   * - ``b4``
     - tracking bias, two shunts of 10 um
     - 47.79
     - 51.24
   * - ``w``
     - wider sink stack
     - 58.16
     - 56.00
   * - ``wa``
     - wider sink stack, M9 and M10 twice as wide
     - 59.73
     - 56.94
   * - ``wb3``
     - wider sink stack and tracking bias
     - 49.03
     - 55.27
   * - ``wab3``
     - ``wa`` and tracking bias
     - 50.31
     - 54.57
   * - ``c1``
     - level shift, both sides, M5 and M6 5.5 um
     - 55.12
     - 52.86
   * - ``c1n1``
     - ``c1`` with MBN 1/1.3
     - 55.09
     - 52.87
   * - ``c1qn``
     - one-sided shift of section 16, from a run at all seven corners
     - 54.19
     - 51.99
   * - ``sy4``
     - level shift on both sides, bias units at half density, from a run
       at all seven corners
     - 55.60
     - 53.28

The level shift costs about 1.8 uA with a shifter on each side and 0.9 uA
with one, the current of MLS3, which MF3 sinks beside M3's IB/4. The
one-sided variant costs 0.89 uA at ff_cold and leaves 5.81 uA of the budget. The wider
stack costs 4.9 uA at ff_cold, since MF3 and MF4 carry 2.75 times IB/4, and
leaves 1.84 uA to 0.27 uA of the budget. The tracking bias lowers the
current at the cold corners.

13 Level shift at the shunt gate
================================

13.1 Circuit
------------

M3's drain moves from g5 to a node of its own, ``d3``, which MF3 sinks. A
thin-oxide PMOS MLS3 of 0.5 um by 2 um from ``vbp`` feeds about 0.9 uA into
g5, and a thin-oxide NMOS MLR3 with its gate on vdd carries that current
down to ``d3`` in triode. g5 therefore sits above M3's drain by the drop of
MLR3, and M3 stays in saturation while g5 rises above s3 on the falling
edge. MF3 grows from 1 um to 1.65 um so that M3 keeps its IB/4. The
attempts of this section repeat the shift on the inn side with MLS6, MLR6
and ``d6``, and the one-sided variant keeps the inp side alone (section 16). The
FVF loop is unchanged in sign, since more current in M3 still lifts g5.

The drop follows the mobility of MLR3's channel, which falls as the
temperature rises, so the shift is largest where g5 sits highest. On the
one-sided variant the operating testbench at 0.4 V reads g5 − d3 as 0.059 V to
0.060 V at the cold corners, 0.082 V at tt and 0.130 V to 0.132 V at the hot
ones. The kit's resistors do not follow g5. ``rhigh`` falls by about 20%
from 27 °C to 125 °C and gives the largest shift at the cold corners, where
g5 sits at 0.20 V to 0.31 V and MF3 has little drain voltage to spare. With
``rhigh`` in place of MLR (``s3h``) the falling slew reads 2.85 V/us at
ss_cold and 3.84 V/us at ff_hot. ``rppd`` needs 220 um of length for the
drop of MLR. The reference names diode-connected devices and resistors
biased by DC currents as level shifts that cost quiescent power ("Enhanced
Single-Stage Folded Cascode OTA Suitable for Large Capacitive Loads",
Section II.B), and this one costs the current of MLS3.

13.2 Attempts
-------------

Ideal sources showed first what a shift can do. A fixed 0.1 V lifts the
falling slew at ff_hot from 3.29 V/us to 3.81 V/us and keeps the phase
margin at 56.97° at ff_cold, but takes the slew at tt from 4.64 V/us to
4.47 V/us. A fixed 0.2 V leaves 2.86 V/us at ss_cold, because MF3 then
leaves saturation at the cold corners and the pair current falls to
2.57 uA. The shift must therefore be small at the cold corners, as MLR3
makes it.

The three recorded attempts with kit devices are listed below, each as the
worst figure over the seven corners from the step and loop runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Attempt
     - ``slew_fall``, V/us
     - ``phase_margin``, °
     - ``dc_gain``, dB
     - Verdict
   * - LS1, ``s2``, MLR 0.36/10 with 0.6 pF across it
     - 3.81 at ss_hot
     - 50.14 at ff_cold
     - 58.19 at ss_hot
     - slew gained at the hot corners but lost at ss_hot
   * - LS2, ``s2n``, the same without the capacitor
     - 4.18 at ss_hot
     - 46.26 at ff_cold
     - 58.19 at ss_hot
     - margin lost
   * - LS3, ``s4b``, MLR 0.15/3.5
     - 4.08 at ss_hot
     - 54.78 at ff_cold
     - 58.71 at ss_hot
     - kept for section 16

In LS1 the pair current first fell by 13%, since M3 gave part of its IB/4
to MLS3 (``s1``, with MF3 at 1.5 um, 3.64 V/us at ff_hot). MF3 at 1.65 um
restored it. Without the capacitor LS2 gains slew at every corner, but the
channel of a 10 um device spreads its gate capacitance along its
resistance, and that pole inside the FVF loop costs the margin. An
``rppd`` of 220 um in its place (``s3p``) reads 51.08° at ff_cold and
3.98 V/us at ff_hot, and an ideal 115 kΩ (``s3i``) reads 55.40°, so the
loss lies in the capacitance that a long resistor brings. The time constant
of a triode channel scales with the square of its length, so LS3 shortens
MLR to 3.5 um at the kit's least width and keeps the resistance. A fourth
form, with MLR's gate on s3 so that the shift grows at the bottom of the
step (``g1`` to ``g3``), has a second operating point with g5 at vdd and
M3 off, in which the operating testbench found it at 20 of 24 points over
three sizes, and was dropped.

13.3 Window and falling slew
----------------------------

The window bounds of the operating testbench, at which M5 and M3 of the inp
side leave saturation, are listed below in V, without the shift and with
the shift of LS1 and of the one-sided variant.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Ceiling, ``base``
     - Ceiling, ``s2``
     - Ceiling, ``c1qn``
     - Floor, ``base``
     - Floor, ``s2``
     - Floor, ``c1qn``
   * - tt
     - 0.583
     - 0.582
     - 0.584
     - 0.039
     - −0.023
     - −0.015
   * - tt_cold
     - 0.582
     - 0.579
     - 0.581
     - −0.019
     - −0.064
     - −0.060
   * - tt_hot
     - 0.603
     - 0.606
     - 0.606
     - 0.184
     - 0.059
     - 0.073
   * - ss_cold
     - 0.536
     - 0.528
     - 0.531
     - −0.076
     - −0.145
     - −0.140
   * - ss_hot
     - 0.554
     - 0.560
     - 0.557
     - 0.096
     - −0.009
     - −0.002
   * - ff_cold
     - 0.631
     - 0.636
     - 0.637
     - 0.043
     - 0.003
     - 0.008
   * - ff_hot
     - 0.655
     - 0.664
     - 0.663
     - 0.286
     - 0.149
     - 0.162

The shift lowers the floor at ff_hot by 0.12 V to 0.14 V and costs the
ceiling at ss_cold 5 mV to 8 mV. The falling slew of the step run is listed
below in V/us.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Netlist
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``base``
     - 4.64
     - 4.65
     - 3.998
     - 4.53
     - 4.23
     - 4.71
     - 3.29
   * - ``s2``, LS1
     - 4.48
     - 4.54
     - 4.04
     - 4.48
     - 3.81
     - 4.45
     - 3.91
   * - ``s2n``, LS2
     - 4.66
     - 4.63
     - 4.46
     - 4.59
     - 4.18
     - 4.51
     - 4.35
   * - ``s4b``, LS3
     - 4.58
     - 4.61
     - 4.27
     - 4.56
     - 4.08
     - 4.51
     - 4.17
   * - ``c1qn``, one-sided
     - 4.37
     - 4.31
     - 4.18
     - 4.18
     - 4.01
     - 4.35
     - 4.39

13.4 Gain at the hot corners
----------------------------

Every shift costs DC gain at ss_hot, where the schematic had 0.10 dB in
hand. With the shift MF3's drain at ss_hot sits at 0.18 V against a
saturation voltage of 0.21 V (``c1`` and ``c1qn``, operating testbench at
0.4 V). The FVF loop then has less gain, s3 follows inn less closely and
degenerates M2, and the loop gain at 1 uHz, where C_BAT is open and only
2 gm1 acts, falls. The bias point alone does not explain it, since gm1 at
ss_hot falls by 3.4% with LS3's longer form (``s4``) while the gain falls
by 2.1 dB. The loss is 1.91 dB for LS1, 1.39 dB for LS3 and 0.27 dB with
the shift on the inp side alone and shunts of 5.5 um (``c1h``). Running
every bias unit at half its current density gives MF3 its drain voltage
back, so that MF3 at ss_hot sits 6 mV rather than 35 mV below its
saturation voltage (``sy4``, section 16).

13.5 Release swing
------------------

The release swing is the rise of g5 on the falling edge of the step, which
turns M5 off and lets the FVF sink pull the output down. The testbench
``build/issue13/stepswing.sp`` is a copy of the step testbench that also
reads g5 just before the falling edge, its greatest value in the 1 us after
it, and s3. It ran as ``signoff sim build/issue13/i13swing.toml stepswing
--schematic -D net=NAME --corner C --at cload=20p --at vstep=0.4 -j 2``
with NAME as ``base``, ``s4b`` and ``c1qn`` at the seven corners. Its falling
slew for ``base`` at tt, 4.6417 V/us, equals that of the unchanged step
testbench. The swing and the headroom, the least of s3 minus g5 over the
edge, are listed below in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Swing, ``base``
     - Swing, ``s4b``
     - Swing, ``c1qn``
     - Headroom, ``base``
     - Headroom, ``s4b``
     - Headroom, ``c1qn``
   * - tt
     - 154
     - 156
     - 153
     - 172
     - 173
     - 167
   * - tt_cold
     - 135
     - 135
     - 131
     - 256
     - 263
     - 259
   * - tt_hot
     - 180
     - 200
     - 199
     - 47
     - −21
     - −28
   * - ss_cold
     - 150
     - 151
     - 147
     - 355
     - 371
     - 366
   * - ss_hot
     - 191
     - 199
     - 202
     - 110
     - 88
     - 78
   * - ff_cold
     - 128
     - 124
     - 124
     - 155
     - 152
     - 148
   * - ff_hot
     - 168
     - 190
     - 188
     - 22
     - −117
     - −116

Without the shift g5 stays below s3 on every edge, by 22 mV at ff_hot and
47 mV at tt_hot, so the swing there is cut short where M3 leaves
saturation. With the shift g5 rises 117 mV above s3 at ff_hot and 21 mV at
tt_hot, and the swing grows by about 20 mV at the hot corners and not at
the cold ones. This is the edge that the shift was meant to free, and the
falling slew at ff_hot rises with it from 3.29 V/us to 4.17 V/us (``s4b``)
and 4.39 V/us (``c1qn``).

14 Bias that tracks temperature
===============================

14.1 Circuit
------------

A thin-oxide NMOS in triode, its gate on vdd, shunts part of the 5 uA of
``ibias`` from the gate of MB1 to vss, and MB1 is narrowed so that the hot
corners keep today's bias unit. The shunt takes V_GS1 / R. V_GS1 falls by 61
mV from tt_cold to tt_hot in the operating testbench, and R rises as the
channel's mobility falls, so MB1 keeps more of the port current as the
temperature rises. The port and its 5 uA stay as they are. The attempts
differ in the shunt's length and MB1's width, and are listed below as the
change of the nominal supply current against ``base``, from the quiescent
testbench at the seven corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Netlist
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``b1``, %
     - −16.6
     - −27.2
     - −6.8
     - −25.0
     - −6.5
     - −27.7
     - −6.6
   * - ``b3``, %
     - −7.6
     - −15.0
     - −1.0
     - −13.0
     - −0.4
     - −15.9
     - +2.7
   * - ``b4``, %
     - −4.4
     - −9.9
     - +0.5
     - −8.2
     - +1.1
     - −10.7
     - +0.3

Without the 5 uA of the port, the bias unit itself moves by −17.8% to
+3.0% in ``b3`` and by −12.0% to +1.2% in ``b4``. ``b1`` leaves the band of
−16% to +20% at four corners and was dropped. ``b3`` passes the lower edge
at ff_cold by the bias unit's own current and meets it by the supply
current.

14.2 GBW and slew
-----------------

The GBW of the loop run at 0.4 V is listed below in MHz, before and after.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Netlist
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``base``
     - 8.58
     - 10.41
     - 6.70
     - 10.35
     - 6.66
     - 10.45
     - 6.69
   * - ``b3``
     - 7.95
     - 8.97
     - 6.63
     - 9.13
     - 6.63
     - 8.91
     - 1.81
   * - ``b4``
     - 8.22
     - 9.47
     - 6.73
     - 9.59
     - 6.73
     - 9.43
     - 6.71

The spread over the corners falls from 1.57 to 1.38 with ``b3``, leaving
out ff_hot, and to 1.43 with ``b4``. The phase margin at the cold corners
rises by 0.8° to 1.7°, to at least 57.68° with ``b3`` and 57.17° with
``b4``. The falling slew at the cold corners drops with the bias unit, to
3.81 V/us at tt_cold and ff_cold with ``b3`` and 4.10 V/us with ``b4``,
while ff_hot stays at 3.23 V/us and 3.31 V/us. With the shift of LS3 the
bias of ``b4`` leaves 3.92 V/us at ff_cold (``c3``). The lever holds the
GBW within its band but cannot pay for itself at the cold corners, so it
was left out of the one-sided variant.

The 1.81 MHz of ``b3`` at ff_hot is not a figure of the circuit. The
loop testbench's operating point there has the power-up hold asserted,
with ``hold`` at 1.199 V and ``por`` at 0 V, so MS1 and MS2 join both gates
to g11 and the class AB boost is gone. ``wb3`` reads the asserted hold
and 4.34 MHz there. ``b4`` prints the asserted hold from the operating
point of ``loopscan`` while its loop figures at ff_hot read 6.71 MHz and
61.75°, as those of ``base`` do, and ``base`` reads ``hold`` at 0.057 V.
The hold's DC state at ff_hot is therefore not unique, and a change of the
bias branch can move ngspice to the asserted one.

15 Wider sink stack
===================

The set of the earlier search, ``w``, was run with the locked step of
0.2 V to 0.6 V. The attempts on it are listed below, as the worst figure
over the seven corners from the step and loop runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Attempt
     - ``slew_fall``, V/us
     - ``phase_margin``, °
     - ``dc_gain``, dB
     - ``supply_current_mc``, uA
   * - W1, ``w``
     - 3.77 at ss_hot
     - 47.99 at ff_cold
     - 60.15 at ss_hot
     - 58.16
   * - W2, ``wa``, M9 and M10 twice as wide
     - 3.49 at ss_hot
     - 53.84 at ff_cold
     - 60.12 at ss_hot
     - 59.73
   * - W3, ``wab3``, ``wa`` with the bias of ``b3``
     - 3.49 at ss_hot
     - 56.26 at ff_cold
     - 60.20 at ss_hot
     - 50.31

Single changes to W1, each run in the loop testbench at ff_cold and 0.4 V,
show where its margin goes. M9 and M10 twice rather than three times as
wide give 53.84°, M5 and M6 of 5 um give 53.23°, a pair of 10 um over
followers of 9.1 um gives 53.37°, M9C and M10C of 128 um give 49.50° and
M9C and M10C of 0.5 um length give 49.86°. The margin is therefore set by
the gates of M5 and M6, where M9's gate hangs on g6 through C_BAT and the
narrow M6 has little gm. W1 with the bias of ``b3`` (``wb3``) reads
3.77 V/us at ss_hot and 50.50° at ff_cold.

The wider stack cannot take the level shift. Its FVF current of 2.75 times
IB/4 through M5 of 3.5 um pulls g5 down to 0.06 V to 0.27 V, and MF3 is
already at the edge of saturation. An ideal shift of 0.1 V on W1 leaves
1.98 V/us at ss_cold, and 0.15 V leaves 1.40 V/us. Each fix of W1's margin
cost slew at ss_hot, and no attempt met both, so the wider stack was left
out of the one-sided variant.

The real shift LS3 was then joined to W1 as the netlist ``ws``, written by
``python3 build/issue13/nets.py 'write("ws", shift(wide(base),
resistor=("0.15u", "3.5u"), sink="3.4u", bypass=None))'``. It moves the
drains of M3 and M4 to d3 and d6 and adds the shift devices of ``s4b``, with
MF3 and MF4 widened by the same 0.65 um that ``s4b`` adds to them, to
3.4 um. The step, loop and budget runs of section 12.1 gave the figures
below, the loop at 0.4 V.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - ``slew_fall``, V/us
     - ``slew_rise``, V/us
     - ``phase_margin``, °
     - ``dc_gain``, dB
     - GBW, MHz
   * - tt
     - 3.76
     - 4.06
     - 58.2
     - 64.8
     - 5.97
   * - tt_cold
     - 4.40
     - 4.71
     - 55.6
     - 65.9
     - 8.13
   * - tt_hot
     - 2.92
     - 3.40
     - 59.0
     - 58.9
     - 4.18
   * - ss_cold
     - 2.49
     - 2.55
     - 65.5
     - 63.2
     - 5.31
   * - ss_hot
     - 2.02
     - 2.29
     - 63.7
     - 57.1
     - 3.17
   * - ff_cold
     - 5.19
     - 5.68
     - 44.5
     - 68.0
     - 11.97
   * - ff_hot
     - 3.85
     - 4.65
     - 54.0
     - 60.5
     - 5.60

The joined form misses every binding row it touches. The falling slew
falls to 2.02 V/us at ss_hot, the rising slew to 2.29 V/us there, the phase
margin to 44.5° at ff_cold and the gain to 57.1 dB at ss_hot, and the
greatest supply current over 40 samples is 60.16 uA at ff_cold against
60 uA. The release swing of the same run is 66 mV to 144 mV, against 128 mV
to 191 mV for ``base``, because g5 rests 100 mV to 120 mV lower with the
FVF current of W1 through the shift. This is the fourth attempt on the
wider stack and the worst, and it confirms that the stack and the shift
compete for the same headroom at g5.

16 One-sided level shift
========================

The one-sided variant ``c1qn`` below meets ``slew_fall`` and
``train_slew_fall`` at every corner, but it is not committed. Its shift on
the inp side alone leaves MF3 at the edge of triode while MF4 is
saturated, which breaks the symmetry of the input stage and takes PSRR to
28.7 dB and CMRR to 51.4 dB (section 16.2). The symmetric form holds the
rejection rows but not both the power-up and the train rows. No variant
holds every row, so the committed schematic stays as in section 11, and
``slew_fall`` stays in the pending list with the attempts of sections 13
to 16.

16.1 Steps
----------

The one-sided variant takes LS3 and pays for its margin and gain with changes
that cost no current beyond the shift's own. The steps are listed below, as
the worst figure over the seven corners from the step and loop runs, with
the input-referred rejection of vdd at ss_hot from the ``rejection``
testbench, ``signoff sim build/issue13/i13.toml rejection --schematic -D
net=NAME``.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Netlist
     - ``slew_fall``, V/us
     - ``phase_margin``, °
     - ``dc_gain``, dB
     - PSRR of vdd at ss_hot, dB
   * - ``base``
     - 3.29 at ff_hot
     - 56.39 at ss_cold
     - 60.10 at ss_hot
     - 63.29
   * - ``s4b``, LS3
     - 4.08 at ss_hot
     - 54.78 at ff_cold
     - 58.71 at ss_hot
     - 52.25
   * - ``c1``, M5 and M6 5.5 um
     - 4.02 at ss_hot
     - 55.92 at ff_cold
     - 59.22 at ss_hot
     - 54.58
   * - ``c1h``, shift on the inp side alone
     - 4.02 at ss_hot
     - 56.88 at ff_cold
     - 59.83 at ss_hot
     -
   * - ``c1q``, M5 and M6 5.25 um
     - 4.06 at ss_hot
     - 56.31 at ff_cold
     - 59.67 at ss_hot
     -
   * - ``c1qn``, MBN 1/1.4, one-sided
     - 4.01 at ss_hot
     - 56.35 at ff_cold
     - 60.17 at ss_hot
     - 28.66

Wider shunts move the pole at the gates of M5 and M6 up, at the cost of
release swing. The shift is kept on the inp side alone, since the falling
edge rests on the release of g5, and a shift on the inn side lowers MF4's
drain too and costs 0.61 dB at ss_hot (``c1`` against ``c1h``). MBN of
1 um by 1.4 um lowers vcn by 10 mV to 12 mV and f2 by 7 mV to 9 mV, which
gives M10C 6 mV to 10 mV more drain voltage at 0.4 V and costs some of the
sink's headroom at the bottom of the step. MBN of 1/1.3 on ``c1``
(``c1n1``) gives 60.14 dB at ss_hot but 3.91 V/us, so vcn trades the gain
at 0.4 V against the falling slew at 0.2 V through the same output stack
floor that section 11.3 found. Raising the step in a copy of the step deck
does not help. With vlow at 0.21 V or 0.22 V ``c1n1`` gains 0.02 V/us to
0.04 V/us at ss_hot, while M7 and M8 fall to 2.44 uA and 1.53 uA at the top
of the step at ss_cold, so the levels of 0.2 V and 0.6 V stay.

The devices that changed are listed below, in um. Every other device keeps
its size, and M6 takes the width of M5 so that the two shunts stay matched.

.. list-table::
   :header-rows: 1
   :widths: 16 22 12 12 38

   * - Device
     - Model
     - W
     - L
     - Connection
   * - M3
     - ``sg13_lv_pmos``
     - 3.3
     - 0.5
     - drain on ``d3``
   * - MF3
     - ``sg13_lv_nmos``
     - 1.65
     - 2
     - ``d3`` to vss, gate on ``ibias``
   * - MLS3
     - ``sg13_lv_pmos``
     - 0.5
     - 2
     - vdd to g5, gate on ``vbp``
   * - MLR3
     - ``sg13_lv_nmos``
     - 0.15
     - 3.5
     - g5 to ``d3``, gate on vdd, bulk on vss
   * - M5, M6
     - ``sg13_hv_pmos``
     - 5.25
     - 1
     - FVF shunts
   * - MBN
     - ``sg13_hv_nmos``
     - 1
     - 1.4
     - diode of ``vcn``

16.2 Rejection and the symmetric form
-------------------------------------

With the shift on one side the two FVFs are no longer alike, and the
rejection rows, which are stretch rows, fall. A supply step moves ``d3``
and g6 alike, but MF3 under the shift works at the edge of triode and MF4
in saturation, so the two sinks answer with different currents and the
difference reaches the input as an offset. The ``rejection`` testbench reads
the rows as listed below in dB.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Row
     - ``base``, tt
     - ``base``, ss_hot
     - ``c1qn``, tt
     - ``c1qn``, ss_hot
     - ``sy4``, tt
     - ``sy4``, ss_hot
   * - CMRR
     - 91.51
     - 84.42
     - 68.65
     - 70.69
     - 92.76
     - 92.76
   * - PSRR of vdd
     - 65.46
     - 63.29
     - 47.15
     - 28.66
     - 65.75
     - 62.08
   * - PSRR of vss
     - 90.92
     - 68.80
     - 47.50
     - 28.82
     - 88.73
     - 55.05

A shorter MLR6 on the inn side (``sy3``) leaves the same fault, 30.53 dB at
ss_hot. The symmetric form was therefore tried as well. With the shift on
both sides (``sy1``) the inn side's degeneration takes the gain at ss_hot to
59.48 dB. ``sy4`` runs MB1, MB2, MNP, MF3 and MF4 at half their former
current density, which lowers the saturation voltage of the sinks. With MB1
at twice its width, 6.66 um, the mirrored currents rise by about 10%
(``c1s``), so MB1 is 7.2 um wide and takes most of that back. ``sy4`` holds
the rejection rows. Its sign-off run, with ``--out
build/issue13/signoff_sy4``, met every binding row except the power-up rows
at ss_cold with the 1 ms ramp, where ngspice stopped 3.13 ms after the end
of the ramp, just after the hold lets go (3.03 ms to 3.04 ms in ``c1qn`` and
``sy4m``), with its time step too small at node ``ibias``. Its worst figures
in that run were 4.03 V/us of falling slew at ss_hot, 55.90° at ff_cold,
60.35 dB at ss_hot, 2.69 uA of branch current at ss_cold and 9.61 mV of
train level at ss_cold. With MB1 of 7.0 um (``sy4m``) the power-up testbench
runs through all 28 ramps and the 40 samples at tt, but the train level at
ss_cold reaches 10.16 mV against 10 mV. Neither width holds both rows, and
the two rows leave no margin between them. The one-sided variant keeps the
shift on the inp side and gives up the rejection rows.

16.3 Figures at seven corners
-----------------------------

The rows of the sign-off run on ``c1qn``, ``signoff run
signoff/ota_sg13g2.toml -j 2 --out build/issue13/signoff_c1qn`` on the
netlist written by xschem from a copy of the schematic with the one-sided
shift drawn in, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - Row
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``slew_rise``, V/us
     - 4.93
     - 4.91
     - 4.87
     - 4.88
     - 4.75
     - 4.87
     - 5.22
   * - ``slew_fall``, V/us
     - 4.37
     - 4.31
     - 4.18
     - 4.18
     - 4.01
     - 4.35
     - 4.39
   * - ``dc_gain``, dB
     - 65.33
     - 65.26
     - 60.62
     - 65.34
     - 60.17
     - 64.89
     - 60.46
   * - ``gbw``, MHz
     - 8.31
     - 10.08
     - 6.44
     - 9.91
     - 6.03
     - 10.05
     - 6.47
   * - ``phase_margin``, °
     - 58.55
     - 56.35
     - 60.51
     - 56.68
     - 61.43
     - 56.35
     - 60.74
   * - ``pair_current``, least, uA
     - 4.35
     - 4.31
     - 4.35
     - 4.22
     - 4.29
     - 4.23
     - 4.28
   * - ``branch_current``, least, uA
     - 7.11
     - 6.92
     - 7.77
     - 3.37
     - 6.47
     - 8.73
     - 8.30
   * - ``train_qfg``, mV
     - 2.07
     - 2.29
     - 0.71
     - 9.00
     - 3.58
     - −0.04
     - −4.58
   * - ``train_slew_rise``, V/us
     - 5.01
     - 5.02
     - 4.90
     - 5.27
     - 4.87
     - 4.87
     - 5.05
   * - ``train_slew_fall``, V/us
     - 4.45
     - 4.40
     - 4.20
     - 4.53
     - 4.13
     - 4.35
     - 4.25
   * - ``supply_current_mc``, uA
     - 51.59
     - 52.69
     - 50.74
     - 51.28
     - 49.46
     - 54.19
     - 51.99

The train level is that of the gate further from g11 at each corner. The
pair current is at most 5.18 uA, at ff_hot. The falling slew holds 4 V/us
at every corner, by 0.011 V/us at ss_hot, and the DC gain holds by 0.17 dB
at ss_hot.

The run ends SIGNOFF FAIL on ``spec``. The pending rows
``slew_fall/schematic`` and ``train_slew_fall/schematic`` have nothing under
them now, and the range rows miss as before, ``dc_gain_range`` with 23.47 dB
at ff_hot at 0.2 V and ``phase_margin_range`` with 43.62° at ss_cold at 0.6
V, at 4 of 14 points against 5 before. Every other binding row is met. The
power-up rows read a release 0.62 ms to 4.68 ms after every ramp and 2.64 ms
to 4.22 ms after a 1 ms ramp over 40 samples at tt, the quasi-floating gates
within 0.0052 mV after the release and 0.041 mV over 40 samples, and the
supply current at most 47.6 uA. Of the stretch rows, CMRR reads 51.41 dB at
ff_hot, PSRR 28.66 dB on vdd and 28.82 dB on vss at ss_hot, settling after a
falling 0.5 V step 255.9 ns at ss_cold, settling after a rising step at most
1332.6 ns at tt_cold, the input noise 29.8 nV/rtHz to 47.7 nV/rtHz and the
offset 16.3 mV at 3 sigma over 40 samples at tt. The offset testbench
without mismatch reads 0.89 mV at tt against 0.29 mV before.

17 Not run
==========

No layout, extraction, DRC or LVS exists for the OTA, so the area row and
every row on the extracted netlist are open. The sf and fs corners are not
in the specification and were not run. The slew train runs at the step of
the slew rows and 20 pF alone.

For the followers of section 11, the sign-off run after the change ran once.
The range sweep ran on the netlist with two-finger followers alone, and the
netlist before the change was read only at the end levels of the two steps,
in the sign-off run. The mismatch run with 300 samples, the sizing run, the
pseudo-resistor runs and the 40-cycle trains of section 6 were not repeated
after the change, so sections 4 to 10 keep the figures of the single-finger
followers. The centroid checker cannot judge M3 and M4 until the input quad
is drawn, and the SKY130 followers are not part of this study.

For sections 12 to 16, each lever ran as a copy of the schematic netlist
through ``signoff sim``, and the sign-off run ran once on the one-sided variant,
``c1qn``, and once on ``sy4``. The mismatch run with 300 samples, the sizing
run, the pseudo-resistor runs and the range sweep of section 11 were not
repeated on it, and the release swing was read for ``base``, ``s4b`` and ``c1qn`` alone
(section 13.5). The wider sink stack was joined with LS3 once (``ws``,
section 15), and the tracking bias with LS3 alone (``c3``).
