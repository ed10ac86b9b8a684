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

Seven kinds of run made the figures, and each table names its run.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - sign-off
     - ``signoff run signoff/ota_sky130.toml`` on the schematic, seven
       corners and 40 mismatch samples where a row asks for them
   * - sizing
     - ``python3 blocks/ota/sizing.py``, which runs ``signoff sim`` on the
       benches ``operating``, ``loop``, ``step`` and ``transconductance``
       at the seven corners
   * - range sweep
     - ``signoff sim signoff/ota_sky130.toml loop --schematic --corner C
       --at vin=V --at cload=20p`` for V from 0.30 V to 1.10 V in steps of
       0.05 V at the seven corners
   * - present
     - ``signoff sim`` with a configuration that points at a copy of the
       present netlist, the loop testbench at 0.42 V and 0.92 V and the step
       testbench at the seven corners
   * - mismatch
     - ``make mc KIT=sky130 N=300``, the offset and quiescent testbenches
       with 300 samples
   * - variant
     - ``signoff sim`` with a configuration that points at a copy of the
       netlist with one change, named in the text
   * - probe
     - ngspice on a copy of the deck that ``signoff sim`` writes for the
       ``transconductance`` bench, with more nodes printed or more
       frequencies, named in the text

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
     - 64
     - 0.5
     - 16
     - input pair
   * - M3, M4
     - ``pfet_01v8_lvt``
     - 16
     - 0.5
     - 4
     - FVF followers, n = 4
   * - M5, M6
     - ``pfet_01v8_hvt``
     - 2.25
     - 1.5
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
     - 64
     - 1
     - 16
     - NMOS cascodes
   * - M7, M8
     - ``pfet_01v8``
     - 24
     - 0.5
     - 6
     - output sources
   * - M7C, M8C
     - ``pfet_01v8``
     - 32
     - 0.5
     - 8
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
generators MBN (``vcn``) and MBPC (``vcp``). MBN is 1 um by 4.5 um, which
puts ``vcn`` at 0.775 V and the folding nodes at 0.200 V at tt
(section 13). MP11 feeds M11 with IB from ``vbp``.

The power-up hold answers case 1 of the second review, and it waits for the
supply to stop rising. The switches MS1 and MS2 join each quasi-floating
gate to g11 while node ``hold`` is high, through the inverter MPI and MNI
that drives ``por``. A ramp detector holds ``hold`` high while vdd rises. CPOR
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
every other bench sees the bare circuit. The hold answers only a rising
supply soon after power-up. Once it has let go, a move of the supply, a
break in the bias current or a change of temperature is carried onto the
quasi-floating gates, which the pseudo-resistors restore only slowly at the
cold corners. After a move of the size of an ordinary supply tolerance, the
slew, GBW and supply-current rows fail until the gates are restored.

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

A full sign-off run of ``signoff/ota_sky130.toml`` on the schematic, at
seven corners and 40 mismatch samples where the rows ask, met every binding
row and every own row at every corner, except the three slew-train rows at
ss_cold, where the train testbench brackets no level and prints nothing
(section 15). The met rows stay open only because the layout is not drawn.
The run ends SIGNOFF FAIL, through the slew-train rows at ss_cold and
through the new rows of this change, whose pending rows for the missing
layout were added after it. The worst figure of each row is listed below
with its corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 34 14

   * - Row
     - Limit
     - Worst figure
     - Unit
   * - ``dc_gain``
     - at least 60
     - 68.9, ff_hot
     - dB
   * - ``gbw``
     - at least 3
     - 5.75, ff_hot
     - MHz
   * - ``phase_margin``
     - at least 55
     - 60.0, ss_cold
     - deg
   * - ``slew_rise``
     - at least 4
     - 4.84, ss_hot
     - V/us
   * - ``slew_fall``
     - at least 4
     - 4.39, ff_hot
     - V/us
   * - ``supply_current``
     - at most 60
     - 38.9, ff_hot
     - uA
   * - ``supply_current_mc``
     - at most 60
     - 44.5, ff_cold, sample 20
     - uA
   * - ``qfg_bias``, ``qfg_bias_mc``
     - within ±10
     - 0.011, ss_cold, sample 36
     - mV
   * - ``dc_gain_range`` (own)
     - at least 60
     - 62.0, ff_hot at 0.42 V
     - dB
   * - ``phase_margin_range`` (own)
     - at least 55
     - 56.0, ss_cold at 0.92 V
     - deg
   * - ``gbw_range`` (own)
     - at least 3
     - 5.29, ff_hot at 0.42 V
     - MHz
   * - ``pair_current`` (own)
     - 2.5 to 7
     - 4.91 to 6.40
     - uA
   * - ``branch_current`` (own)
     - at least 2.5
     - 4.11, ff_hot
     - uA
   * - ``bias_ripple`` (own)
     - at most 1
     - 0.0011, ff_hot
     - mV
   * - ``powerup_release`` (own)
     - 0.1 to 6 after the ramp
     - 0.65 to 5.39
     - ms
   * - ``powerup_release_mc`` (own)
     - 0.1 to 6 after the ramp
     - 3.01 to 4.75
     - ms
   * - ``powerup_qfg`` (own)
     - within ±10
     - 0.061, ff_cold at 10 ms
     - mV
   * - ``powerup_supply`` (own)
     - at most 60
     - 38.9, ff_hot
     - uA
   * - ``train_qfg`` (own)
     - within ±10
     - −9.36, ff_cold, none at ss_cold
     - mV
   * - ``train_slew_rise`` (own)
     - at least 4
     - 4.66, ss_hot, none at ss_cold
     - V/us
   * - ``train_slew_fall`` (own)
     - at least 4
     - 4.22, ff_hot, none at ss_cold
     - V/us

In the same run the stretch rows of settling (197 ns rising at ss_cold and
212 ns falling at ff_hot), CMRR (88.3 dB), PSRR on vdd (70.2 dB) and on vss
(77.1 dB) are met. The rejection rows now read at 1 uHz, as the loop bench
reads its gain. The stretch range rows of the settling step read the same
levels as the slew step on this kit and give the same figures. The input
noise at 1 MHz is 34 nV/rtHz to 47 nV/rtHz. The offset row is missed with
−13.9 mV to 12.4 mV as mean ± 3 sigma over 40 samples (section 7), and the
area row waits for the layout. The sizing run's operating bench reads
36.2 uA to 38.9 uA of supply, 37.6 uA at tt, inside the 48 uA that the plan
allows there.

The aims of the architecture plan, section 4.2, are met except one. The GBW
is at least 5.75 MHz in the sign-off run against the aim of 4.5 MHz. The
measured slew is at least 4.33 V/us, above the bar of 4 V/us, and the true
slew from the release swing is 4.7 V/us to 5.2 V/us (section 5), short of
the aim of 6 V/us at every corner. The range closure of section 13 lowered
the least rising slew from 5.10 V/us to 4.84 V/us and the least falling slew
from 5.56 V/us to 4.39 V/us, for a higher window
ceiling, and the falling edge at ff_hot keeps 10 % over the bar.

4 Input window and step end points
==================================

The sizing run tabulates both FVF bounds at each corner. The ceiling is
where M5 leaves saturation and the floor where M3 does, first from the
operating point and the equations of the plan, then from a DC sweep of the
buffer in the operating bench. The stack floor is the lowest output at
which M10C stays saturated, V_f2 + V_DS,sat10C, with f2 where the
schematic's own ``vcn`` puts it. The table below lists them in V.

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
     - 1.021
     - 1.091
     - −0.030
     - −0.071
     - 0.249
   * - tt_cold
     - 0.956
     - 1.012
     - −0.209
     - −0.189
     - 0.209
   * - tt_hot
     - 1.112
     - 1.208
     - 0.228
     - 0.083
     - 0.308
   * - ss_cold
     - 0.884
     - 0.924
     - −0.305
     - −0.298
     - 0.212
   * - ss_hot
     - 1.040
     - 1.118
     - 0.131
     - 0.014
     - 0.313
   * - ff_cold
     - 1.028
     - 1.099
     - −0.114
     - −0.118
     - 0.206
   * - ff_hot
     - 1.184
     - 1.297
     - 0.324
     - 0.186
     - 0.305

The ceiling is lowest at ss_cold and the floor highest at ff_hot, as the
plan expected. The common window is 0.186 V to 0.924 V by the sweep and
0.324 V to 0.884 V by the equations, which take the model's V_DSsat and so
lie inside the sweep. The step deck writes its end points as 0.42 V and
0.92 V. The bottom lies 107 mV above the highest stack floor (ss_hot), and
the top 4 mV under the swept ceiling at ss_cold, where the phase margin is
the least (section 13).

