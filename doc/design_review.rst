.. ------------------------------------------------------------------
.. design_review.rst  project review table of the plan's findings
.. ------------------------------------------------------------------

=============
Design review
=============

1 Findings of the plan's review
===============================

This table holds one row for each finding of the design review of the
architecture plan, R1 to R8, and one for each fault that later probes of the
schematics found, from R9 on. Each row gives the failing case in brief, its
severity, the fix that the plan took, and the test or run that covers it. The
rows of the review keep its order, which is by severity.

The repository builds the kit tables of both kits, the transistor drawer,
``mirror``, ``diff_pair``, ``guard_ring``, ``mim_array`` and
``pseudo_resistor`` with their testbenches, the OTA schematic on both kits
with its testbenches and ``sizing.py``, and the OTA layout on SKY130 (SKY130
study, section 16). The rows name schematic runs unless they say
otherwise. R1 to R7 are covered on both
schematics by the runs named in their rows, R8 by the primitive test cells
of both kits, and R9 to R13 on the SKY130 schematic, each row naming what
its SG13G2 part has reached. R14 and R15 record attempts on the SG13G2
schematic that are not committed. An open entry reads "open, issue to come" and
names the run that is planned for it.

The runs named below are the sign-off runs ``signoff run
signoff/ota_sky130.toml`` and ``signoff run signoff/ota_sg13g2.toml`` on the
schematic netlists, at seven corners and 40 mismatch samples where a row asks
for them, the sizing runs ``python3 blocks/ota/sizing.py --kit KIT`` at
seven corners, and the range sweep of the SKY130 study, the loop testbench
from 0.30 V to 1.10 V in steps of 0.05 V at seven corners. The OTA studies,
``doc/ota_sky130_study.rst`` and ``doc/ota_sg13g2_study.rst``, hold their
tables.

