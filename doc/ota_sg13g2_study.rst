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

Four kinds of run made the figures, and each table names its run.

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
down. Section 6 gives the figures.

MR1 and MR2 take their gate from a replica, MRR, which carries a current of
a few nA from the sink MNR (finding R1). The pseudo-resistance then scales
with that current rather than with the leakage of a device at V_GS = 0,
which is far too small at the cold corners. Section 5 gives the figures.

The sizes of the signal path are listed below, in um. The bias unit IB is
6 uA, because MB1 is 3.33 um wide against 1 um for each IB/4 unit, and
the follower ratio n = W1/W3 is about 3.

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
     - 1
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
   * - MR1, MR2, MRR
     - ``sg13_lv_pmos``
     - 0.15
     - 0.13
     - 1
     - pseudo-resistors and replica
   * - CBAT1, CBAT2
     - ``cap_cmim``
     - 36
     - 36
     -
     - batteries, 1.95 pF at tt

Every finger is at most 10 um wide and every length at most 10 um, the
limits that the kit's xschem checks give for both oxides.

The nA currents come from one chain. MPT1, 0.15/10 from ``vbp``, feeds
MNT1, twenty fingers of 0.15/10 as a diode. MNR and MNX are single fingers
of the same size, so each carries a twentieth of MPT1's current. MNR sinks
the replica current. MNX feeds MPX, twenty thick-oxide fingers of 0.3/10,
and MPY, one such finger, charges CPOR (25 um × 25 um) on node ``hold``
with a four-hundredth of MPT1's current. Two inverters turn ``hold`` into
``por``, and while ``por`` is low the switches MS1 and MS2 join each
quasi-floating gate to g11. The timer counts up from 0 V, where the SKY130
hold counts down from a coupled step, because the unit ratios of the chain
hold over the corners while a single long device did not. Thick-oxide
fingers in MPX and MPY keep the leakage at ff_hot below the timer current.

3 Results on the schematic
==========================

The sign-off run ends SIGNOFF OPEN. Every binding row is met on the
schematic at every corner and sample except ``slew_fall``, which misses at
tt_hot and ff_hot. The worst figure of each row is listed below.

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
     - 60.3
     - dB
     - ss_hot
   * - ``gbw``
     - at least 3
     - 6.68
     - MHz
     - ss_hot
   * - ``phase_margin``
     - at least 55
     - 55.9
     - deg
     - ss_cold
   * - ``slew_rise``
     - at least 4
     - 4.61
     - V/us
     - ss_cold
   * - ``slew_fall``
     - at least 4
     - 2.99, missed
     - V/us
     - ff_hot, and 3.81 at tt_hot
   * - ``supply_current``
     - at most 60
     - 46.7
     - uA
     - ff_hot
   * - ``supply_current_mc``
     - at most 60
     - 53.2
     - uA
     - ff_cold, sample 22
   * - ``qfg_bias``, ``qfg_bias_mc``
     - within ±10
     - 0.0037
     - mV
     - ff_hot, sample 38
   * - ``pair_current`` (own)
     - 3 to 7
     - 4.14 to 5.63
     - uA
     - ss_cold, ff_hot
   * - ``branch_current`` (own)
     - at least 2.5
     - 2.72
     - uA
     - ss_cold, top of the step
   * - ``powerup_release`` (own)
     - 1.2 to 6
     - 1.29 to 4.06
     - ms
     - ff_hot, ss_cold
   * - ``powerup_release_mc`` (own)
     - 1.2 to 6
     - 2.50 to 3.42
     - ms
     - tt
   * - ``powerup_qfg`` (own)
     - within ±10
     - 0.0012
     - mV
     - ff_hot

The slew rows at each corner are listed below, from the sign-off run.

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
     - 4.81
     - 4.73
     - 4.71
     - 4.61
     - 4.65
     - 4.85
     - 4.74
   * - falling, V/us
     - 4.39
     - 4.36
     - 3.81
     - 4.23
     - 4.02
     - 4.43
     - 2.99

The supply current at tt is 45.5 uA, inside the 48 uA that the plan allows
there. Of the stretch rows, settling after a falling 0.5 V step (259 ns at
ss_cold), CMRR (72.9 dB), PSRR on vdd (63.7 dB) and on vss (65.1 dB) are
met. Settling after a rising 0.5 V step is missed, 1618 ns at tt, because
the 0.2 V to 0.7 V settling step leaves the input window at its top. The
input noise at 1 MHz is 26.4 nV/rtHz to 41.0 nV/rtHz. The offset row is
missed at −14.9 mV to 14.3 mV as mean ± 3 sigma over 40 samples, and the
area row waits for the layout.