The folding node f2 moves by 1.1 mV at tt and 0.6 mV at ff_hot between an
output of 0.67 V and one of 0.42 V in the operating bench, so the stack
floor taken at the operating point holds at the bottom of the step too. The
run at 0.42 V is a variant run whose levels file sets ``vcm`` to 0.42 V. At
0.42 V M10C keeps 222 mV across it at tt and 179 mV at ff_hot, against a
V_DS,sat of 50 mV and 64 mV.

The step at the two extreme corners of the window is listed below, from the
step testbench on the present schematic (section 13).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14

   * - Figure
     - ss_cold
     - ff_hot
     - Unit
   * - rising slew, 10% to 90%
     - 5.04
     - 4.88
     - V/us
   * - falling slew, 10% to 90%
     - 4.92
     - 4.39
     - V/us
   * - rising settling to 0.1%
     - 197
     - 175
     - ns
   * - falling settling to 0.1%
     - 168
     - 212
     - ns
   * - M1 and M2 current at both step ends
     - 4.91 to 5.07
     - 5.97 to 6.40
     - uA
   * - M7 and M8 current at both step ends
     - 4.14 to 4.72
     - 4.11 to 6.07
     - uA

5 Equations against simulation
==============================

The sizing run prints the reference's equations beside the simulated
figures at each corner. Its ranges over the seven corners are listed below.
The simulated transconductance is that of the ``transconductance`` bench,
which holds out and inn at ``vcm`` and reads the current into the output at
100 kHz.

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
   * - Gm = 2 gm1 (1 + α gm9/gm6), equation (2)
     - 1114 to 1448
     - 760 to 1066
     - uS
   * - GBW from equation (2)
     - 8.87 to 11.52
     - 5.75 to 7.89
     - MHz
   * - SR, equation (5)
     - 14.7 to 15.8
     - 4.39 to 5.11
     - V/us
   * - M6 release swing
     - 186 to 276
     - 
     - mV
   * - SR from the release swing
     - 4.65 to 5.23
     - 4.39 to 5.11
     - V/us
   * - 10% to 90% reading from GBW, PM and SR
     - 4.50 to 4.87
     - 4.39 to 5.11
     - V/us
   * - C_L bound, equation (3)
     - 5.32 to 5.59
     - 
     - pF
   * - pseudo-resistor pair, conductance at rest
     - 
     - 1.27e-15 to 3.56e-8
     - S
   * - high-pass corner 1/(2π R (C_BAT + C_gg9))
     - 2.11e-4 to 7.54e3
     - 
     - Hz

Equation (2) reads 1.30 to 1.54 times the simulated transconductance, and
the ratio bends with the corner, least at ss_cold and most at ff_hot. The
bend does not come from frequency. In probe runs of the
``transconductance`` deck from 1 kHz to 1 MHz, the transconductance stays
within 0.15 % of its 100 kHz value at tt and ss_cold. At ff_hot it is flat
from 100 kHz to 1 MHz and falls to 649 uS at 10 kHz and 187 uS at 1 kHz,
below the pseudo-resistor corner of 7.54 kHz, so the 100 kHz reading sees
C_BAT closed at every corner.

The cause is the flipped voltage follower. Equation (2) takes each follower
as ideal, so that s3 follows inp one to one and s4 stays still, and each
half of the pair then moves its current by gm1 per volt. The sizing run
prints two factors from the ``transconductance`` bench that measure how far
this holds, and they are listed below at each corner with the two ratios of
the transconductance. The follower gain is v(s3)/v(inp), and the g6 swing
is v(g6)/v(inp), which equation (2) puts at gm1/gm6.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Follower gain
     - g6 swing
     - gm1/gm6
     - Equation (2) over simulation
     - Gm from the g6 swing over simulation
   * - tt
     - 0.737
     - 2.17
     - 2.84
     - 1.38
     - 1.06
   * - tt_cold
     - 0.748
     - 2.13
     - 2.67
     - 1.32
     - 1.06
   * - tt_hot
     - 0.717
     - 2.14
     - 2.99
     - 1.47
     - 1.06
   * - ss_cold
     - 0.747
     - 2.17
     - 2.68
     - 1.30
     - 1.05
   * - ss_hot
     - 0.723
     - 2.20
     - 2.98
     - 1.42
     - 1.05
   * - ff_cold
     - 0.747
     - 2.10
     - 2.68
     - 1.36
     - 1.06
   * - ff_hot
     - 0.707
     - 2.08
     - 3.00
     - 1.54
     - 1.07

The follower gain is 0.707 to 0.748 and the g6 swing 0.69 to 0.81 of
gm1/gm6, both least at the hot corners, where the output conductance of
each device is largest against its gm. M6 carries the whole change of M1's
current, and C_BAT passes the swing of g6 to M9, so the boosted current
follows the g6 swing rather than gm1/gm6. The sizing run's Gm from the g6
swing, 2 v(g6)/v(inp) (gm6 + α gm9), which is equation (2) with the
simulated swing in place of gm1/gm6, reads 1.05 to 1.07 times the
simulation at every corner. The flat remainder is the part of the folding
current that the output conductance of M1 and M9 at f1, and of M2 and M10
at f2, takes instead of the cascodes.

The factors hardly moved with the range closure of section 13. A variant
run of the ``transconductance`` bench on the netlist before it reads a
follower gain of 0.739 and a g6 swing of 2.08 V/V against a gm1/gm6 of 2.76
at tt, and equation (2) 1.39 times the simulated transconductance.

The follower gain checks against a hand calculation from the operating
bench at tt. M3 carries the fixed current of MF3, so its source follows inp
only as far as the body effect and its output conductance allow, while g5
swings by about as much as g6 and moves the drains of M3 and MF3. The gain
is then
a = (gm3 − (gds3 + gds_F3) v(g6)/v(inp)) / (gm3 + gmb3 + gds3). The
operating figures gm3 = 21.85 uS, gmb3 = 3.75 uS, gds3 = 0.916 uS,
gds_F3 = 0.146 uS and the g6 swing of 2.17 give a = 0.737, against 0.737
simulated. Body effect alone would give gm3/(gm3 + gmb3) = 0.853.

The g6 swing checks the same way against a probe run of the deck at tt
that also prints s4, f1 and g5. g5 moves by −2.17 V/V, as g6 does the other
way. The output being held, the boosted current drives the folding node f1
through the source of M9C, and f1 moves by −3.57 V/V while s4 moves by
0.087 V/V. M1's current then moves by
gm1 (1 − 0.087) − gmb1 0.087 − gds1 (0.087 + 3.57) = 74.5 uS per volt with
gm1 = 97.76 uS, gmb1 = 16.76 uS and gds1 = 3.65 uS, and g6 by that current
over gm6 = 34.39 uS, 2.165 V/V against 2.172 V/V simulated.

Equation (5) reads about three times the measured slew, because its β ratio
is a strong-inversion estimate while M9 sits near weak inversion with a
V_DSsat of 65 mV at tt. The release-swing form of finding R5 lands within
8 % of the measured readings, except the falling edge at ff_hot, where it
reads 19 % high. The two-pole model of finding R6 reads 0.2 % to 11 % under
the rising reading, the widest gap being at ss_cold. The C_L bound stays
under 10 pF, the 2× margin on 20 pF, with C_b = 0 on the schematic. The
extracted layout brings the bottom plate of C_BAT and narrows that margin.

The high-pass corner of the pseudo-resistor spans seven decades over the
corners, from 0.21 mHz at ss_cold to 7.54 kHz at ff_hot, with 5.86 Hz at
tt.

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
a supply that has stopped rising.

The pseudo-resistor's own conductance at the operating point is 3.13e-11 S
at tt and 1.27e-15 S at ss_cold in the operating bench, half that of the
single device it replaces (6.25e-11 S and 2.53e-15 S in the same bench on
the old netlist). The default gmin of 1e-12 S across the drain junctions on
the quasi-floating gate therefore sets the simulated corner at the cold
corners, and the loop bench's reading at 1 uHz lies below it at every
corner.

The table above predates the range closure of section 13. After it, the
sign-off run of section 3 reads a release 0.65 ms to 5.39 ms after the
ramp, gates within 0.061 mV of g11 and at most 38.5 uA in the supply over
all four ramps.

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

The variants above ran on the schematic before the range closure of
section 13. With M1 and M2 four times wider and the followers in four
fingers, the sign-off run of section 3 reads −13.8 mV to 12.3 mV as mean ± 3 sigma over
40 samples at tt, still outside ±5 mV.

8 Mismatch over 300 samples
===========================