The findings and their covering runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 32 23

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R1
     - high
     - The pseudo-resistor does not keep the quasi-floating gate at M11's
       level. On SKY130 the junction leakage of a minimum-size device sets
       the node. On SG13G2 the gate tunnelling current of M9 pulls the gate
       down until the folding sources starve.
     - A PMOS pseudo-resistor sits in an n-well of its own, tied to the M11
       side. On SG13G2 its resistance times M9's gate current stays below
       5 mV at ss_cold, through a replica-biased gate or a small M9 gate
       area. The binding row ``qfg_bias`` keeps the gate within 10 mV of
       M11's gate at every corner and sample.
     - SKY130 schematic, sign-off run. The quiescent testbench reads
       ``qfg_error_mv`` on each side at seven corners and 40 samples, at
       most 0.011 mV against ±10 mV (rows ``qfg_bias`` and
       ``qfg_bias_mc``), and the quiescent testbench with 300 samples at
       most 0.012 mV. MR1 and MR2 are anti-series pairs of minimum-size
       ``pfet_01v8`` with their well on the middle node (R9). With a single
       device, bulk on g11, the same runs read 0.018 mV and 0.113 mV. SG13G2 schematic, sign-off run. M9, M10 and M11 are
       thick-oxide ``sg13_hv_nmos``, which removes the tunnelling current,
       and MR1 and MR2 take their gate from a replica biased by a nA sink.
       The error is at most 0.037 mV over seven corners and 40 samples.
       With the plain pseudo-resistor it was −199 mV at ss_cold.
   * - R2
     - high
     - Wider followers cannot change the supply current, because each
       folding node sinks a fixed 2 IB. A floor row on the current passes
       with and without the fault, so ``fvf_widened`` would go uncaught.
     - The floor row is removed. The ``spec:supply_current`` entry stays and
       is listed as a miss with its derivation. Further entries go to rows
       that the fault does move, such as GBW, once every corner confirms
       them.
     - Both schematics, variant runs of section 3, all rows at seven
       corners. The supply current moves by less than 0.1 uA on either
       kit. ``pair_current`` and both slew rows flip on both kits, and
       ``dc_gain`` on SG13G2 and at the hot corners of SKY130.
   * - R3
     - high
     - Joining the plates of C_BAT makes α equal to 1 and raises M9's gate
       to V_DD − V_SG5, so the class AB boost grows rather than vanishing.
       On SG13G2 M9 then draws far more current than the budget allows.
     - The three required entries of ``cbat_short`` stay, and one that does
       not flip is listed as a miss with the simulated figures. A
       ``spec:supply_current`` entry is added where it flips. The new fault
       ``qfg_tied`` sets α to 0 and shows the slew falling toward
       2 IB/C_L.
     - Both schematics, variant runs of section 3. With the plates joined
       the gates sit 67 mV to 754 mV below M11's, M9 and M10 starve and the
       supply current falls on both kits. ``qfg_tied`` takes the slew to
       0.45 V/us to 0.50 V/us on SKY130 and 0.55 V/us to 0.62 V/us on
       SG13G2, near 2 IB/C_L.
   * - R4
     - high
     - The input window was worked at ss_cold only and left out M3's
       saturation bound. Its width is about M5's threshold. On SG13G2 one
       sizing had no common point across ss −40 °C, tt and ff 125 °C, and
       at ff 125 °C the pair current rose above M9's current and starved
       the folding branch. Neither the slew step nor the settling step
       fits.
     - Both bounds are tabulated at seven corners with body effect, and no
       low-threshold shunt is used. The input pair current stays below
       0.7 × 2 IB at both ends of each step, and the project's own row
       ``pair_current`` bounds it. The step end points are written in the
       deck. Thick-oxide shunts, a level shift to M5's gate and bulk-tied
       followers are the named remedies.
     - SKY130 schematic. The sizing run tabulates both bounds at seven
       corners from the equations and from a DC sweep, and the swept
       common window is 0.103 V to 0.790 V. M5 and M6 are
       ``pfet_01v8_hvt``. The step deck holds 0.28 V to 0.78 V, and the
       sign-off run reads 4.66 uA to 5.47 uA in M1 and M2 at both ends
       at every corner, against 7 uA (row ``pair_current``). SG13G2
       schematic. The sizing run tabulates both bounds, the deck holds
       0.2 V to 0.6 V, and the sign-off run reads 4.14 uA to 5.63 uA in M1
       and M2. The common window is narrower than the 0.4 V step, and the
       falling slew misses at tt_hot and ff_hot (R5).
   * - R5
     - high
     - The slew budget assumed the full overdrive of M6. M6 always keeps
       IB/n, so its gate moves only by a small release swing, and the
       rising slew stays below 4 V/us on both kits. Sizing M6 for slew
       instead lowers the top of the window.
     - The slew is budgeted from the release swing, which ``sizing.py``
       prints beside equation (5) of the first reference. Slew and window
       are closed together at ss_cold and 125 °C, through a larger n,
       strong-inversion shunts with bulk-tied followers, or IB = 6 uA
       within the current budget.
     - SKY130 schematic. The sizing run gives a release swing of 215 mV to
       305 mV and a slew of 5.7 V/us to 5.9 V/us from it, against 10% to
       90% readings of 5.1 V/us to 6.3 V/us in the step testbench at
       seven corners. The rising slew is at least 5.10 V/us at ss_cold.
       SG13G2 schematic, sign-off run. The rising slew is 4.61 V/us to
       4.85 V/us. The falling slew is 2.99 V/us at ff_hot and 3.81 V/us at
       tt_hot, below 4 V/us, and listed in ``signoff/pending`` with the
       attempts of the SG13G2 study.
   * - R6
     - medium
     - The 10% to 90% reading on a 0.4 V step is capped by the GBW. At
       3 MHz and 60° of phase margin it stays under 4 V/us however fast
       the output slews.
     - The aims are set on the measured reading at every corner, with a GBW
       of at least 4.5 MHz and a true slew of at least 6 V/us. ``sizing.py``
       predicts the reading from GBW, phase margin and slew. The 10% to 90%
       measurement stays.
     - SKY130 schematic. The sizing run's two-pole model predicts a
       rising reading of 5.2 V/us to 5.5 V/us. It is within 5% of the
       step testbench at tt, tt_cold, ss_cold and ff_cold and within 12%
       at the hot corners. The GBW is at least
       5.27 MHz. The true slew of 5.7 V/us to 5.9 V/us misses the aim of
       6 V/us. SG13G2 schematic, sizing run. The model predicts 4.1 V/us
       to 4.8 V/us, within 7% of the rising reading at tt and the cold
       corners and within 11% at the hot corners. The GBW is at least
       6.68 MHz, and the true slew of 4.4 V/us to 5.0 V/us misses the aim
       of 6 V/us.
   * - R7
     - medium
     - Below the pseudo-resistor's corner C_BAT is open and the DC gain
       falls to 2 gm1 R_out. The corner moves from below a millihertz at
       ss_cold to above a kilohertz at ff_hot, so a low-frequency reading
       means different things at different corners. On SG13G2 at
       ff 125 °C the planned output stacks fall short of 60 dB.
     - ``dc_gain_db`` is read at 1 uHz at every corner. The SG13G2 output
       stacks are sized for an R_out of at least 7 MΩ at ff_hot, about
       4/2 um, and the folding-node pole is checked again afterwards.
     - SKY130 schematic, sign-off run. The loop testbench reads 62.8 dB at
       ff_hot and more elsewhere at 1 uHz. On the schematic the default
       gmin of 1e-12 S across the junctions of the gate node sets the
       corner at the cold corners, about 0.2 Hz, since the device's own
       conductance there is far lower. SG13G2 schematic, sign-off run. The
       thin-oxide NMOS of the kit reaches a gm/gds of only 20 to 40 at the
       0.2 V that each device of the output stack gets, so the folding
       sources and cascodes are ``sg13_hv_nmos``. The DC gain is 60.3 dB at
       ss_hot and 60.4 dB to 66.0 dB elsewhere, and the phase margin is at
       least 55.9°.
   * - R8
     - medium
     - ``diff_pair`` could not draw the OTA's input devices. M1 and M2 have
       separate sources, so an ABBA row on shared diffusion joins the two
       FVF nodes. An end dummy that shares a drain is not reduced by LVS,
       so the schematic must carry it.
     - A split-source form breaks the diffusion between devices on
       different source nets and draws M1 to M4 as one common-centroid quad
       with two centroid groups. Every dummy that does not reduce is listed
       in the subcircuit.
     - Primitive test cells, sign-off runs ``signoff run
       signoff/primitives_sky130.toml`` and ``signoff run
       signoff/primitives_sg13g2.toml``. The quad cells ``quad_p`` and
       ``quad_p_wells`` and one pair cell of each pattern and form pass DRC
       and LVS on both kits. The drawer puts every matched row's source
       outward at both ends, so each end dummy reduces to a shorted device
       on that source. The cell's JSON lists every dummy finger with the
       instance it stays as, and any that stays is in the subcircuit.
   * - R9
     - high
     - A pseudo-resistor with gate, source and bulk on g11 conducts
       exponentially when the quasi-floating gate rises above g11 and barely
       at all below it. Each slewing edge lifts one gate by 100 mV to 260 mV
       through C_BAT, so a train of steps pumps both gates below g11. On
       SKY130 the slew-train testbench settles them at −51.7 mV and
       −49.7 mV at tt, where the buffer then slews at 1.48 V/us rising, and
       at −22.1 mV to −50.7 mV at the hot corners.
     - Each pseudo-resistor is a pair of minimum-size PMOS in anti-series,
       with gate, source and bulk of both on a middle node that carries
       their well. One device of the pair has V_GS = 0 whichever way the gate
       moves, so the I-V curve is symmetric about zero, and no junction on
       the gate is biased at rest (R1).
     - SKY130 schematic, the slew-train testbench ``slewtrain`` at seven
       corners on the old and the new netlist, and the sign-off run after
       the range closure (R11). In the sign-off run the gates settle at
       −0.27 mV to −9.36 mV at six corners, where the slew is at least
       4.22 V/us. At ss_cold every train drifts up by a few times the
       testbench's floor, and the testbench finds no settled level, which
       the pending list records. The I-V run
       over ±300 mV reads both polarities within 1 % at six corners and
       27 % at ss_cold, at 1e-16 A. ``qfg_bias`` and ``qfg_bias_mc`` read at
       most 0.011 mV in the sign-off run.
   * - R10
     - high
     - The SKY130 power-up hold lifted node ``hold`` with vdd through CPOR
       against a sink of about 1 nA, so on a slow ramp the sink won and the
       hold let go before the supply settled. With a 10 ms ramp at ss_cold it
       let go 2.16 ms early and left the gates 168 mV to 193 mV above g11,
       with 240 uA in the supply 7 ms after the ramp. The rows ran only the
       1 ms ramp, so none saw it.
     - A ramp detector holds the gates while vdd rises at any slope down to
       1.8 V in 100 ms and lets go a few milliseconds after vdd stops. CPOR
       to ground feeds a PMOS diode whose current, mirrored ten times, holds
       ``hold`` high against a reference drawn from IB through unit devices
       in parallel. The ``powerup`` testbench takes the ramp time as a
       parameter, and ``powerup_qfg``, ``powerup_supply`` and
       ``powerup_release`` bind it at 10 us, 1 ms, 10 ms and 100 ms on both
       kits, with the release between 0.1 ms and 6 ms after the ramp.
     - SKY130 schematic, sign-off run. The hold lets go 0.65 ms to 5.39 ms
       after the ramp at every corner and ramp, and 3.01 ms to 4.75 ms over
       40 samples at tt. The gates read at most 0.061 mV and the supply
       36.2 uA to 38.9 uA. A variant run of the old hold lets go up to
       50.0 ms early on the 100 ms ramp. SG13G2 schematic, sign-off run.
       Its first timer counted from the start of the bias and let go before
       the 10 ms and 100 ms ramps ended. It now carries the same ramp
       detector, with a fourfold mirror and a keeper that ties ``ramp`` to
       vdd after the release (SG13G2 study, sections 2 and 9). It lets go
       0.62 ms to 4.68 ms after every ramp at every corner and 2.64 ms to
       4.22 ms over 40 samples at tt, with the gates within 0.0051 mV and
       the supply at most 46.7 uA.
   * - R11
     - high
     - The loop testbench read the gain and phase margin only at the middle
       level, 0.55 V on SKY130, while the step testbench rested at 0.28 V.
       There ``vcn`` held f2 so high that M10C had 33.6 mV across it at tt,
       and the loop gain was 33.4 dB at tt and 27.2 dB at ff_hot. The static
       error of the buffer was 1.0 mV at tt and 3.9 mV at ff_hot, against
       the 0.5 mV band of the settling rows (SKY130 study, section 13.1).
       The stack floor of ``sizing.py`` left f2 out and passed the step.
     - The loop testbench takes its input level as ``vin``. The own rows
       ``dc_gain_range``, ``phase_margin_range`` and ``gbw_range`` read it
       at both ends of the slew step with the specification's bars,
       binding, and at both ends of the settling step as stretch rows.
       ``sizing.py`` takes the stack floor as V_f2 + V_DS,sat10C. On SKY130
       MBN goes from L = 12 um to 4.5 um to lower ``vcn``, M9C and M10C to
       64/1, M5 and M6 to 2.25/1.5, M7 and M8 to 24/0.5 and M7C and M8C to
       32/0.5, and the step to 0.42 V to 0.92 V. M11C stays at 16/0.5,
       since at 64/1 it made g11 ring.
     - SKY130 schematic, sign-off run. ``dc_gain_range`` reads 62.0 dB at
       worst (ff_hot, 0.42 V), ``phase_margin_range`` 56.0° (ss_cold,
       0.92 V) and ``gbw_range`` 5.29 MHz (ff_hot, 0.42 V), and every
       binding row is met at seven corners and 40 samples. The slew-train
       rows give no value at ss_cold (R13 and the SKY130 study, section 15).
       The range sweep of the SKY130 study holds 60 dB and 55° at every
       corner from 0.40 V to 0.93 V, and the sizing run puts the stack floor
       at 0.206 V to 0.313 V. SG13G2 schematic, sign-off run at the ends of
       its own step, 0.2 V and 0.6 V. ``dc_gain_range`` misses with 23.8 dB
       at ff_hot at 0.2 V and ``phase_margin_range`` with 41.6° at ss_cold
       at 0.6 V, and 60 dB and 55° hold together only from 0.40 V to 0.49 V
       (SG13G2 study, section 11). Both misses stand in the pending list
       with their figures for the SG13G2 window work.
   * - R12
     - medium
     - The followers M3 and M4 were single fingers, on SKY130 W = 4 um and
       nf = 1. Two single fingers cannot share a centroid in the input
       quad, since they lie at least one finger pitch apart against the
       10 nm of the centroid checker, and they added 2 mV to 3 mV of offset.
     - M3 and M4 get two fingers or more on both schematics, and every row
       is run again. On SKY130 they are 16/0.5 in four fingers of the pair's
       4 um finger width, and M1 and M2 grow to 64/0.5 in sixteen fingers to
       keep n = 4.

       The SG13G2 schematic gets followers of two fingers at the same
       total width, 3.3/0.5 in two fingers, in the same change.
     - SKY130 schematic, sign-off run with the four-finger followers. Every
       binding row is met at seven corners and 40 samples, and the offset
       over 40 samples at tt reads −13.9 mV to 12.4 mV as mean ± 3 sigma,
       against −22.9 mV to 20.6 mV with single fingers and the narrower
       pair. Over 300 samples its sigma is 3.99 mV, against 6.51 mV before.
       SG13G2 schematic, sign-off run. The two narrower fingers need 1.2 mV
       to 4.1 mV less V_SG, so the pair carries 2.7 % to 6.7 % less
       current, and ``slew_fall`` now misses at tt_hot with 3.998 V/us as
       well as at ff_hot with 3.29 V/us (SG13G2 study, section 11). The
       centroid checker runs on the drawn quad once the OTA layout exists.
   * - R13
     - high
     - M11 is a diode whose drain lies above its cascode M11C. When the
       range closure widened M11C with M9C and M10C to 64/1 in sixteen
       fingers, the local loop of g11 and d11 rang without decay, between
       0.583 V and 0.664 V at tt, while the output stayed within 0.1 mV of
       its level. The pseudo-resistors, which hang from g11, then scattered
       the slew-train levels by ±0.5 mV from cycle to cycle. No row looked at
       g11, and every loop and step row passed. A probe of the train found
       it.
     - M11C stays at 16/0.5 in four fingers. The step testbench reads the
       peak-to-peak swing of g11 over the last microsecond of each hold, and
       the own row ``bias_ripple`` bounds it at 1 mV at seven corners on both
       kits.
     - SKY130 schematic, sign-off run. ``bias_ripple`` reads at most
       0.0011 mV, and the step testbench on a copy of the netlist with the
       wide M11C reads 133 mV and 135 mV at tt. The SKY130 study, section 14,
       lists the span of g11 for five sizes of M11C. The planted fault
       ``cascode_ring`` widens M11C again in a copy of the schematic, and
       ``bias_ripple`` catches it with 220.7 mV at ff_cold, 10 of 14
       readings outside the bar. SG13G2 schematic, sign-off run.
       ``bias_ripple`` reads at most 0.0003 mV.
   * - R14
     - high
     - At ff_hot M3 sits at the edge of saturation at the bottom of the
       step, where the FVF floor is 0.286 V, so g5 cannot rise above s3 on
       the falling edge and M5's release is clipped. ``slew_fall`` reads
       3.29 V/us at ff_hot and 3.998 V/us at tt_hot on the SG13G2
       schematic.
     - A level shift from g5 down to M3's own drain, a triode
       ``sg13_lv_nmos`` of 0.15/3.5 with its gate on vdd fed by a PMOS from
       ``vbp``, with MF3 1.65 um, M5 and M6 5.25 um and MBN 1/1.4. It lowers
       the floor to 0.162 V. On the inp side alone it meets the row, but
       MF3 then sits at the edge of triode while MF4 is saturated, and PSRR
       falls to 28.7 dB and CMRR to 51.4 dB. On both sides it holds the
       rejection rows but fails either the power-up run at ss_cold or
       ``train_qfg``. Not committed, and ``slew_fall`` stays pending.
     - SG13G2 study, sections 13 and 16. A sign-off run of the one-sided
       variant on a copy of the schematic meets ``slew_fall`` with at least
       4.01 V/us and ``train_slew_fall`` with 4.13 V/us, ``dc_gain`` with
       60.17 dB and the phase margin with 56.35°. A sign-off run of the
       symmetric variant stops in the power-up testbench at ss_cold with
       the 1 ms ramp.
   * - R15
     - medium
     - The SG13G2 GBW spreads by a factor of 1.57 over the corners, from
       10.45 MHz to 6.66 MHz. With the wider sink stack that the falling
       slew asks for, the phase margin falls to 47.99° at ff_cold.
     - A bias that tracks temperature, triode shunts from ``ibias`` to vss
       beside a narrower MB1, with the ``ibias`` port and its 5 uA kept.
       Three attempts cut the spread to 1.38 to 1.43 within −17.8 % to
       +3.0 % of the bias current, but drop the falling slew at the cold
       corners to 3.81 V/us, 3.92 V/us with the level shift. Not committed.
       The attempts also found that the power-up hold has two DC states at
       ff_hot, and the loop testbench's operating point landed on the held
       one with the tracking bias.
     - SG13G2 study, section 14. The loop, step and quiescent testbenches
       at seven corners on each variant, on copies of the schematic.
   * - R16
     - medium
     - The SKY130 behavioural model kept the schematic's GBW and phase
       margin after sign-off moved to the extracted layout.
     - Parameters refitted to the extracted figures at tt.
     - ``tests/test_macro.py`` against ``tests/cases/ota_macro_tt.txt``.
   * - R17
     - low
     - The documents did not say that the SKY130 figures need the supply,
       bias current and temperature held steady after the power-up hold
       lets go.
     - SKY130 study, sections 2, 6 and 16.5, and README section 3 say so.
     - None, a change of documents only.