The aims of the architecture plan, section 4.2, are met except the slew.
The GBW is at least 6.68 MHz against the aim of 4.5 MHz. The rising slew is
at least 4.61 V/us, and the falling slew misses 4 V/us at the two hottest
corners of the typical and fast processes.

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
     - the sign-off figure

Each change that widens the window at ff_hot narrows it at the top of the
step at ss_cold, where M6 runs out of drain voltage, g6 falls and the
coupled fall in M9's current takes M7 and M8 down with it. The miss is
therefore kept in ``signoff/pending`` with its best figure.

The 0.5 V settling step of the stretch rows runs 0.2 V to 0.7 V. It is
measured and printed though it cannot fit. Its rising edge settles in
236 ns to 1618 ns and its falling edge in 201 ns to 259 ns.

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
   * - Thick-oxide M9, replica fed by MNR, sign-off with 40 samples
     - at most 0.0037 mV

The thick-oxide device removes the tunnelling current, but the plain
pseudo-resistor still fails at the cold corners, where its own conductance
at V_GS = 0 is so small that junction leakage sets the node. The replica
fixes the conductance near I_rep / (n V_T) at every corner.

The pseudo-resistor's conductance at the operating point, from the
operating bench of the sizing run, is 5.8e-8 S at ss_hot to 1.9e-7 S at
ff_hot. With C_BAT and the gate of M9 on the node, the high-pass corner is
4.3 kHz at ss_hot and 16.9 kHz at ff_hot, 400 times below the GBW of
6.74 MHz at ff_hot.

6 DC gain and the output stack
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

7 Equations against simulation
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
     - 6.7 to 10.5
     - MHz
   * - SR, equation (5)
     - 17.9 to 22.2
     - 3.0 to 4.9
     - V/us
   * - M6 release swing
     - 133 to 193
     -
     - mV
   * - SR from the release swing
     - 4.4 to 5.0
     - 3.0 to 4.9
     - V/us
   * - 10% to 90% reading from GBW, PM and SR
     - 4.1 to 4.8
     - 4.6 to 4.9 rising
     - V/us
   * - C_L bound, equation (3)
     - 3.1 to 4.8
     -
     - pF

Equation (2) reads about 1.3 times the simulated GBW, and equation (5)
four to six times the measured slew, for the reasons given in the SKY130
study. The release-swing form lands within 5% of the rising readings at
every corner. It overstates the falling readings at the hot corners, by 10%
at ss_hot, 18% at tt_hot and 53% at ff_hot, where the output stack rather
than the boost limits the fall. The two-pole model predicts the rising
reading within 7% at tt and the cold corners and within 11% at the hot
corners, where the circuit rises faster than the model. The C_L bound stays
under 10 pF with C_b = 0 on the schematic. The thick-oxide M9 has a small
C_gs, so α is near 1 with the 36 um C_BAT.

8 Power-up
==========

The supply-ramp testbench ``powerup`` starts every node at 0 V, ramps vdd
to 1.2 V in 1 ms and reads each quasi-floating gate against g11 at 8 ms,
with gmin at 1e-18 S. The sign-off run reads at most 0.0012 mV at every
corner. The hold lets go 1.29 ms (ff_hot) to 4.06 ms (ss_cold) after the
ramp starts, and 2.50 ms to 3.42 ms over 40 samples at tt. A first timer
with a single long sink let go at 0.5 ms at the fast corners, before the
ramp ended, and needed a 300 um channel to reach 1.2 ms there, beyond the
kit's 10 um limit. The unit-ratio chain of section 2 replaced it.

9 Mismatch over 300 samples
===========================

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
     - 1.38 to 2.49
     - uA
   * - QFG error, seven corners
     - −0.00009 to 0.0037
     -
     - mV

The supply current stays under 60 uA in all 2100 samples, at most 53.4 uA
at ff_cold. The offset sigma of 4.41 mV is below the 6.51 mV of the SKY130
schematic, and the stretch row of ±5 mV stays missed.

10 Not run
==========

No layout, extraction, DRC or LVS exists for the OTA, so the area row and
every row on the extracted netlist are open. The sf and fs corners are not
in the specification and were not run. Supply ramps slower than 1 ms were
not simulated.