The mismatch run ``make mc KIT=sky130 N=300`` runs ``signoff sim`` on the
offset testbench at tt and on the quiescent testbench at the seven corners,
each with 300 samples. On the present schematic the same two ``signoff
sim`` commands were run after the range closure. Their figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 22 22 16

   * - Figure
     - Range
     - Sigma
     - Unit
   * - offset at tt
     - −8.76 to 14.39
     - 3.99
     - mV
   * - offset, mean ± 3 sigma
     - −11.6 to 12.3
     - 
     - mV
   * - supply current, seven corners
     - 31.1 to 44.5
     - 1.41 to 1.98
     - uA
   * - QFG error, seven corners
     - −0.0023 to 0.0116
     - 
     - mV

The supply current stays under 60 uA in all 2100 samples, at most
44.5 uA at ff_cold, and the QFG error stays within 0.012 mV of g11, the
largest at ss_cold. The offset sigma fell from 6.51 mV before the range
closure to 3.99 mV, since the followers and the pair have four times their
old gate area, but 12.3 mV at 3 sigma still misses the 5 mV of the stretch
row.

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
   * - Range closure of section 13, step from 0.42 V
     - 4.84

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
no ramp outside that range was simulated. At ss_cold no gate drifts far
enough in a train of 40 cycles for the slew-train testbench to find a
settled level (section 15). Before the range closure tt_cold and ff_cold
gave no level either, with the old pseudo-resistor or the new one
(section 12).

On the present schematic the train and I-V runs of sections 11 and 12 have
not been repeated, since they record the choice of the pseudo-resistor on
the circuit before the range closure. The variants of section 13 ran the
loop testbench at the two ends of the step and the step testbench, but no
other row.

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

13 Output range closure
=======================

13.1 Failing case
-----------------

The loop testbench read its gain only at ``vcm``, 0.55 V, while the step
testbench rested at 0.28 V and rose to 0.78 V. A buffer must hold its gain
and its phase margin wherever its own testbenches put the output, so the
loop testbench now takes its input level as the parameter ``vin``, and the
own rows ``dc_gain_range``, ``phase_margin_range`` and ``gbw_range`` read it
at both ends of the slew step with the specification's bars.

A variant run of the loop testbench on the committed netlist before this
change, with ``vcm`` at 0.55 V, gave the figures below. Each cell holds the
DC gain in dB and the phase margin in degrees at one input level.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16 16

   * - Corner
     - 0.28 V
     - 0.34 V
     - 0.40 V
     - 0.55 V
     - 0.78 V
   * - tt
     - 33.4, 62.5
     - 47.9, 62.3
     - 59.3, 61.9
     - 67.1, 61.3
     - 70.3, 60.3
   * - tt_cold
     - 48.2, 61.1
     - 60.0, 60.8
     - 64.5, 60.6
     - 68.6, 60.2
     - 70.8, 58.9
   * - tt_hot
     - 28.1, 64.8
     - 32.0, 64.5
     - 41.9, 64.1
     - 63.6, 63.1
     - 69.0, 62.0
   * - ss_cold
     - 47.6, 60.1
     - 60.2, 59.8
     - 65.0, 59.6
     - 69.4, 59.1
     - 71.7, 55.8
   * - ss_hot
     - 28.6, 62.7
     - 32.2, 62.7
     - 41.2, 62.6
     - 64.0, 61.7
     - 69.8, 60.5
   * - ff_cold
     - 48.5, 62.3
     - 59.5, 62.0
     - 63.8, 61.8
     - 67.7, 61.3
     - 69.7, 60.5
   * - ff_hot
     - 27.2, 68.5
     - 31.5, 67.3
     - 42.2, 66.4
     - 62.8, 64.7
     - 68.0, 63.5

The gain at the bottom of the old step is 33.4 dB at tt and 27.2 dB at
ff_hot. The cascode bias ``vcn`` held f2 at 0.267 V at the operating point
of 0.55 V, and the operating bench run on the old netlist with the input at
0.28 V leaves M10C 33.6 mV across it at tt and 18.0 mV at ff_hot, against a
V_DS,sat of 63 mV and 102 mV. The output then stands 1.0 mV above the input
at tt and 3.9 mV at ff_hot, where the 0.1 % band of the settling rows is
0.5 mV. The sizing run's old stack floor, V_DS9,sat + V_DS9C,sat, read
0.12 V at tt and passed the step, because it put f2 at the saturation
voltage of M9 rather than where ``vcn`` holds it. The sizing run now takes
V_f2 + V_DS,sat10C (section 4).

13.2 Changes
------------

The changes are listed below. One pair of step levels serves all corners.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 38

   * - Devices
     - Before
     - After
     - Effect at tt, operating bench before and after
   * - MBN
     - 1/12
     - 1/4.5
     - ``vcn`` from 0.920 V to 0.775 V, f2 from 0.267 V to 0.200 V
   * - M9C, M10C
     - 16/0.5, four fingers
     - 64/1, sixteen fingers
     - V_GS10C from 0.653 V to 0.575 V, V_DS,sat10C from 56 mV to 49 mV
   * - M1, M2
     - 16/0.5, four fingers
     - 64/0.5, sixteen fingers
     - n stays 4, gm1 from 73.9 uS to 97.8 uS
   * - M3, M4
     - 4/0.5, one finger
     - 16/0.5, four fingers
     - V_SG3 from 0.542 V to 0.455 V
   * - M5, M6
     - 2/2
     - 2.25/1.5
     - V_SD5,sat from 0.376 V to 0.324 V
   * - M7, M8
     - 48/1, twelve fingers
     - 24/0.5, six fingers
     - gate capacitance on g7 from 391 fF to 99 fF
   * - M7C, M8C
     - 8/0.5, two fingers
     - 32/0.5, eight fingers
     - 
   * - step levels
     - 0.28 V to 0.78 V, ``vcm`` 0.55 V
     - 0.42 V to 0.92 V, ``vcm`` 0.67 V
     - 

Each variant below puts one group back to its old size in the present
schematic. The loop testbench ran at 0.42 V and 0.92 V and the step
testbench at the seven corners, and the table gives the least figure of
each over the corners. The first row, with no group put back, is the
present run.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 20 16

   * - Old size put back
     - Gain at 0.42 V, dB
     - Phase margin at 0.92 V, deg
     - Slew rising, falling, V/us
     - M7 and M8 current, uA
   * - none, the present schematic
     - 62.0
     - 56.0
     - 4.84, 4.39
     - 4.11
   * - MBN at 1/12
     - 35.4
     - 57.8
     - 6.31, 5.79
     - 4.02
   * - M9C and M10C at 16/0.5, four fingers
     - 61.5
     - 60.4
     - 2.57, 2.56
     - 3.73
   * - M1 and M2 at 16/0.5, four fingers, M3 and M4 at 4/0.5, one finger
     - 61.8
     - 52.6
     - 4.69, 4.25
     - 2.13
   * - M5 and M6 at 2/2
     - 61.9
     - 46.5
     - 5.41, 5.07
     - 3.22
   * - M7 and M8 at 48/1, twelve fingers
     - 62.1
     - 51.8
     - 4.87, 4.37
     - 4.11
   * - M7C and M8C at 8/0.5, two fingers
     - 61.9
     - 56.2
     - 4.75, 4.41
     - 4.11

Lowering ``vcn`` is what gives the bottom of the step its gain. MBN at its
old length leaves 35.4 dB at 0.42 V at ff_hot. A lower ``vcn`` also lowers
the folding nodes, on which M9 and M10 must carry their peak current of
about 100 uA while the output slews, and with the old cascodes the slew
falls to 2.57 V/us at ff_cold. The cascodes of 64/1 um need 78 mV less gate
voltage, so f1 and f2 fall by 67 mV while ``vcn`` falls by 145 mV. Their
longer channel raises the least gain at 0.92 V from 68.0 dB to 70.5 dB, and
their larger gates add 0.18 pF to each folding node, which costs 4.4° of
phase margin at 0.92 V.

M11C was first widened with M9C and M10C to 64/1 um. M11 is a diode of
8/0.5 um whose drain lies above M11C, and with the wide cascode that local
loop rings (section 14). M11C therefore keeps its old size of 16/0.5 um.

The followers get four fingers of the pair's 4 um finger width, so that
they can share a centroid in the input quad (design review, R12), and M1
and M2 grow with them to keep n = 4. Both changes of the FVF raise its
ceiling. M3 and M4 lower V_SG3 by 87 mV, and M5 and M6 lower V_SD5,sat by
52 mV, which lifts the swept ceiling at ss_cold from 0.790 V to 0.924 V.
Near the ceiling M5 leaves saturation and the phase margin falls, so with
either group back at its old size the phase margin at 0.92 V drops to
52.6° or 46.5° at ss_cold. The old pair and followers also starve M7 and
M8 to 2.13 uA at ss_cold, under the 2.5 uA of ``branch_current``. The
shunts' smaller overdrive costs slew. The release swing of M6, 215 mV to
305 mV before, is 186 mV to 276 mV now (section 5), and with the old shunts
the least slews are 5.41 V/us rising and 5.07 V/us falling.