2 Cases of the second review
============================

The second review of the plan, filed as issue 8, raised three cases from the
plan and the specification alone.

Case 1 holds on the SKY130 schematic and is fixed there. A supply-ramp
testbench, ``powerup``, starts from all nodes at 0 V with gmin at 1e-18 S.
Without a power-up path the sign-off run read −247 mV between a
quasi-floating gate and g11 at ss_cold, with 8 of 14 readings outside
±10 mV. The schematic now carries a power-up hold that joins each
quasi-floating gate to g11 while the supply rises and lets go once it
settles. The project's own rows ``powerup_qfg`` and ``powerup_release``
bind it at seven corners, and ``powerup_release_mc`` at 40 samples. The
sign-off run reads at most 0.067 mV of error and a release 1.49 ms to
4.17 ms after the ramp starts. The SG13G2 schematic carries the same hold
with a timer of its own, and its sign-off run reads at most 0.0012 mV of
error and a release 1.29 ms to 4.06 ms after the ramp starts.

Case 2 is built in layout. ``diff_pair(..., split=True, followers=N,
bulk="source")`` puts the devices of each source net in n-wells of their
own, each with an ntap column at both ends strapped to that source, and
interleaves the wells of the two nets as the pattern does. Wells of
different nets keep the kit's space for different nets (nwell.2a on SKY130,
NW.b1 on SG13G2). A ptap ring on vss surrounds the wells. The test cell
``quad_p_wells`` passes DRC and LVS on both kits with A and B, and C and D,
on common centroids. The SG13G2 schematic follows the rule. M1 and M4 have
their bulk on s4 and M2 and M3 on s3, so each input device shares a well
with the follower on its source net. The SKY130 schematic keeps the bulk of
M1 to M4 at vdd, so its wells are not split. The row ``pair_current`` has a
lower limit of 0.5 IB, 2.5 uA on SKY130 and 3 uA on SG13G2, so that a pair
current that drops with body bias is seen.