M7 and M8 keep their W/L of 48 at a quarter of the gate area, which raises
the pole of the mirror at g7. They add 4.2° of phase margin at 0.92 V at
ss_cold, and the settling reads 197 ns rising and 212 ns falling at worst
against 228 ns both ways with the old devices. M7C and M8C are the smallest
of the changes. They move no loop figure at any corner by more than
0.14 dB or 0.20°, and they raise the least rising slew from 4.75 V/us to
4.84 V/us.

The step moves up by 0.14 V. Its bottom stays 107 mV above the highest
stack floor of section 4, and its top 4 mV under the swept ceiling at
ss_cold. ``vcm`` sits at the middle of the step. At 0.42 V the output
stands 0.15 mV above the input at tt and 0.27 mV at ff_hot in the operating
bench, inside the 0.5 mV band.

13.3 Figures after the change
-----------------------------

A full sign-off run of ``signoff/ota_sky130.toml`` on the schematic, at
seven corners and 40 samples where the rows ask, gave the figures of
section 3. Every binding row and every own row is met at every corner, the
slew-train rows at ss_cold aside. The loop testbench reads the range rows
below at both ends of the slew step, from the sizing run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Gain at 0.42 V, dB
     - Gain at 0.92 V, dB
     - Phase margin at 0.42 V, deg
     - Phase margin at 0.92 V, deg
     - GBW at 0.42 V, MHz
     - GBW at 0.92 V, MHz
   * - tt
     - 66.5
     - 71.6
     - 62.9
     - 60.2
     - 6.83
     - 7.16
   * - tt_cold
     - 67.6
     - 71.4
     - 62.0
     - 59.4
     - 7.68
     - 7.99
   * - tt_hot
     - 62.6
     - 70.9
     - 65.7
     - 62.3
     - 5.56
     - 5.94
   * - ss_cold
     - 68.0
     - 71.7
     - 61.1
     - 56.0
     - 7.60
     - 8.13
   * - ss_hot
     - 62.8
     - 71.2
     - 64.0
     - 61.2
     - 5.66
     - 5.93
   * - ff_cold
     - 67.2
     - 71.0
     - 63.1
     - 60.9
     - 7.74
     - 8.02
   * - ff_hot
     - 62.0
     - 70.5
     - 68.4
     - 63.6
     - 5.29
     - 5.92

Against the schematic before the change, the least gain at ``vcm`` rose
from 62.8 dB to 68.9 dB, the least phase margin from 59.0° to 60.0° and the
least GBW from 5.29 MHz to 5.75 MHz, in the sizing run and the sign-off
run alike.

13.4 Output range
-----------------

The range sweep runs the loop testbench on the present schematic from
0.30 V to 1.10 V in steps of 0.05 V at the seven corners. Its DC gain in dB
is listed below.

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
   * - 0.30
     - 56.4
     - 62.3
     - 40.0
     - 62.5
     - 40.1
     - 62.0
     - 38.7
   * - 0.35
     - 62.8
     - 65.5
     - 53.3
     - 65.8
     - 53.2
     - 65.1
     - 52.5
   * - 0.40
     - 65.7
     - 67.1
     - 60.8
     - 67.5
     - 61.0
     - 66.7
     - 60.2
   * - 0.45
     - 67.4
     - 68.2
     - 64.4
     - 68.5
     - 64.7
     - 67.7
     - 63.9
   * - 0.50
     - 68.4
     - 68.9
     - 66.4
     - 69.3
     - 66.7
     - 68.4
     - 65.9
   * - 0.55
     - 69.1
     - 69.4
     - 67.6
     - 69.8
     - 68.0
     - 69.0
     - 67.1
   * - 0.60
     - 69.7
     - 69.8
     - 68.5
     - 70.2
     - 68.9
     - 69.4
     - 68.0
   * - 0.65
     - 70.2
     - 70.2
     - 69.1
     - 70.6
     - 69.5
     - 69.8
     - 68.7
   * - 0.70
     - 70.6
     - 70.5
     - 69.6
     - 70.9
     - 70.0
     - 70.1
     - 69.2
   * - 0.75
     - 70.9
     - 70.8
     - 70.0
     - 71.2
     - 70.4
     - 70.3
     - 69.6
   * - 0.80
     - 71.1
     - 71.0
     - 70.4
     - 71.4
     - 70.7
     - 70.6
     - 70.0
   * - 0.85
     - 71.3
     - 71.2
     - 70.6
     - 71.6
     - 70.9
     - 70.8
     - 70.2
   * - 0.90
     - 71.5
     - 71.4
     - 70.8
     - 71.7
     - 71.1
     - 70.9
     - 70.4
   * - 0.95
     - 71.7
     - 71.5
     - 70.9
     - 71.8
     - 71.2
     - 71.1
     - 70.5
   * - 1.00
     - 71.8
     - 71.6
     - 70.9
     - 71.7
     - 71.2
     - 71.2
     - 70.5
   * - 1.05
     - 71.8
     - 71.6
     - 70.5
     - 71.6
     - 70.9
     - 71.3
     - 70.1
   * - 1.10
     - 71.7
     - 71.5
     - 69.1
     - 71.1
     - 69.6
     - 71.3
     - 68.3

The phase margin in degrees of the same runs is listed below.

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
   * - 0.30
     - 63.9
     - 62.7
     - 68.6
     - 61.7
     - 65.9
     - 63.8
     - 73.9
   * - 0.35
     - 63.4
     - 62.4
     - 67.0
     - 61.5
     - 64.9
     - 63.4
     - 70.9
   * - 0.40
     - 63.0
     - 62.1
     - 66.0
     - 61.2
     - 64.2
     - 63.2
     - 69.0
   * - 0.45
     - 62.7
     - 61.9
     - 65.3
     - 61.0
     - 63.7
     - 62.9
     - 67.7
   * - 0.50
     - 62.4
     - 61.7
     - 64.8
     - 60.8
     - 63.4
     - 62.7
     - 66.8
   * - 0.55
     - 62.2
     - 61.5
     - 64.4
     - 60.6
     - 63.0
     - 62.5
     - 66.1
   * - 0.60
     - 61.9
     - 61.3
     - 64.0
     - 60.4
     - 62.8
     - 62.2
     - 65.6
   * - 0.65
     - 61.6
     - 61.1
     - 63.7
     - 60.1
     - 62.5
     - 62.0
     - 65.2
   * - 0.70
     - 61.3
     - 60.9
     - 63.4
     - 59.9
     - 62.3
     - 61.8
     - 64.8
   * - 0.75
     - 61.1
     - 60.6
     - 63.1
     - 59.6
     - 62.0
     - 61.6
     - 64.5
   * - 0.80
     - 60.9
     - 60.4
     - 62.9
     - 59.2
     - 61.8
     - 61.4
     - 64.2
   * - 0.85
     - 60.6
     - 60.1
     - 62.7
     - 58.5
     - 61.5
     - 61.2
     - 64.0
   * - 0.90
     - 60.3
     - 59.6
     - 62.4
     - 57.0
     - 61.3
     - 61.0
     - 63.7
   * - 0.95
     - 60.0
     - 58.8
     - 62.2
     - 54.0
     - 61.0
     - 60.6
     - 63.5
   * - 1.00
     - 59.4
     - 57.1
     - 61.9
     - 48.8
     - 60.5
     - 60.1
     - 63.2
   * - 1.05
     - 58.4
     - 53.6
     - 61.6
     - 41.8
     - 59.9
     - 59.2
     - 63.0
   * - 1.10
     - 56.4
     - 48.0
     - 61.2
     - 34.3
     - 58.7
     - 57.1
     - 62.8

The gain is least at ff_hot at every level, and it falls steeply below
0.40 V as M10C runs out of room above f2. The phase margin is least at
ss_cold at every level, and it falls steeply above the swept FVF ceiling of
each corner, 0.924 V at ss_cold and 1.012 V at tt_cold. The GBW is at least
5.21 MHz from 0.40 V to 0.95 V, and 4.58 MHz at 0.30 V at ff_hot.

Runs at 0.01 V steps near the two edges, at the corner that sets each,
read 59.1 dB at 0.39 V and 60.2 dB at 0.40 V at ff_hot, and 55.4° at
0.93 V and 54.7° at 0.94 V at ss_cold. A DC gain of at least 60 dB and a
phase margin of at least 55° hold at every corner for outputs from 0.40 V
to 0.93 V, which holds the 0.42 V to 0.92 V step with 20 mV to spare at
the bottom and 10 mV at the top.

14 Ringing of the M11 loop
==========================

M11 is a diode whose drain lies above its cascode M11C, so g11, d11 and the
two devices form a local loop with a pole at each node. While the range was
closed (section 13), M11C grew with M9C and M10C to 64 um by 1 um in 16
fingers. The slew-train testbench then read levels that scattered by
±0.5 mV from cycle to cycle, and a probe of g11 found it ringing without
decay between 0.583 V and 0.664 V at tt, while the output stayed within
0.1 mV of its level. The loop and step rows all passed, since none of them
looks at g11.

The probe runs the circuit of the ``slewtrain`` testbench on copies of the
netlist for three cycles from both gates forced 10 mV below g11, at reltol
1e-3, and samples g11 every 0.25 us from 4 us to 19 us. The span of g11 over
these samples, edges included, is listed below in mV for each size of M11C.

.. list-table::
   :header-rows: 1
   :widths: 23 11 11 11 11 11 11 11

   * - M11C, W/L in um, fingers
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 64/1, 16
     - 80.9
     -
     -
     -
     -
     -
     -
   * - 32/1, 8
     - 1.29
     -
     -
     -
     -
     -
     -
   * - 24/1, 6
     -
     - 1.82
     - 0.58
     - 1.19
     - 0.20
     - 3.27
     - 0.59
   * - 16/1, 4
     - 0.13
     - 0.30
     - 0.05
     - 0.60
     - 0.09
     - 0.17
     - 0.12
   * - 16/0.5, 4, committed
     - 0.03
     - 0.03
     - 0.06
     - 0.03
     - 0.05
     - 0.02
     - 0.11

The committed M11C is again 16 um by 0.5 um in 4 fingers, the size before
the range closure. The step testbench now reads
the swing of g11 over the last microsecond of each hold, and the project's
own row ``bias_ripple`` holds it within 1 mV at every corner. With the wide
cascode the step testbench read 133 mV and 135 mV at tt in one run on a
copy of the netlist, and 62 mV to 221 mV at tt, the cold corners and ff_hot
in a variant run of the three end corners. With the committed one it reads
at most 0.0011 mV over the seven corners in the sign-off run of section 3.
The planted fault ``cascode_ring`` of ``signoff/ota_sky130.toml`` widens
M11C to 64/1 in a copy of the schematic, and a sign-off run of a scratch
copy of the configuration found ``bias_ripple`` at 220.7 mV at ff_cold,
with 10 of 14 readings outside the bar.

15 Slew train after the range closure
=====================================

The slew-train testbench follows the step testbench to its new levels, a
square wave from 0.42 V to 0.92 V, and reads its trains at reltol 1e-5 and
vntol 1e-15 (section 11 gives the method). The settled level of each gate
against g11 and the slew rates at that level are listed below, from the
sign-off run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17

   * - Corner
     - qfg9, mV
     - qfg10, mV
     - Rising, V/us
     - Falling, V/us
   * - tt
     - −8.67
     - −8.75
     - 4.70
     - 4.62
   * - tt_cold
     - −0.34
     - −0.27
     - 5.06
     - 4.95
   * - tt_hot
     - −4.18
     - −4.20
     - 4.71
     - 4.52
   * - ss_cold
     - no value
     - no value
     - no value
     - no value
   * - ss_hot
     - −5.13
     - −5.17
     - 4.66
     - 4.56
   * - ff_cold
     - −9.30
     - −9.36
     - 4.67
     - 4.56
   * - ff_hot
     - −5.57
     - −5.81
     - 4.69
     - 4.22

Six corners meet the ±10 mV of ``train_qfg`` and the 4 V/us of both slew
rows. The margin is thin at ff_cold and tt, where the levels sit 0.6 mV and
1.2 mV inside the bar. At ss_cold every train from −30 mV to +50 mV drifts
up by 5e-4 to 3e-3 uV per cycle, a few times the testbench's floor of 3e-4
and all of one sign, so no level is bracketed and the testbench prints
nothing. A drift of 3e-3 uV per cycle moves the gate by 3 mV in a million
cycles, 6 s of the square wave. The three train rows stay in
``signoff/pending`` for that corner.

The seven corners of the testbench ran in 2 min 57 s with four runs at a
time on this machine, in ``signoff sim signoff/ota_sky130.toml slewtrain
--schematic -j 4``.

16 Layout
=========

16.1 Scope
----------

This section describes the first layout of ``ota_classab`` on SKY130. It
is drawn by ``blocks/ota/layout.py`` from the library's primitives, with
every device size read from the committed netlist
``blocks/ota/sky130/ota_classab.spice``. ``make ota KIT=sky130`` writes the
layout into ``build/sky130/ota/`` and nothing of it is committed. The
figures come from the runs listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Command
   * - build
     - ``make ota KIT=sky130``, which writes ``ota_classab.gds``, the pin
       file ``ota_classab.json``, the drawn netlist
       ``ota_classab.layout.spice`` and the three views of every group in
       ``groups/``
   * - layout
     - ``signoff run build/issue15/ota_layout.toml --only drc,lvs,pex -v``,
       with a scratch copy of ``signoff/ota_sky130.toml``
       whose layout is the built GDS and whose cell has
       ``parasitics = "rc"``
   * - capacitance
     - ``signoff run build/issue15/ota_layout_c.toml --only pex``, the same
       copy with ``parasitics = "c"``
   * - post-layout
     - ``signoff sim build/issue15/ota_layout_c.toml loop --corner C --at
       cload=20p`` and ``quiescent --corner C --samples 0`` at each of the
       seven corners on the netlist of the capacitance run, the loop also
       with ``--schematic``, and the loop at tt with
       ``build/issue15/ota_layout.toml`` on the netlist of ``rc``
   * - step
     - ``signoff sim build/issue15/ota_layout_step.toml step --corner C
       --at cload=20p --at vstep=0.5`` at each corner, extracted and with
       ``--schematic``, where the scratch configuration takes a copy of
       ``benches/sky130/step.sp`` without its device-current probes
       (section 16.5), and the same at tt with ``parasitics = "rc"``
   * - variant
     - ``signoff sim`` with ``--schematic`` on a copy of the schematic
       netlist with the capacitors named in the text added
   * - own checks
     - ``onager check centroid`` and ``onager check rings`` on the three
       views of each group in ``build/sky130/ota/groups/``
   * - picture
     - ``build/venv/bin/python blocks/ota/picture.py
       build/sky130/ota/ota_classab.gds doc/ota_sky130_layout.png --width
       800`` on the GDS of the build run
   * - sign-off
     - ``taskset -c 2,3 signoff run signoff/ota_sky130.toml`` on the build
       run's GDS and extraction, sections 16.4, 16.5 and 16.7
   * - comparison
     - ``signoff sim`` of the loop and currents testbenches at the seven
       corners on a scratch copy of ``signoff/ota_sky130.toml`` with
       Magic's netlist of ``signoff`` and with the project's, section 16.8
   * - attempts
     - the loop and step testbenches, run with ngspice on the decks of
       ``signoff sim``, with the cells replaced by a copy of the schematic
       netlist with the change and the wiring capacitors of an extraction,
       and ``signoff run --only drc,lvs,pex`` and ``signoff sim loop`` on
       the drawn attempts, section 16.6

16.2 Floorplan
--------------

The groups are stacked in ten rows, numbered from 0 at the batteries
upward, in ``ROWS`` of ``blocks/ota/layout.py``. The signal path sits on
the axis x = 0, and every group on the axis is a primitive that is
symmetric about its own centre. The bias generators and the inverter of the
power-up hold sit left of the axis, and the chain mirrors, the ramp
detector and CPOR right of it. The positions in the table below are the
centre of each group in x and its lower edge in y, in um, with the axis at
x = 0 and the foot of the batteries at y = 0.