Case 3 holds for the plan, and the transistor drawer already handles it. The
drawer gives each finger its source and drain sides in turn and breaks the
diffusion wherever the shared side would have to serve two unlike nets. The
SKY130 test cells ``row_n_abab`` and ``row_p_abab`` draw a common-source ABAB
row, and ``row_n_abba`` an ABBA row, and all three pass the DRC and LVS of
``signoff run signoff/primitives_sky130.toml``. The unit test
``test_row_abab_breaks_the_diffusion`` counts four diffusion islands in the
ABAB row. ``diff_pair`` draws through the same walk, and its test cells of
every pattern and form, ``pair_p_abab`` and ``pair_p_split_abab`` among
them, pass LVS on both kits.

The cases and the rules that the parts must follow when built are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 29 18 10 38

   * - Case
     - Case in brief
     - Applies to
     - Status
     - Rule for the part when built
   * - 1
     - At power-up from all nodes at 0 V, C_BAT carries the rise of M5's
       gate onto M9's gate, which lands well below M11's level and leaves
       M9 and M10 nearly off. Only the pseudo-resistor pulls the gate back,
       with a time constant far longer than any testbench at ss_cold. Every
       testbench starts from an operating point with the gate already at
       M11's level, so no row sees it.
     - Quasi-floating gates and power-up path of the OTA, on both kits.
       The architecture plan, sections 4.2 and 5.
     - Fixed on both kits.
     - A supply-ramp testbench starts from all nodes at 0 V, with gmin well
       below the pseudo-resistor's conductance. A power-up path brings each
       quasi-floating gate to M11's level within a bounded time. The ramp
       is a binding row of the project's own configuration at every corner.
   * - 2
     - The SG13G2 window assumes each follower's bulk at its source, so M3
       and M4 need wells on two different FVF nodes. The planned quad
       breaks the diffusion between source nets but not the n-well, so
       tying both bulks to source joins the FVF nodes. Moving only the
       followers to wells of their own loses the quad and leaves body bias
       on M1 and M2. The pair current then drops and follows the input
       level, and ``pair_current`` has no lower limit to see it.
     - Split-source form of ``diff_pair`` and the OTA's input quad, M1 to
       M4. The architecture plan, sections 3.3, 4.1 and 4.2.
     - Built in the drawer, on both kits.
     - Each input device shares one n-well with the follower on its source
       net, and that well is tied to that source. The wells of the two nets
       are interleaved as ABBA, with one centroid group for each well.
   * - 3
     - In the common-source form, ABAB puts a B finger between two A
       fingers on shared diffusion. The diffusion between the second and
       third fingers serves both devices. Made a drain, it joins the two
       drains, and made a source, it leaves that B finger without a drain.
       The layout is DRC clean and LVS runs only on an ABBA pair, so the
       signed-off library could return a shorted pair.
     - Common-source form of ``diff_pair`` with pattern ABAB, and the LVS
       cells of the primitive configurations. The architecture plan,
       sections 3.3 and 7.
     - Already handled in the drawer.
     - The ABAB pair breaks the diffusion between unlike drains or draws
       two fingers per letter. LVS runs on one cell of every supported
       pattern and form on each kit.

3 Planted faults on the schematics
==================================

Findings R2 and R3 doubt the mechanism of two planted faults, so each fault
was simulated on a copy of the schematic netlist before its ``[[fault]]``
entry is written. Each copy carries one change inside ``ota_classab``, and
``signoff run signoff/ota_KIT.toml --only spec`` judged every row at every
corner on it. The changes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Fault
     - Change to the copy of the netlist
     - Intent
   * - ``cbat_short``
     - A 1 Ω resistor across each C_BAT, qfg9 to g6 and qfg10 to g5
     - α = 1 at every frequency
   * - ``qfg_tied``
     - A 1 Ω resistor from each quasi-floating gate to g11
     - α = 0, the gate held at M11's level
   * - ``fvf_widened``
     - M3 and M4 four times wider at the same finger width
     - the pair carries IB/n instead of IB

3.1 SKY130
----------

The rows that flip on the SKY130 schematic are listed below, with the worst
figure of the copy and its corner. A row flips when the copy misses a limit
that the unchanged netlist meets. Every binding row not named holds at all
seven corners.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Row
     - ``cbat_short``
     - ``qfg_tied``
     - ``fvf_widened``
   * - ``dc_gain``
     - flips, 22.5 dB at ff_hot, −11 dB to −41 dB at every corner
     - holds, moves less than 1e-5 dB
     - flips at tt_hot, ss_hot and ff_hot only, 57.6 dB at ff_hot
   * - ``gbw``
     - flips, 14 Hz to 41 kHz
     - flips, 0.68 MHz to 1.00 MHz, 7.1 to 8.1 times lower
     - holds, 3.37 MHz at ss_hot
   * - ``slew_rise``, ``slew_fall``
     - no value, the output never reaches 90 % of the step and every step
       run is voided
     - flip, 0.455 V/us to 0.501 V/us at every corner
     - flip, 2.00 V/us to 3.50 V/us rising and 1.96 V/us to 2.23 V/us
       falling
   * - ``supply_current``, ``supply_current_mc``
     - hold, the current falls to 15.6 uA to 24.2 uA
     - hold, unchanged
     - hold, moves by less than 0.1 uA
   * - ``qfg_bias``, ``qfg_bias_mc``, ``powerup_qfg``
     - flip, −70.6 mV to −255 mV
     - hold, 0 mV by construction
     - hold
   * - ``pair_current``, ``branch_current``
     - no value, as for the slew rows
     - hold
     - ``pair_current`` flips, 1.27 uA to 2.47 uA in all 28 readings