.. list-table::
   :header-rows: 1
   :widths: 12 30 34 8 8 8

   * - Group
     - Devices
     - Drawn by
     - Size, um
     - x
     - y
   * - psource
     - M7, M8
     - ``transistors``, ABBA three times, ntap ring
     - 14.05 × 7.54
     - 0.00
     - 142.44
   * - pcascode
     - M7C, M8C
     - ``diff_pair``, split, ABBA
     - 20.53 × 8.34
     - 0.00
     - 132.10
   * - shunt
     - M5, M6
     - ``transistors``, AB, ntap ring
     - 9.69 × 6.24
     - 0.00
     - 123.87
   * - quad
     - M1, M2, M3, M4
     - ``diff_pair``, split, ABBA, 4 followers, two rows
     - 27.82 × 17.05
     - 0.00
     - 104.82
   * - ncascode
     - M9C, M10C
     - ``diff_pair``, split, ABBA/BAAB
     - 31.68 × 15.24
     - 0.00
     - 87.58
   * - nbias
     - MB1, MB2, MF3, MNT1, MF4, MNP
     - ``mirror`` 4:1:1:1:1:1, one row
     - 31.71 × 6.04
     - 0.00
     - 79.53
   * - fold
     - M9, M10, M11
     - ``transistors``, AABBCCEEDD
     - 11.26 × 8.62
     - 0.00
     - 68.91
   * - switch
     - MS1, MS2
     - ``diff_pair``, bulk on source, ntap ring on g11
     - 5.09 × 4.41
     - 0.00
     - 62.47
   * - pseudo
     - MR1A, MR1B, MR2A, MR2B
     - ``pseudo_resistor``, pair
     - 10.41 × 5.45
     - 0.00
     - 55.02
   * - battery
     - CBAT1, CBAT2
     - ``mim_array`` 1:1, 4 units of 10 × 10 each, dummy ring
     - 67.68 × 53.02
     - 0.00
     - 0.00
   * - m11c
     - M11C
     - ``transistors``
     - 6.58 × 7.03
     - 14.00
     - 68.91
   * - pbias
     - MBP, MPN, MP11
     - ``mirror`` 1:1:4, one row
     - 23.30 × 4.96
     - −34.00
     - 87.58
   * - mbpc
     - MBPC
     - ``transistors``
     - 10.54 × 4.16
     - −34.00
     - 104.82
   * - mbn
     - MBN
     - ``transistors``
     - 6.93 × 4.04
     - −30.00
     - 68.91
   * - mni, mpi
     - MNI, MPI
     - ``transistors``
     - 6.18 × 3.44, 6.29 × 3.56
     - −30.00
     - 62.47, 55.02
   * - mpt, mpt1
     - MPT1, MPT2
     - ``mirror`` 20:1 and ``transistors`` of 20 units
     - 65.91 × 4.55, 52.42 × 4.16
     - 72.00
     - 104.82, 123.87
   * - mnt, mnt1 to mnt3
     - MNT2, MNT3
     - ``mirror`` 20:1 and three ``transistors`` of 20 units
     - 65.80 × 4.45, 52.31 × 4.04
     - 72.00
     - 62.47, 68.91, 79.53, 87.58
   * - ramp
     - MPD1, MPD2
     - ``mirror`` 1:10, one row
     - 63.51 × 4.04
     - 72.00
     - 55.02
   * - cpor
     - CPOR
     - ``mim_array`` 1:1, 2 units of 20 × 20 each, no dummies
     - 41.76 × 46.81
     - 62.00
     - 0.00

Every MOS group has a guard ring of its body's type, so every diffusion lies
inside a closed tap ring, at most 8 um from it in the quad and less
elsewhere, within the 15 um of LU.2 and LU.3. The switches MS1 and MS2 sit
in an n-well of their own on g11, with an ntap ring on g11. The block
measures 152.60 um × 149.97 um, 22,887 um², inside the 30,000 um² of the
stretch row ``area``.

Four choices follow from the primitives as they are. M9 and M10 have twice
the fingers of M11, and ``transistors`` gives each letter of its pattern the
same count, so M9 is drawn as letters A and D and M10 as B and E, which
puts all three centroids on the row's centre. The kit devices with ``mult``
are drawn as that many single-finger units. MPT1 takes two rows of 20 and
MNT2 four rows of 20, the first row of each in a ``mirror`` with the output
unit at its centre, and MPD2 takes ten units around MPD1 in the ramp
mirror. Each C_BAT of 20 um × 20 um is four units of a
quarter, as the sign-off test cell ``mim_cbat``, and CPOR of 40 um × 40 um
is the two halves of a 1:1 array in parallel, since ``mim_array`` draws no
single capacitor. A one-finger device of its own row has no end dummies,
because the row ends on its drain and a dummy there would stay a device.

The layout of the build run is shown below. The picture leaves out implants,
markers and cuts.

.. image:: ota_sky130_layout.png
   :width: 100%

16.3 Wiring
-----------

All wiring between the groups runs in Metal2, Metal3 and Metal4, above the
groups' own Metal1 and Metal2. Each port leaves its group on the Metal2 bus
that the primitive gives it, run on past the group's edge on the side that
the floorplan names, and climbs by a via onto a vertical Metal3 column. The
columns end on horizontal Metal4 lanes, one or more for each net, and the
lanes of one net are joined by a Metal3 spine left of the block. A ring
reaches its supply lane through a via stack on the ring side that faces the
lane. The wire sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Note
   * - column and lane width
     - 0.40 um
     - one via of 0.2 um at each end
   * - column and lane pitch
     - 0.80 um
     - at least the space of m3.2 and m4.2 between them
   * - gutter beside a group
     - 0.60 um
     - from the group's edge to its first column
   * - shortest column
     - 0.80 um
     - for the least Metal3 area of m3.6

The lanes are written out in ``LANES`` as a net, a row and a slot, and the
mirrored nets f1 and f2, g5 and g6, s3 and s4, d7 and d8, qfg9 and qfg10
share one slot on either side of the axis. The column of each exit is
written out in ``COLUMNS`` as a step of one pitch outward from its group's
gutter and the jog of its pad, the via stack of each ring in ``RINGS`` as a
step along the ring's side, and the spine of each supply in ``SPINES``. The
script draws each at its place and stops with an error where a wire would
come within its space of another net's, so nothing is searched. The two
exits of a mirrored pair in one group take the same step, so that their
columns lie at mirror positions about the axis, within the 5 nm by which a
group of an odd number of grid steps sits off it. A Metal2 bus whose
neighbour leaves on the same side can't take its via beside it, because
the via's enclosure of 0.28 um is wider than the bus of 0.26 um, so its
column starts from a short Metal2 jog away from the neighbour. The steps
are the first clear ones, which a search in an earlier version of the
script found, and the drawing with them is the same, shape for shape, as
that search's. The primitives stack their buses in an
order that is not mirrored, so the two exits of a pair may leave at
different heights.

The ports are labelled on their Metal4 lanes in the top cell, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Lane
   * - ``vdd``
     - across the whole block, at rows 6 and 9
   * - ``vss``
     - across the whole block, at rows 1 and 3
   * - ``inp``, ``inn``
     - at the quad, to the left and right edges
   * - ``out``
     - at the NMOS cascodes, to the right edge
   * - ``ibias``
     - at the NMOS bias mirror, to the left edge

16.4 Checks
-----------

The sign-off run of section 16.7 passes DRC on the kit's KLayout deck and
on Magic's full rules, LVS with the six ports and the device sizes, and
extraction. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 58 22

   * - Check
     - Result
     - Time
   * - ``drc``
     - no violation
     - 3 s to 18 s
   * - ``lvs``
     - 44 devices and 6 ports match, port order as the configuration's
     - 1 s to 2 s
   * - ``pex``, ``c``
     - 1,450 fF of wiring with the narrow plate lines of section 16.6,
       against 1,793 fF in the first drawing
     - 1 s to 2 s
   * - ``ota_classab.area_um2``
     - 22,887
     -

The own checkers pass on the quad, where M1 and M2 and M3 and M4 each share
a centroid, on the folding row, where M9, M10 and M11 share one, on both
cascode pairs, on the output sources and on the batteries, each with no
difference at the checker's resolution of 0.1 nm. The ring checker finds a
closed ring with every gate inside on each of the 24 groups. The checkers
first read no gate that is longer than wide, since they took the diffusion
to lie beside the gate's shorter sides, and left the bias mirrors, the
single bias devices, the chain mirrors and the ramp detector unmeasured.
They now probe both pairs of sides, ``tests/test_check.py`` holds a long
gate on both kits, and both checkers pass on all 24 groups. The command
below runs both on every group.