The finding R3 holds in part. With the plates joined, M9's gate sits on g6
at V_DD − V_SG6 and M10's on g5, 70.6 mV (ff_hot) to 242 mV (ss_cold) below
M11's gate. M9 and M10 then carry 0.01 uA to 3.4 uA instead of about
10 uA, the folding branch is off, and the buffer loses its loop gain. The
boost grows only as a ratio at the hot corners, 13 to 20 times the rest
current, and its peak of 29 uA to 68 uA is below the 108 uA to 126 uA of the
unchanged circuit. The supply current falls rather than rising, so
``spec:supply_current`` does not flip on SKY130. The slew rows fail only
through voided runs, so the rows that ``cbat_short`` flips with a value are
``qfg_bias`` and ``dc_gain``.

``qfg_tied`` behaves as the plan expects. The slew falls to 91 % to 100 %
of 2 IB/C_L = 0.5 V/us, and the GBW falls by the factor 1 + α gm9/gm6 of
the operating point within 10 %. The bias rows cannot see it.

Finding R2 holds. Widening M3 and M4 leaves the supply current at
2 IB/n + 4 IB, within 0.1 uA, so ``spec:supply_current`` stays uncaught
and its entry goes on the pending list as uncaught once the fault is planted with the layout. The pair current
falls below the 2.5 uA floor of ``pair_current`` at every reading, and the
slew rows miss by half.

3.2 SG13G2
----------

The rows that flip on the SG13G2 schematic are listed below in the same
form. A step or loop run whose measure finds nothing is voided by
``signoff``, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Row
     - ``cbat_short``
     - ``qfg_tied``
     - ``fvf_widened``
   * - ``dc_gain``
     - flips, 37.0 dB to 61.8 dB, the ss_cold run voided
     - holds, unchanged
     - flips at every corner, 51.4 dB to 56.3 dB
   * - ``gbw``
     - flips, 93 Hz to 565 kHz
     - flips, 0.70 MHz to 1.11 MHz
     - holds, 3.60 MHz at ff_hot
   * - ``phase_margin``
     - holds where measured
     - holds
     - holds, 73.6° at least
   * - ``slew_rise``, ``slew_fall``
     - flip, 0 V/us at five corners and 1.10 V/us and 0.71 V/us at
       ff_hot, the ss_cold run voided
     - flip, 0.55 V/us to 0.62 V/us at every corner
     - flip, 1.67 V/us to 3.71 V/us rising and 1.28 V/us to 1.66 V/us
       falling
   * - ``supply_current``, ``supply_current_mc``
     - hold, the current falls to 15.2 uA to 29.1 uA
     - hold, unchanged
     - hold, moves by less than 0.1 uA
   * - ``qfg_bias``, ``qfg_bias_mc``, ``powerup_qfg``
     - flip, −67 mV to −754 mV
     - hold, 0 mV by construction
     - hold
   * - ``pair_current``
     - flips, below 0.1 uA at the cold corners and tt, 1.9 uA at tt_hot
     - holds
     - flips, 1.07 uA to 3.55 uA, 26 of 28 readings outside