.. code-block:: sh

   for intent in build/sky130/ota/groups/*.json; do
       build/venv/bin/python -m onager check centroid ${intent%.json}.gds $intent
       build/venv/bin/python -m onager check rings ${intent%.json}.gds $intent
   done

16.5 Post-layout figures
------------------------

The sign-off run of section 16.7 judged every row on the project's
extraction of section 16.8. Its figures are listed below beside those of
the schematic, as schematic and extracted, at 20 pF and at the mid level of
the loop testbench.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Figure
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - DC gain, dB
     - 70.3, 70.3
     - 70.3, 70.3
     - 69.4, 69.4
     - 70.7, 70.8
     - 69.7, 69.7
     - 69.9, 69.8
     - 68.9, 68.9
   * - GBW, MHz
     - 7.01, 4.71
     - 7.82, 5.23
     - 5.81, 3.99
     - 7.74, 5.27
     - 5.82, 4.02
     - 7.89, 5.17
     - 5.75, 3.93
   * - phase margin, deg
     - 61.5, 36.6
     - 61.0, 36.7
     - 63.6, 38.1
     - 60.0, 35.4
     - 62.4, 36.5
     - 62.0, 38.1
     - 65.0, 40.2
   * - rising slew, V/us
     - 5.05, 4.70
     - 5.08, 4.68
     - 4.85, 4.57
     - 5.04, 4.75
     - 4.84, 4.61
     - 5.11, 4.59
     - 4.88, 4.53
   * - falling slew, V/us
     - 4.95, 5.03
     - 4.96, 5.11
     - 4.66, 4.67
     - 4.92, 5.25
     - 4.73, 4.86
     - 4.97, 4.91
     - 4.39, 4.27
   * - rising settling, ns
     - 166, 547
     - 162, 448
     - 180, 623
     - 197, 532
     - 183, 636
     - 160, 443
     - 175, 603
   * - falling settling, ns
     - 173, 475
     - 167, 434
     - 198, 541
     - 168, 492
     - 193, 616
     - 166, 436
     - 212, 460
   * - supply current, uA, extracted
     - 37.6
     - 37.3
     - 38.0
     - 37.1
     - 37.9
     - 37.5
     - 38.2

After extraction the DC gain, the GBW, both slew rates, the supply
current, ``qfg_bias``, the pair and branch currents and ``bias_ripple``
meet their rows at every corner. The figures hold at 1.8 V, with the
supply, the bias current and the temperature steady since the power-up hold
let go. No supply range is characterised. The phase margin misses at every
corner, with 35.4° to 40.2° against 55°, and the settling rows miss as it
does.
The first drawing, with plate lines as wide as the plates, gave 31.0° to
35.2°. The power-up hold lets go 1.4 ms to 5.95 ms after a ramp at the seven
corners and 3.3 ms to 6.4 ms over 40 samples at tt, past the 6 ms bar in 3
samples, where the schematic's worst is 4.75 ms. The slew train settles
the gates far lower than on the schematic (section 16.7).

16.6 Phase margin after extraction
----------------------------------

The cause of the lost margin is the capacitance on the FVF nodes g5 and g6.
In the first drawing the extraction put 244 fF on g5, 120 fF of it to
``vss``, mostly between the Metal3 bottom plates of the batteries and the
dummy units and lines around them, and 57 fF to g6, whose bottom-plate
lines ran under the plates of g5 in every column of the common-centroid
array. Each quasi-floating gate carried 61 fF to ``vss`` and 31 fF to the
other. The loop testbench on the schematic with each node's wiring
capacitors of the extraction added, as ``C`` elements between the same
nets, reads 51.8° at ss_cold where the extraction itself reads 51.3°, and
47.0° at 0.92 V against 45.9°, so this model stands in for the layout in
the attempts below. Taking out the capacitors of g5 and g6 alone, about
56 fF a node of wiring once the batteries no longer hang on them, gives
12° back. The node is so sensitive because it is the high-impedance node of
the FVF loop, whose unity-gain frequency, gm5 gm3 / ((gm2 + gm3) C_g5),
comes to about 13 MHz on the schematic from the formula, with gm5 near
25 uS, gm3 / (gm2 + gm3) near 0.2 and 60 fF at g5, about twice the GBW, and
because the class AB path through C_BAT carries most of the GBW.

The attempts are listed below, each with the worst phase margin of the
loop testbench over the seven corners and both step levels and the worst
slew rate of the step testbench on the schematic. The attempts marked
as drawn ran on an extraction, the others on the model. The
scratch scripts live in ``build/s18/``, and none of the changes but the
first is committed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt
     - Phase margin, deg
     - Slew, V/us
     - Supply at tt, uA
   * - none, first drawing, drawn
     - 28.2
     - 4.39
     - 37.6
   * - A1, bottom-plate and top-plate lines of ``mim_array`` at their
       floor width and spread across the unit, drawn and committed
     - 31.9
     - 4.39
     - 37.6
   * - A2, source followers MSF5 and MSF6, ``pfet_01v8_lvt`` 8/0.35 in
       wells of their own, drive the bottom plates from g5 and g6 at
       5 uA each, drawn with the first plate lines
     - 45.9
     - 2.95
     - 47.5
   * - A3, A2 with 10 fF to 30 fF from g5 to s3 and from g6 to s4,
       followers at 5 uA or 10 uA, and M5 and M6 of 2.25 um or 3.4 um,
       12 sets
     - 42.2 to 57.0
     - 3.13 to 4.00
     - not run
   * - A4, the sets of A3 with M3 and M4 of 32 um and MF3 and MF4 of
       2 um, twice the FVF current
     - 50.0 to 64.2
     - 2.66 to 3.47
     - 50.4, with followers at 5 uA
   * - A5, first drawing with M5 and M6 of 3.4 um to 6.75 um, and with
       the FVF of A4
     - 34.6 to 49.5
     - 2.69 to 3.79
     - not run

No set holds 55° and 4 V/us together. A1 halves the coupling of the plates
to the dummy net and to each other, 120 fF to 67 fF from g5 to ``vss`` and
57 fF to 26 fF from g5 to g6, and brings 4° back. A2 lifts the margin of
the schematic to 72.9° and that of the extraction to 51.3° at the mid level,
but takes the slew rates to 3.27 V/us and 2.95 V/us on the schematic.
Without the batteries' load the FVF loop rings at about 50 MHz through
every edge, g5 swinging from 0.03 V to 0.58 V at tt, while the output
slews. Capacitance from g5 to s3 damps the ring and gives the slew back,
4.50 V/us and 3.99 V/us with 20 fF, but it loads g5 again and costs as much
margin as it restores. Wider shunts M5 and M6 lower the class AB gain,
gm10 / gm5, and with it the GBW and the slew, and a larger FVF current
raises gm3 / (gm2 + gm3) at some 2.8 uA of supply.

The bound is the capacitance at g5. The FVF loop needs some 50 fF to
100 fF there to stay damped while the output slews, which the schematic
gets from the batteries, and the class AB path needs it below about 60 fF
to keep its pole above twice the GBW. The wiring of the layout alone puts
56 fF there. Only a larger gm5 moves the bound, and M5's overdrive of
0.5 V, which keeps g5 within M3's window, fixes gm5 for a given current.
``phase_margin`` and ``phase_margin_range`` therefore stay in the pending
list with their figures after extraction.

16.7 Sign-off run on the layout
-------------------------------

``signoff/ota_sky130.toml`` names the built GDS and, as the cell's
extraction, the netlist that ``make ota`` writes (section 16.8). The run
``taskset -c 5,6,7 signoff run signoff/ota_sky130.toml`` took 6 min 4 s on
three cores and 15.4 CPU minutes, and an earlier run of the same
configuration on two cores took 8 min 11 s. The whole of ``.ci/run`` on a
clean clone took 30 min 17 s on two cores (``taskset -c 2,3``), with the OTA's
extraction and every extracted row in it. DRC, LVS and extraction passed, the area
reads 22,887 um², and every row ran on the extraction at seven corners and
40 samples. The worst figure of each row is listed below beside the
schematic run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 30 20 24 26

   * - Row
     - Schematic
     - Extracted
     - Verdict
   * - ``dc_gain``
     - 68.9, ff_hot
     - 68.9, ff_hot
     - met
   * - ``gbw``
     - 5.75, ff_hot
     - 3.93, ff_hot
     - met
   * - ``phase_margin``
     - 60.0, ss_cold
     - 35.4, ss_cold
     - missed at all seven corners
   * - ``slew_rise``
     - 4.84, ss_hot
     - 4.53, ff_hot
     - met
   * - ``slew_fall``
     - 4.39, ff_hot
     - 4.27, ff_hot
     - met
   * - ``supply_current``
     - 38.9, ff_hot
     - 38.2, ff_hot
     - met
   * - ``supply_current_mc``
     - 44.5, ff_cold
     - 41.9, ff_cold
     - met
   * - ``qfg_bias``, ``qfg_bias_mc``
     - 0.011, ss_cold
     - 0.013, ss_cold
     - met
   * - ``pair_current``
     - 4.11 to 6.40
     - 5.06 to 6.31
     - met
   * - ``branch_current``
     - 4.11 to 6.40
     - 4.02 to 5.99
     - met
   * - ``bias_ripple``
     - 0.0011, ff_hot
     - 0.0001, ff_hot
     - met
   * - ``powerup_release``
     - 0.65 to 5.39
     - 1.42 to 5.95
     - met
   * - ``powerup_release_mc``
     - 3.01 to 4.75
     - 3.31 to 6.42
     - missed in 3 of 40 samples
   * - ``powerup_qfg``
     - 0.061
     - −0.148, ff_cold
     - met
   * - ``dc_gain_range``
     - 62.0, ff_hot
     - 62.1, ff_hot
     - met
   * - ``phase_margin_range``
     - 56.0, ss_cold
     - 31.9, ss_cold
     - missed at every reading
   * - ``gbw_range``
     - 5.29, ff_hot
     - 3.81, ff_hot
     - met
   * - ``train_qfg``
     - −9.36, ff_cold
     - −27.6, tt
     - missed at tt, ss_hot and tt_hot, no figure at the three cold corners
   * - ``train_slew_rise``, ``train_slew_fall``
     - 4.66, 4.22
     - 3.59, 3.87, tt
     - missed at tt, no figure at the three cold corners

At tt_cold and ff_cold both gates drift down by up to 0.02 uV and 0.3 uV
per cycle from every start from −30 mV to +30 mV, and a start at −50 mV,
where M9 starves, fails the forced point, so that no train brackets the
level and the testbench prints none. The level lies below −30 mV there. At
ss_cold the forced point fails at every start on the extraction, so that
no train runs from a held level. At tt the gates settle at −26.0 mV and
−27.6 mV, at ss_hot at −17.2 mV and −17.9 mV, at tt_hot at −10.0 mV and
−10.2 mV and at ff_hot at −8.1 mV and −8.3 mV, against about −9 mV on the
schematic.

The wiring of the pseudo-resistors' middle nodes sets much of this. The
pair first stacked its buses, from the row outward, as a2, b2, mid2, b1,
a1 and mid1, so that mid2 lay between two buses of g11 and mid1 beside
qfg9 alone. The extraction put 2.5 fF from mid2 to g11 against 0.4 fF to
qfg10, and 1.3 fF from mid1 to qfg9 against 0.3 fF to g11, about ten times
the junction capacitance of the minimum devices. A kick on a gate then
splits unevenly between the two devices of its element, and the element
rectifies it. With every capacitor from a middle node to another net but
the other middle node taken out of the extracted netlist, the trains
settle at −9.8 mV and −9.6 mV at ss_hot, against −17.6 mV and −22.2 mV
with them. ``pseudo_resistor`` now runs each middle bus between
the buses of its own two ends, which gives 1.7 fF and 1.8 fF from mid1 to
qfg9 and g11, and 1.5 fF and 1.4 fF from mid2 to qfg10 and g11. This
lifted the lower gate's level at tt from −40.9 mV to −27.6 mV and at ss_hot
from −22.2 mV to −17.9 mV, and brought the train slew at ss_hot above
4 V/us, between the first sign-off run on the layout and the run of the
figures above. The rest of the shift is not pinned down. The
extraction also gives each middle node 1.4 fF to 2.3 fF to ``vss`` and
1.6 fF to the other middle node, and moving the Metal4 lanes of qfg9,
qfg10, g11, ramp and hold off the pseudo-resistor row left these figures
as they were.

The power-up hold lets go 0.75 ms later on the extraction at tt, 4.59 ms
against 3.84 ms after the 10 us ramp, and its spread over 40 samples is
twice the schematic's, 0.78 ms against 0.41 ms of sigma, which takes 3 of
the 40 samples past 6 ms. The node ``hold`` is pulled down by MNT3's 0.4 nA
against the decaying copy of MPD2, and the extraction gives it about 50 fF,
mostly along the buses of the ramp and chain mirrors, 13 fF each to ramp
and vdd, 10 fF to vss and 9 fF to dt2. In ngspice runs on the extracted
deck at tt, taking every capacitor of ``hold`` out gives 3.93 ms, and
taking all wiring out gives 3.86 ms, while one CPOR of 40 um in place of
the four units changes nothing. A scratch floorplan with the hold inverter
MPI and MNI moved beside the ramp detector shortened the lane of ``hold``
but left most of its capacitance, which sits inside the mirrors, and gave
4.42 ms at tt and 6.24 ms in the worst sample, so it was not kept. The
cause of the wider spread is not found.

The configuration's faults are planted in the schematic, and their build,
``make ota-view ota KIT=sky130``, draws and extracts the planted copy's
layout. ``cbat_short`` and ``fvf_widened`` are caught by ``gbw``, and
``qfg_tied`` by ``slew_rise``. Each patch also moves the groups, lanes or
columns of the floorplan that the planted netlist would not fit otherwise.
``cascode_ring`` is not caught, because on the extraction the wiring damps
the loop of M11 and M11C that rang on the schematic, and ``bias_ripple``
reads 0.0003 mV on the planted copy. It stands in the pending list.

16.8 Project extraction
-----------------------

Magic's extraction that ``signoff`` makes holds one device for every finger
and every dummy, 340 devices against 44 in the schematic, and the spec took
99 CPU minutes on it, 8 CPU minutes for each corner of the slew train
alone. ``make ota`` therefore runs Magic itself through
``blocks/ota/extract.tcl``, with the same GDS and the kit's tech file, and
``python -m onager.extraction`` merges the parallel fingers of the result,
those of one model and length on the same four nets. A set that matches one
schematic device alone, by model, length and nets, takes that device's
name, its drain and source as the schematic has them, so that the current
probes of ``currents.sp`` read it, and its form: the fingers of an
instance of several fingers become one card of the whole width with
``nf``, and units that the schematic gives as ``mult`` keep ``mult`` and
its multiplier. The diffusion areas of the fingers are summed. Fingers with
all four terminals on one net are left out, as LVS leaves them out. The
result holds 75 devices, 24 of them MIM units, and 37 of the 41 schematic
transistors take their names. The pseudo-resistors keep Magic's, since
their middle nets carry no label. Each inner net with a lane is labelled on
Metal4 in the top cell, which gives the extraction the schematic's net
names for the testbenches' probes.

The first form of this extraction had ``ext2spice`` merge the fingers into
one card of one finger's width with a multiplier, and the tables of
sections 16.5 and 16.7 come from a sign-off run on it. The kit's models
scale the threshold shift with the width of the instance, so that form
differed from the schematic's devices of several fingers, and Magic gave
every copy of a merged card the diffusion areas of its first finger. The sign-off run
``taskset -c 2-7 signoff run signoff/ota_sky130.toml`` on the present form
took 3 min 32 s on six cores and 13.6 CPU minutes, and it moves the figures
as listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - First form
     - Present form
     - Verdict
   * - ``phase_margin``
     - 35.4, ss_cold
     - 35.7, ss_cold
     - missed at all seven corners
   * - ``phase_margin_range``
     - 31.9, ss_cold
     - 32.6, ss_cold
     - missed at every reading
   * - ``gbw``
     - 3.93, ff_hot
     - 3.94, ss_hot
     - met
   * - ``slew_rise``, ``slew_fall``
     - 4.53, 4.27
     - 4.66, 4.35
     - met
   * - ``supply_current_mc``
     - 41.9
     - 43.2
     - met
   * - ``powerup_release``
     - 5.95, ss_hot
     - 6.19, ss_hot
     - missed at ss_hot after the 10 us ramp
   * - ``powerup_release_mc``
     - 6.42, 3 of 40
     - 6.74, 2 of 40
     - missed
   * - ``train_qfg``
     - −27.6, tt
     - no value at four corners
     - a train stops at its start, or none holds its start

Magic writes the coupling capacitors in an order that changes from build to
build, and that order changes ngspice's matrix and with it which trains
start. ``python -m onager.extraction`` therefore writes them in order of
their nets and renumbers them, so that one GDS gives one netlist. The
``train_qfg`` entry and the figures below come from ``signoff sim
signoff/ota_sky130.toml slewtrain -j 2`` on that netlist. One train at each
of tt, tt_cold and ff_cold stops a few picoseconds after its start, on the
input source, and ngspice's error voids the corner's run. At ss_cold no
train holds its starting level, so all four settle at +0.92 mV and
−0.87 mV and the testbench brackets no level. The trains that ran settle
at −17.4 mV and −17.8 mV at ss_hot, −10.0 mV and −10.2 mV at tt_hot and
−7.8 mV and −8.0 mV at ff_hot, as on the first form. All other rows keep
their verdicts.

The first form and ``signoff``'s netlist were compared once with the loop testbench at the
seven corners and both step levels, ``signoff sim`` on a scratch
configuration with each netlist. The worst phase margin reads 35.42° on
the project's netlist and 35.48° on Magic's netlist of ``signoff``, the
least GBW 3.92 MHz and 3.90 MHz, and the worst margin at 0.92 V 31.94° and
32.04°. The pair current at tt reads 5.58 uA on both the extraction and the
schematic, and 5.21 uA against 5.06 uA at ss_cold.

Both extractions hold capacitance only, so the wire resistance of the
layout is left out of every row. In the first drawing, the loop testbench at
tt on ``signoff``'s netlist with ``parasitics = "rc"`` read 70.29 dB,
3.84 MHz and 32.3°, within 0.2° of the same netlist without resistance,
but that netlist holds 32,528 resistors, five sixths of them on ``vss``,
and the step testbench on it reached the 30-minute time-out of ``signoff
sim`` at tt. Magic's resistance extraction of the present drawing through
``extresist`` gives 33,599 resistors and no merged devices. Neither fits
the CI budget, and no row was run with resistance on the present drawing.