The finding R3 does not hold on the SG13G2 schematic as built. M9 and M10
are thick-oxide devices here, whose threshold is above the FVF level that
the short puts on their gates. With the plates joined they starve rather
than drawing 80 uA to 220 uA, the supply current falls to 15.2 uA to
29.1 uA, and ``spec:supply_current`` does not flip. The row that
``cbat_short`` flips with a value at every corner is ``qfg_bias``, and
``gbw`` flips at the six corners whose loop run gives a value. ``qfg_tied`` takes the slew to 0.55 V/us to 0.62 V/us, near
2 IB/C_L, where IB is 6 uA on SG13G2, and the GBW down by the boost factor.
``fvf_widened`` leaves the supply current within 0.1 uA, as R2 predicts,
and flips ``pair_current``, ``dc_gain`` and both slew rows.

3.3 Entries for the layout
--------------------------

The three faults are planted on both schematics as ``[[fault]]`` entries of
the OTA configurations, each a patch of the xschem sheet that
``signoff run`` applies to a copy of the project. ``cbat_short`` is caught
by ``gbw`` on SKY130 and by ``qfg_bias`` on SG13G2, ``qfg_tied`` by
``slew_rise`` and ``fvf_widened`` by ``pair_current`` on SG13G2. Since
``signoff/ota_sky130.toml`` names the layout, the SKY130 entries build
with ``make ota-view ota``, which draws and extracts the layout again from
the planted netlist, and each row runs on the planted extraction. There
``cbat_short`` is caught by ``gbw``, ``qfg_tied`` by ``slew_rise`` and
``fvf_widened`` by ``gbw``, 2.85 MHz at ff_hot against 3 MHz. The SG13G2
layout forms wait for the SG13G2 layout.

On both kits the rows that each fault flips with a value are listed
below, at every corner unless the text above names a voided run. They are the candidates for the ``[[fault]]`` entries
that come with the layout. ``spec:supply_current`` is flipped by none of
the three faults on either kit, so the brief's ``spec:supply_current``
entries of ``cbat_short`` and ``fvf_widened`` stay uncaught, and each goes
on the pending list with this table once the faults are planted.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Fault
     - SKY130
     - SG13G2
   * - ``cbat_short``
     - ``qfg_bias``, ``dc_gain``, ``gbw``
     - ``qfg_bias``, ``gbw``
   * - ``qfg_tied``
     - ``slew_rise``, ``slew_fall``, ``gbw``
     - ``slew_rise``, ``slew_fall``, ``gbw``
   * - ``fvf_widened``
     - ``pair_current``, ``slew_rise``, ``slew_fall``
     - ``pair_current``, ``slew_rise``, ``slew_fall``, ``dc_gain``
