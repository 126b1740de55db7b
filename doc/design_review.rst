Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only
the specification, the locked limits and the plan. A second review worked two
more cases through the plan by hand. The change of the stage made while
building the first cut (the element loop and the triode in an isolated p-well)
was reviewed again by a reviewer who had no part in it, with simulations of the
schematic. The first cut was then simulated beyond its locked conditions
(mismatch at every corner, crossed corners, an offset at the source), the plan
was changed, and the changed design was reviewed once more by a reviewer who
had no part in it, as were the fix of the wake that followed, the cut of
the loop's correction range at minimum gain and the move of its switches
with the hold of the vtri buffer's gate. Findings of all of these are below, with the run that
covers each. The first three tables cite schematic simulations from signoff
run at commit e75d02b unless another run is named. The later tables cite
signoff run signoff/storvga.toml at commit 3ee87c3, with the chain extracted
from its layout, unless another run is named, make crossed and make
wake-min at commit 1c2b531, and make wake-checks at commit 0d199fc. Rows
that cover the cut of the correction range and the gate hold cite signoff
run signoff/storvga.toml at commit a7e5059, the run of make test in CI. A failing
case gives the figure as it was found, on the design then under review.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Folded current entered the load drain, so the load was 1/gmL at any
       vctrl and the minimum gain missed by about 35 dB.
     - serious
     - The folded current enters the load gate, the drain has its own PMOS
       source and a sink removes the folded DC current at the gate.
     - ac_gain at every corner: gain_min_db -56.1 to 3.6 dB (limit 6 dB)
   * - R2
     - Fixed stage currents spread the maximum gain from 27 to 57 dB over
       corners.
     - serious
     - Every current that sets gm1 or gmL comes from a res_high_po
       beta-multiplier constant-gm core.
     - ac_gain gain_max_db 41.7 to 43.3 dB over the five corners, stage1_gm1_r 6.1 to 6.8
   * - R3
     - Triode overdrive at ss -40 C too small for the minimum gain, and a
       triode sized there crosses the stage gain through zero at ff -40 C.
     - serious
     - Triode in an isolated p-well with its body on its source (see C1 for
       what remains), sized at W = 2.6 um, L = 0.5 um.
     - ac_gain gain_min_db at ss_m40C_1v60 -5.4 dB, fall_min_db
       0.00 dB at every corner, stage1_gml_rpar_min at ff_m40C_1v98 1.22
   * - R4
     - The loop corner formula left out the stage 1 gain, and the corner moved
       3 to 4 times over corners.
     - serious
     - Integrator and feedback transconductor degenerated with res_high_po,
       so the corner goes as 1/(R C).
     - ac_gain hp_khz 40.5 to 52.6 kHz, stb dcoc_pm_deg 87.2 to 90.3 deg
   * - R5
     - A running sequencer clock draws about 5 uA in power-down.
     - serious
     - clk is gated with en in a kit and2 at transistor level, and en low
       clears the sequencer at once.
     - power pd_ua at tt 0.0026 uA, at ff_085C_1v98 0.35 uA, clock
       running
   * - R6
     - A weak-inversion integrator slews a 10 mV offset too slowly in fast
       mode.
     - serious
     - Degenerated integrator pair and 49 switched copies in fast mode.
     - wake with five seeds at every corner: offset_err_mv at most 8.9 mV (ss_m40C_1v60)
   * - R7
     - The tone is sampled onto the integrator when fast falls.
     - serious
     - The input is muted while fast is high, the mute opens one cycle after
       fast falls and ready rises one cycle later.
     - wake with the 10 MHz tone on throughout: gain_err_db at most 0.074 dB;
       make wake-checks with the tone delayed by a quarter period, five seeds
       at every corner: gain_err_db at most 0.3645 dB and offset_err_mv at most
       8.61 mV (ss_085C_1v60), both met
   * - R8
     - Without mismatch the wake rows could not fail, and final values from a
       second copy were wrong.
     - serious
     - Five mismatch seeds at every corner, final values from the same
       instance driven awake before the sequenced transient.
     - wake deck (final_offset_mv and final_gain_db come from the same run);
       make wake-checks with the fast groups tied low at tt_027C_1v80, five
       seeds: wake_offset fails in every seed at 222.8 to 259.4 mV
   * - R9
     - Fast settling is about 90 times slower at minimum gain.
     - moderate
     - At vctrl = vdd the loop now has no correction range in normal mode,
       so there is nothing left to settle there. The own row wake_gain_min
       holds the wake gain at minimum gain, since the specification's wake
       row names no gain setting.
     - wake_gain_min: 0.0005 to 0.032 dB over five seeds at every corner
   * - R10
     - Bandwidth margin at ss 85 C was 1 to 7%.
     - moderate
     - Every stage pole budgeted at 550 MHz or more.
     - ac_gain bw_mhz at ss_085C_1v60 237 MHz
   * - R11
     - The worst stability corner was misnamed.
     - moderate
     - Stability rows at all five corners.
     - stb at every corner: stage_pm_deg 65.5 deg, the estimate reading no peaking

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - Falling from fast to normal mode changes the integrator's own offset,
       which the 10 mV wake limit has no budget for.
     - serious
     - Budgeted at 8 mV, abs(mean) + 3 sigma, at every corner.
     - op_offset mode_step_mv -30.1 mV at tt_027C_1v80 (50 seeds), not met and pending
   * - S2
     - The mute covers the whole fast window, so a mixer offset is corrected
       only by the normal loop, which needs over 12 us.
     - serious
     - Not fixed in this cut. The remedy (opening the mute inside the fast
       window and switching the copies off in steps) changes the sequencer
       and the integrator.
     - wake with a 2 mV source offset: 187 mV at tt_027C_1v80, not met and pending

Review of the stage change
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - The element loop's amplifier had about 11 mV of offset (W = 2 um,
       L = 0.5 um inputs), which pushed tens of uA through the gain element at
       minimum gain. With gmL (R || Rtri) about 1.02 at ff -40 C, a stage gain
       changed sign before vdd in 13 of 16 seeds.
     - serious
     - The loop now senses through 20 kohm averaging resistors with
       50 um2 inputs (about 1.5 mV), and the triode was narrowed to 2.6 um.
       gmL (R || Rtri) at ff -40 C is 1.22 against the 1.3 of the
       plan, so the margin is still short.
     - ac_gain stage1_gml_rpar_min; ac_gain with mismatch at ff_m40C_1v98
       (10 seeds): gain_max_db 40.6 to 42.9 dB
   * - C2
     - Mismatch in the constant-gm core moves all four stage gains together:
       maximum gain 28.5 to 44.9 dB over 16 seeds at ff -40 C.
     - serious
     - Core devices of L = 5 um and 100 um2 or more at a ratio of 8, output copies at the same L.
     - ac_gain with mismatch at ff_m40C_1v98 (10 seeds): gain_max_db 40.6 to 42.9 dB
   * - C3
     - The start-up detector latched, so a zero-current core was a valid
       operating point with bias_en high.
     - moderate
     - The detector compares a copy of the core current with a 0.2 uA threshold whenever bias_en is high and kicks the core while the current is below it. A start-up case with the core held at zero current was added to the bench.
     - startup settle_ns 243 to 407 ns over the five corners, including the held case
   * - C4
     - The element-loop tail and the stage 1 tail had little headroom at
       ss -40 C 1.6 V.
     - minor
     - Element-loop inputs sit in their own well on their source, and the
       stage 1 pair is 40 um wide for a lower Vgs.
     - operating point at ss_m40C_1v60 in a scratch run of the core: the
       stage 1 tail sits at 0.222 V (it was 0.209 V), still under the
       Vdsat + 0.1 V of the plan; no bench prints it yet
   * - C5
     - No run covered the stability of the element loop.
     - minor
     - A common-mode test current at the stage 1 load gates, with the
       margin estimated from the peaking of the sink-gate response.
     - stb element_pm_deg, 56.0 to 65.5 deg over the five corners

Simulation of the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - F1
     - The offset loop ran out of correction range and DC gain away from
       ss -40 C (op_offset, 100 seeds at tt: seed 10 at -167 mV).
     - serious
     - Two-stage Miller integrator (64.1 to 74.6 dB of DC gain), transconductor on
       the constant-gm core, range budgeted against the integrator swing.
     - offset_corners (op_offset, 50 seeds at every corner): 5.61 to 7.45 mV
       against 30 mV
   * - F2
     - A mixer offset was not corrected at wake (187 mV at tt with 2 mV at
       the source).
     - serious
     - The mute opens at cycle 6, once the bias has settled, so the fast loop
       sees the mixer offset. The integrator is reset while muted.
     - wake_offset_mixer: 14.97 mV at ss_m40C_1v60 against 10 mV, not met and pending
   * - F3
     - The 10 MHz tone locked to the clock hid the frozen sample.
     - serious
     - Own wake rows use a 0.25 mV tone at 2.0173 MHz.
     - wake_offset_mixer and wake_offset_range, both pending
   * - F4
     - The mode step was -30.1 mV (3 sigma) against its 8 mV budget.
     - serious
     - Copy groups share the first-stage loads and are degenerated with
       resistors of 0.7 to 1.4 um width. Budget 5 mV.
     - mode_step (op_offset, 50 seeds at every corner): 3.38 to 3.74 mV against
       5 mV
   * - F5
     - The triode end point followed threshold and mobility, so a stage
       inverted at ff -40 C 1.98 V with high resistors (gmL (R || Rtri) 0.86).
     - serious
     - vga_ctrl limits the triode gate with a replica at
       gmL (R || Rtri) = 1.6 and drives vtri through a buffer. Triodes
       widened to 16 to 20.5 um per unit.
     - gain_window: 1.49 to 1.65 over the five corners; crossed corners 1.50 to
       1.68 (make crossed); ctrl_stability 54.2 deg or more from both
       injections (scratch stb runs at the five corners)
   * - F6
     - Gain had not settled at 2 us at minimum gain (ss -40 C, -2.3 to
       -2.8 dB).
     - moderate
     - The replica loop held vlim near 0 V until about 1 us after enable and
       the vtri buffer slewed at about 0.5 V/us, both onto 2 pF. Their
       capacitors are now 0.5 pF and 1.15 pF. With mismatch the settled gain
       at vctrl = vdd moved by up to 20 dB and was reached slowly (D4, mended
       since). The buffer's output gate is now held at vss while vctrl is
       well above vlim, so it no longer slews after vlim rises.
     - make wake-min at commit 1c2b531 on nominal devices: gain error 0.0005
       to 0.57 dB and offset error at most 0.001 mV over the five corners;
       wake_gain_min with five seeds: 0.0005 to 0.032 dB, offset error at
       most 0.016 mV
   * - F7
     - Maximum gain was 37.1 dB at ff 85 C 1.6 V with high resistors.
     - moderate
     - Not mended. The 38 dB target is not reached there.
     - make crossed: gain_max_db 36.8 dB at ff_085C_1v60_rchigh, at least
       38.16 dB elsewhere
   * - F8
     - Bias start-up left little room for an earlier mute release.
     - moderate
     - The mute opens at cycle 6, about 0.3 us after bias_en, before the
       bias has settled at any corner (see D6). The fast groups stay on for
       a further 0.4 us or more.
     - bias_startup: 243 to 407 ns; make crossed: up to 477 ns
       (ss_085C_1v60_rclow)
   * - F9
     - The output common mode (0.34 to 0.56 V) limits swing.
     - moderate
     - None. The stretch row is printed only.
     - p1db (stretch): 0.25 Vppd at ss_m40C_1v60, missed

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - V1
     - The correction range (6 sigma + 2 mV, about 28 mV at the input) did
       not fit the integrator's swing.
     - serious
     - The transconductor's tail comes from the constant-gm core and its
       outputs are referred to the transconductor's own common mode, not to
       vdd.
     - op_offset corr_share: 24% of the range in use at worst over 50
       seeds; wake_offset_range: 303.9 mV at ff_085C_1v98, pending (the range is held but
       not acquired in time)
   * - V2
     - The fast window was too short for the whole range.
     - serious
     - The mute opens at cycle 6 and the groups drop from cycle 14. The whole
       range still takes about 1.2 us to slew, so it is not fixed.
     - wake_offset_range, pending
   * - V3
     - One-cycle gear steps left earlier frozen samples.
     - moderate
     - Steps of 3, 2 and 2 cycles. Longer steps (5, 4 and 3 cycles from
       cycle 14) left the integrator's common mode unsettled (D3), so the
       frozen tone is not budgeted step by step.
     - wake_offset_mixer, pending
   * - V4
     - The wake budget did not close with an 8 mV mode step.
     - moderate
     - Mode step budgeted at 5 mV.
     - mode_step met (3.38 to 3.74 mV); wake_offset met (8.63 mV at ss_085C_1v60); wake_offset_mixer
       pending

Review of the changed design
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - D1
     - The power bench drove one gear net, so three groups floated.
     - serious
     - The power bench wires all four gear nets. A test checks that every
       deck wires the macro, the core and the sequencer with all their ports.
     - tests/test_fixtures.py; power_active 6.37 mW
   * - D2
     - The whole range is held but not acquired within 2 us.
     - serious
     - Not fixed (see V2).
     - wake_offset_range, pending
   * - D3
     - The integrator's common mode is still moving at 2 us, and with
       mismatch the output drifts with it.
     - serious
     - A MIM capacitor from each gear net to the first-stage load gates
       moves them by the gear's step as it falls, the second-stage
       common-mode tail is three times wider, and the groups drop at cycles
       21, 24, 26 and 28. The attempts before this are in the failure notes.
     - wake_offset: 8.63 mV at ss_085C_1v60 against 10 mV
   * - D4
     - At vctrl = vdd the integrator winds up under mismatch and inverts
       stage 1 (6 of 8 seeds at tt), and recovery after a gain step takes
       39 us or more.
     - serious
     - The correction range is cut once vctrl passes vlim in normal mode,
       so the integrator no longer moves stage 1 there (Review of the
       authority cut). A clamp on the integrator swing was not built.
     - wake_gain_min: 0.0005 to 0.032 dB over five seeds at every corner;
       settled gain -16.7 to -37.8 dB over the seeds
   * - D5
     - The fast-mode margin of the offset loop falls at crossed corners.
     - serious
     - Not fixed.
     - make crossed: dcoc_pm_deg 31.7 deg and cmfb_pm_deg 44.0 deg at
       sf_m40C_1v60, pending
   * - D6
     - The mute opens about 0.3 us after bias_en, while the bias is still
       settling (up to 477 ns at a crossed corner).
     - moderate
     - None yet. The mute-release cycle is a parameter of the sequencer, and
       a later release shortens the fast window.
     - make crossed: startup settle_ns up to 477 ns
   * - D7
     - A tone at 1 MHz leaves 16.7 mV frozen at 2 us.
     - moderate
     - None. The own rows use a tone near 2 MHz.
     - not run as a row
   * - D8
     - Maximum gain at ff 85 C 1.6 V with high resistors falls under 36 dB
       in one of 8 seeds.
     - moderate
     - None (see F7).
     - make crossed on nominal devices: 36.8 dB
   * - D9
     - The deep n-well junction of the triode pockets is under-extracted by
       about 10 fF per load gate.
     - minor
     - None. The bandwidth margin covers it.
     - bandwidth: 160 MHz or more extracted

Review of the wake fix
----------------------

The load-gate kick, the wider common-mode tail, the later gear drops and the
smaller compensation of the gain control were reviewed by a reviewer who had
no part in them, with wake and stability runs at locked and crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - W1
     - The kick scales with vdd and the MIM corner, while the step it stands
       for is a subthreshold step that scales with absolute temperature. At
       ss 85 C 1.6 V with low resistors and capacitors the kick falls short
       (33.6 to 61.7 mV against 41.9 to 77.9 mV at the locked ss 85 C corner),
       the load gates sit 37 to 49 mV high at 2 us, and the wake offset reads
       7.3, 14.0, 8.0, 21.1 and 17.0 mV over samples 1 to 5.
     - serious
     - Not fixed. A timed boost of the load diode for a few cycles after each
       gear falls, or a kick whose swing tracks temperature, was suggested.
       The case stands in signoff/pending.
     - signoff sim of the wake deck at ss_085C_1v60_rclow with samples 1 to
       5, from a scratch configuration of the crossed corners; make crossed
       does not run the wake deck
   * - W2
     - The integrator's common-mode loop loses margin with the wider tail, to
       44.0 deg in fast mode at sf -40 C 1.6 V (45.4 deg before).
     - moderate
     - Not fixed (compensating the loop, or a tail of about 4 um, was
       suggested). The case stands in signoff/pending.
     - make crossed: cmfb_pm_deg 44.0 deg at sf_m40C_1v60
   * - W3
     - The gear nets now carry the kick capacitors (about 0.2 to 0.37 pF), but
       the macro's buffer notes and the sequencer block bench still assumed
       0.25 pF.
     - minor
     - Notes and the bench loads updated (0.3 pF, 0.45 pF on fast4).
     - seq_block at tt: seq_errors 0, ready 1.617 us after en
   * - W4
     - The note on the replica's nulling resistor still placed the zero as
       it was with 2 pF.
     - minor
     - Note updated (zero near 17 MHz).
     - none needed

Checked and found sound in that review: the sequencer's gear order, counter
and clear; the gear and ready times in the wake run (mute 0.427 us, groups at
1.177 to 1.527 us, ready at 1.627 us after en); the wake at
ff_m40C_1v98_rchigh (0.7 to 3.3 mV) and ff_085C_1v60 (4.2 to 7.5 mV) over
samples 1 to 5; the wake gain error (at most 0.45 dB in every run); the
kicks at power-down and wake; the headroom of the wider tail.

Review of the slew booster
--------------------------

A slew booster for the whole correction range and 20 um nulling resistors
for the margin at sf -40 C (commit 8969e69) were reviewed by a reviewer who
had no part in them, with wake, stb, ac_gain, noise and operating-point runs
in scratch copies of the run folders. Both changes were then taken out again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - B1
     - Near the null the booster keeps the fast loop oscillating between its
       two thresholds for the rest of gear 1, about 0.5 V peak to peak at
       the output at 16 to 25 MHz. With 28 mV at the source the error at
       2 us is 7.6 mV at tt for a tone phase of 0 deg and 23.0 mV for
       90 deg, 9.8 mV at ff -40 C and 17.0 mV at ff 85 C. It also oscillates
       with 2 mV at the source (tt, sample 4).
     - serious
     - Booster taken out. A soft-knee version with the 12 um resistors still
       rang for 0.4 us at tt with 2 mV at the source. A booster with its own
       roll-off below the fast-loop crossover was suggested and not tried.
       wake_offset_range stands in signoff/pending.
     - scratch wake runs at tt (both phases), ff -40 C and ff 85 C with
       28 mV, and at tt with 2 mV, sample 4
   * - B2
     - With 20 um nulling resistors the fast loop's gain margin at tt falls
       from 11.3 dB at 8.9 MHz to 9.1 dB at 17.8 MHz, the loop gain stays
       within 8 to 10 dB of one from 10 to 20 MHz, and the wake deck at tt
       with 2 mV at the source rings through most of gear 1, with the
       booster off or removed. The locked margin row reads only the first
       unity crossing and cannot see it.
     - moderate
     - Resistors back at 12 um. A nulling resistor that tracks 1/gm of the
       second stage, or more second-stage current in fast mode at
       sf -40 C, was suggested. crossed_dcoc_margin stands in
       signoff/pending.
     - stb at tt before and after; scratch wake runs at tt with 2 mV,
       sample 4, in four variants
   * - B3
     - The booster is weak where the output common mode is low: 16 uA of
       differential current at 0.25 V of output error at tt, 4.5 uA at
       ff 85 C 1.98 V and 2.7 uA at ff 85 C 1.6 V, where its pair runs
       nearly in triode. With 28 mV at the source ff 85 C reads 17.0 mV.
     - moderate
     - Booster taken out. A level shift on the pair inputs, or lvt mirrors,
       was suggested.
     - DC runs of the booster at six corners; scratch wake run at ff 85 C
       with and without the booster tail
   * - B4
     - The notes claimed the sinks take 0.6 of the tail and the booster
       gives up to 8 uA a side. The sinks take 0.71 to 0.80, because the
       tail device runs at a lower source-drain voltage than its reference,
       and 8 uA is not reached at ff 85 C.
     - minor
     - Booster taken out.
     - DC runs of the booster at six corners
   * - B5
     - The 20 um resistors also change the signal path in normal mode: a
       0.3 dB bump at 10 to 14 MHz, and at ss 85 C 43.08 dB and 153.0 MHz
       against 42.78 dB and 159.8 MHz.
     - minor
     - Resistors back at 12 um.
     - ac_gain at ss 85 C in three variants

Checked and found sound in that review: the booster's dead zone (88 to
112 mV over the corners, 78 to 118 mV with mismatch of its own devices); the
booster off at the null (a few pA, the output offset unchanged within
0.02 uV); the normal-mode offset with the booster off (within 0.009 mV at
ff 85 C, 3 seeds); its common-mode current during the slew and at the mute
opening; the input noise at ss 85 C (12.83 and 12.86 nV/rtHz); the
common-mode loop margin at tt. Not run in that review: the wake at the ss
and crossed corners, the wake rows with the 10 MHz tone, op_offset with
50 seeds, the power bench and the comparison of the wake deck's 1 ns and
0.25 ns step caps.

Review of the authority cut
---------------------------

The first version of the minimum-gain fix put the transconductor's tails on a
diode whose current a pair steered between vlim and vctrl, and held the vtri
buffer's output gate at vss in power-down. It was reviewed by a reviewer who
had no part in it, with 40 wake, stability and operating-point runs, most of
them against the design before the change on the same seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - A1
     - The locked wake_offset missed at ss 85 C 1.6 V and vctrl = 0 in three
       of five seeds (10.29 to 11.55 mV, where the same seeds read 6.93 to
       8.66 mV before). The steering tail ran in triode while vlim was still
       low, and the mirrored range was 12 % short.
     - serious
     - The tails stay on vbp_gm, and switches that the steering pair turns
       off cut their current, at first at their drains and now at their
       sources (Review of the source switches and the gate hold).
     - wake_offset at ss_085C_1v60: 7.25 to 9.11 mV in the three seeds that
       missed with the drain-side switches (8.66 mV at worst before the
       change); 3.04 to 8.58 mV over five seeds on the kept circuit
   * - A2
     - Any control above vbn_gm left the loop with no correction from the
       mute release until vlim had risen past vctrl (5.66 mV of wake offset
       error at ss 85 C, seed 1, vctrl = 1.0 V, against 3.00 mV before).
     - moderate
     - The steering acts only after gear 1 has dropped.
     - Not rerun at that control after the fix.
   * - A3
     - With the output gate preset low at vctrl = 0, vtri followed vlim up
       to 0.39 V at ss -40 C during the wake (gain error 0.336 dB on nominal
       devices, against 0.267 dB before).
     - minor
     - The gate is preset only while vctrl is high.
     - wake_gain 0.361 dB at ss_m40C_1v60 (seed 5)
   * - A4
     - At vctrl = vdd in normal mode the offset loop has no range, so the
       minimum-gain runs of loop_stability read no unity crossing, while the
       row names minimum and maximum gain.
     - minor
     - None. There is no loop left to margin in that mode. The fast-mode
       run at vctrl = vdd keeps its range and is still read.
     - loop_stability 53.04 deg at ss_m40C_1v60 (fast mode at maximum
       gain); with the switches at the tails' sources the minimum-gain
       normal-mode run at sf -40 C 1.6 V reads a loop gain below one at
       every frequency, where with drain-side switches the post stopped on
       it

Checked and found sound in that review: at ff 85 C and vctrl = vdd the
settled gain over five seeds spreads only from -33.1 to -35.4 dB, against
-15 to -51 dB before; near the limit, with the correction forced off, the
gain moves by 0.5 dB at vlim - 0.05 V and 0.01 dB at vlim; the stability rows
at ff 85 C; wake_gain at ss -40 C and ss 85 C; the steering headroom once
settled. Not run in that review: the noise bench, the power-down current,
the locked wake rows at tt and the ff corners with seeds, wake_offset_mixer,
wake_offset_range and wake_gain_min, the static range check, stb at
ss -40 C, and the crossed corners.

Review of the source switches and the gate hold
-----------------------------------------------

The next version moved the authority switches to the tails' sources and held
the vtri buffer's output gate at vss through a pair comparing vctrl with
vlim. It was reviewed by a reviewer who had no part in it, with about 40
scratch runs (fine control sweeps, kicked transients, loop and closed-loop
AC near vlim, wakes at two intermediate controls, range, step, power-down
and operating-point decks), most of them against the circuit before on the
same decks. Same-seed wake comparisons between the two circuits are not like
for like, because the added devices change the mismatch draw.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - G1
     - Just below vlim the control loops oscillated at 4.7 to 6.5 MHz (a
       40 fC kick into vlim at ff 85 C 1.98 V and vlim - 55 mV left a steady
       265 mV swing, at tt and vlim + 5 mV 50 mV). The pair pulled the hold
       node only down to its tail, 0.5 to 0.7 V, so the hold device stayed
       partly on while the buffer regulated.
     - serious
     - A comparator with a mirror load and a built-in offset, whose output
       stays below 0.2 V up to 25 mV above vlim at every corner.
     - scratch kicked transients at the same points: ringing under 4 uV by
       2.6 us
   * - G2
     - The same oscillation in the wake at vctrl = 0.624 vdd at ff 85 C:
       32 to 50 dB of gain error.
     - serious
     - As G1.
     - scratch wake, samples 1 and 2: 0.056 and 0.089 dB
   * - G3
     - The gain against control moved towards lower controls near vlim
       (-0.04 against +8.41 dB at vlim - 99 mV at ff 85 C).
     - moderate
     - As G1.
     - scratch sweep from vlim - 99 to vlim - 3 mV at ff 85 C: within
       0.01 dB of the circuit before
   * - G4
     - The source switches leak when off at ff 85 C: 0.13 uA of correction
       at vctrl = vdd and up to 5.7 uA at vlim - 96 mV, where the steering
       is in its transition, against 3 pA with the drain-side switches and
       dumps.
     - minor
     - None. At vctrl = vdd the effect is within the wake_gain_min figures.
     - wake_gain_min: at most 0.032 dB
   * - G5
     - The switch drop costs correction range: 2.0 mV and 2.2 % of range at
       ss -40 C 1.6 V (61.6 against 63.0 uA), 2.8 mV at ff 85 C.
     - minor
     - None, recorded in the failure notes.
     - stb: offset-loop gain at 100 kHz 0.5 % lower at sf -40 C 1.6 V
   * - G6
     - When the switches toggle, vbp_gm jumps by -12.5 and +24 mV for under
       20 ns at ss -40 C (-2.8 and +5.0 mV before).
     - minor
     - None.
     - the reviewer's step deck only
   * - G7
     - The wake at vctrl = 0.8471 vdd at ss -40 C (vlim - 10 mV) read
       0.347 dB on nominal devices against 0.092 dB before.
     - minor
     - As G1; the hold no longer acts below vlim + 25 mV.
     - scratch wake after the fix, samples 1 and 2: 0.021 and 0.059 dB

Checked and found sound in that review: the power-down current at ff 85 C
and ss -40 C with vctrl = vdd (253.009 against 253.003 nA, 0.810 against
0.809 nA), and the absence of a second operating point at ff 85 C from
opposite initial guesses at eight controls. Found in both circuits and not
caused by the change: with vctrl above vlim the integrator still winds up,
and a step back to maximum gain leaves the output clipped for about 40 us.
Not run in that review: whole sign-offs, ac_gain and gain_monotonic, kicked
transients at ss 85 C and ff -40 C, crossed corners, noise, compression and
power.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - H1
     - The wake offset was read at 2 us only; at ss 85 C one seed of 17
       rose from 10.0 to 10.4 mV after 2 us.
     - moderate
     - Read from 2 to 2.6 us. Pair 0's well moved onto its tail, which
       stored the fast loop's approach (Review of pair 0's well).
     - wake_offset_seeds and wake_offset_spread (see the results table)
   * - H2
     - Control-loop margins were read from the voltage ratio alone, which the
       sense load overstates: 37.8 deg at ff -40 C.
     - moderate
     - Double injection; the replica's second-stage sink three times wider.
     - ctrl_stability (see the results table)
   * - H3
     - Correction cut 80 mV below vlim with 27 dB of gain left: 204.0 mV
       of offset at 1.3 V, ss -40 C.
     - serious
     - Cut 60 to 135 mV above vlim; four follower copies in stages 3 and 4.
     - offset_control (see the results table)
   * - H4
     - Wake at intermediate controls: 26.45 mV and 19.96 dB from the
       settled values.
     - serious
     - Fast-mode boost pair scaled by a triode replica; the gain near the
       cut not mended.
     - wake_control rows, make wake-control
   * - H5
     - Wake gain between the loss of reach and the cut: 18.01 dB at
       ss -40 C 1.4 V, 20.66 dB at tt 1.375 V.
     - serious
     - A steering device on vtri cuts the correction near vlim after gear 4;
       misses nearer vlim remain at tt and hot corners.
     - wake_control rows, make wake-control

Review of pair 0's well
-----------------------

The integrator's pair 0 had its n-well moved from each source onto the
shared tail s0 (commit 6eb4b4a). That version was reviewed by a reviewer who
had no part in it, with scratch runs against the circuit before on the same
decks (ac_gain, an operating-point deck at 13 corners, stb at sf -40 C, the
model bench with the Miller capacitors halved, op_offset with ten seeds,
noise and wakes with probes). The fixes in the table were made after it and
are in commit 1cff48f.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - K1
     - The body effect lowered pair 0's normal-mode transconductance to 0.83
       of its value, so with the Miller capacitors halved the model's loop
       corner met 100 kHz at both ff corners (97.2 and 93.4 kHz) and the
       fault was no longer caught.
     - serious
     - Degeneration 1.8 Mohm instead of 2.2 Mohm.
     - the fault runs of the signoff run (see Faults in the datasheet)
   * - K2
     - With about 1.6 pF on s0 and only the pair's 0.2 uA tail to charge it,
       s0 was 0.69 V at 2.6 us against 1.03 V settled at ss 85 C (seed 1),
       and the offset error kept growing after the read window.
     - serious
     - A switch joins s0 to group 1's tail while gear 1 is on.
     - wake_offset_seeds, wake_offset_spread; the second review below
   * - K3
     - mode_step at ff -40 C 1.98 V, seeds 1 to 10, rose from -4.15 to
       -4.69 mV (3 sigma) and offset from -7.67 to -8.71 mV.
     - minor
     - As K1.
     - mode_step and offset_corners (see the results table)
   * - K4
     - MT0 keeps 0.159 V of drain room at sf -40 C 1.6 V, against 0.195 V,
       and its current falls 4 % there.
     - note
     - None. The smaller degeneration lowers s0.
     - the second review below
   * - K5
     - The n-well junction to substrate, 0.15 to 0.25 pF by estimate, is not
       in the schematic.
     - note
     - An estimated 250 fF from s0 to vss.
     - every run of the changed circuit
   * - K6
     - The documents, the pending reasons and the model's defaults still
       described the well on each source.
     - note
     - Brought in line, defaults from the model bench's tt fit.
     - model bench at tt (scratch run)
   * - K7
     - At sf -40 C 1.6 V pair 0's sources are still 0.2 V short of their
       settled level 2.8 us after en, in both versions.
     - note
     - None. The wake there reads 0.62 and 0.77 mV (seeds 1 and 2).
     - the reviewer's scratch wake at sf -40 C

Checked and found sound in that review: stb at sf -40 C 1.6 V (33.1 and
43.97 deg, against 32.15 and 43.98), noise at ss 85 C (12.807 nV/rtHz in
both versions), the wake with 2 mV at the source at ss -40 C over seeds 1
to 5 (6.10 to 14.59 mV, against 5.96 to 14.72 mV), the absence of any
forward-biased junction at sf -40 C with 250 fF added on s0, and the
absence of any reference to these nodes in the layout and flow. Not run in
that review: the 20-seed wake, the wake rows at tt and the ff corners,
wake_offset_range, the 50-seed offset rows, stb at the five locked corners,
ac_gain beyond ss 85 C, compression, power, start-up, power-down current and
make crossed.

A second reviewer, who had no part in the change either, reviewed commit
1cff48f with the model bench on the faulty circuit at both ff corners,
op_offset with 50 seeds at ff -40 C, stb at the five locked corners and at
sf -40 C, ac_gain at both ss corners, an operating-point deck at 13 corners
and wake runs to 6.2 us with probes (ss 85 C seeds 1 to 3, sf -40 C seeds 1
and 2).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - L1
     - While joined, s0 takes group 1's level, 42 to 110 mV above its own,
       and after the switch opens it returns over about 5 us. Injecting
       40 nA into s0 (55 mV) moves the output by 0.33 mV at most.
     - minor
     - None. The output stays within 2.04 mV of its settled offset from 2 to
       2.6 us in the five probed runs.
     - wake_offset_seeds and wake_offset_spread (see the results table)
   * - L2
     - MT0 keeps 0.118 V of drain room while joined at sf -40 C 1.6 V
       (0.191 V in normal mode, vdsat 0.057 V).
     - note
     - None.
     - the reviewer's operating points
   * - L3
     - In power-down the switch passes 30 nA at ff 85 C 1.98 V from the off
       tail of group 1 into s0.
     - note
     - None. It is inside the power-down current rows.
     - pd_current and pd_current_fast_hot (see the results table)
   * - L4
     - About 0.4 us after en at ss 85 C pair 0's sources and drains rise up
       to 0.31 V above their well for a few tens of ns, while s1 is still
       low.
     - note
     - None. To be rechecked with the well capacitance of a layout.
     - the reviewer's probed wakes
   * - L5
     - The pair's gate-to-well capacitance now loads the chain outputs:
       bandwidth 151.94 against 159.83 MHz at ss 85 C and 171.04 against
       179.67 MHz at ss -40 C.
     - note
     - None. The limit is 120 MHz.
     - bandwidth (see the results table)

Checked and found sound in that review: the fault with the Miller
capacitors halved is caught at both ff corners (model_highpass 114.38 and
109.79 kHz against 100 kHz), mode_step and offset at ff -40 C with 50 seeds
(3.75 and 7.45 mV, against 3.74 and 7.447 mV before), every stability row at
the five locked corners, and the switch's charge injection (about 1 mV on
s0). Not run in that review: the 20-seed wake, the power bench as a
transient, the bias start-up bench, noise, the other crossed corners and the
mixer and range wake rows.

Review of the boost pair
------------------------

The fast-mode boost pair of the integrator (commit 9e612d4) was reviewed by
a reviewer who had no part in it, with scratch runs against the circuit
before (op_offset at ss -40 C 1.3 V and tt 1.25 V with five seeds, power,
a capacitance readout, a stb copy over the controls at tt and ss -40 C, and
the wake at tt 1.25 V with two seeds). It did not run ac_gain, the locked
stb bench, the wake at ss -40 C or the ff corners, or transients of the
boost nodes. The fixes are in commit 1c1112c.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - The step between fast-mode and normal-mode offset at intermediate
       controls grew: -6.88 against -4.52 mV (3 sigma, five seeds,
       ss -40 C 1.3 V).
     - moderate
     - Sinks 64/8 um. The step stays larger (5.00 against 3.51 mV over 20
       seeds), because the boost pair sets the fast-mode null; recorded in
       the datasheet.
     - op_offset at ss -40 C 1.3 V, 20 seeds (scratch)
   * - R2
     - The boost pair's gates loaded outp and outn with 874 fF a side at all
       times.
     - moderate
     - Gate switches onto the outputs while gear 4 is on, pull-ups to vdd
       otherwise.
     - bandwidth (172.0 MHz at ss 85 C in the scratch run)
   * - R3
     - The replica draws 40.9 uA at tt in normal mode; power_active 6.998
       against 6.925 mW.
     - minor
     - None; under the 8 mW limit.
     - power_active
   * - R4
     - The loop's speed rises 9 to 13 times at tt between 1.25 and 1.35 V,
       still 4 to 180 times below its speed at maximum gain.
     - minor
     - The documents give the crossover figures instead of a constant speed.
     - datasheet, offset loop
   * - R5
     - No bench holds the fast loop's margin at intermediate controls; 64.3
       deg at tt 1.15 V, 55.2 deg at ss -40 C 1.3 V.
     - minor
     - None; the figures are in the datasheet from the stb copy.
     - scratch stb copy
   * - R6
     - MXT's p-well junction had no estimate.
     - minor
     - 20 fF on xs.
     - none


Review of the cut near the limit
--------------------------------

The cut of the correction near vlim was reviewed twice by reviewers who had
no part in it. The first review read a version in which the vctrl device of
the steering pair had moved onto vtri (equal to the vlim device, both 8/2 um)
and the steering switch was gated by gear 4, with the vctrl pin of vga_dcoc
removed. It ran pytest, the fault patches and operating points of five seeds
at ss -40 C 1.6 V and ff 85 C 1.98 V on schematics, read the wake runs of
that version at minimum gain from the developers' folders, and ran no wake,
offset_control or stb of its own. Its findings led to the kept version, in
which the vctrl device and its gear 1 switch are back as they were and a
second device on vtri with its own gear 4 switch is added (S1 to S6).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - At vctrl = vdd vtri is clipped 0.55 to 0.76 mV below vlim, so the equal
       pair sits at balance, vcs stays 0.22 to 0.31 V below vdd and the
       correction tail keeps 0.93 to 2.25 uA of about 70 uA at ff 85 C.
     - serious
     - The vctrl device is back, so far above vlim the pair is steered hard
       as before.
     - wake_gain_min, scratch signoff sim on commit 18c94f0: 0.344 dB at
       worst
   * - S2
     - The cut spreads further than 10 to 25 mV: one seed cut at
       vlim - vtri = 30.2 mV at ss -40 C and 24.4 mV at ff 85 C.
     - serious
     - None; offset_control holds with the spread.
     - offset_control in the CI run on commit 18c94f0: 29.68 mV at 1.375 V
   * - S3
     - wake_gain_min rose to 0.678 dB at tt (0.055 dB before), the cut
       coming only after gear 4 and slowly.
     - serious
     - The vctrl path cuts after gear 1 again.
     - wake_gain_min, scratch signoff sim on commit 18c94f0: 0.042 dB at tt
   * - S4
     - Documents, row texts and the pending list described the old cut.
     - minor
     - Rewritten.
     - none
   * - S5
     - The netlists in the build folder were older than the schematic.
     - minor
     - Figures taken only after ``make all``.
     - none
   * - S6
     - The vtri device adds about 0.1 pF on vtri; the buffer margin was not
       rerun.
     - minor
     - None.
     - stb on that version at the five corners: ctrl_stability 54.45 deg

The second review read the kept version. It ran closed-loop DC sweeps of
vctrl from 80 mV below vlim to vdd on schematics (four seeds at ss -40 C
1.6 V, one at ff 85 C 1.98 V), read the developers' wake runs of the same
netlist, and ran no wake, offset_control or stb of its own (T1 to T8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - T1
     - At ff 85 C the tail is not fully cut between vlim and vlim + 135 mV:
       1.95 uA at vlim, 0.38 uA at +130 mV, of 69.8 uA, with the integrator
       at its limit; at vlim - 19 mV the loop has already lost its reach
       with the tail on.
     - serious
     - Not mended; an inverter on vcs would not hold its ON level at every
       corner (vcs sits at 0.5 to 0.8 V when on). Recorded in the datasheet.
     - make wake-control
   * - T2
     - The cut comes at vlim - vtri of 28 to 44 mV at ss -40 C after a band
       where the tail sags to 50 to 60 % and the integrator winds up.
     - serious
     - Not mended; notes and datasheet give the measured band.
     - wake_control rows (scratch), offset_control in the CI run on commit
       18c94f0
   * - T3
     - The wake still misses at ss -40 C: 1.29 dB at 1.35 V, 1.83 dB at
       1.4 V, 11.81 mV at 1.35 V.
     - serious
     - Not mended; listed in ``signoff/pending``.
     - wake_control rows, scratch signoff sim on commit 18c94f0
   * - T4
     - offset_control may miss between its 25 mV steps where seeds cut at
       different controls.
     - serious until run
     - None; only 1.34 and 1.345 V were run between the steps (13.82 and
       13.31 mV); the row reads 29.68 mV at 1.375 V.
     - offset_control; finer grid not run
   * - T5
     - Notes gave 10 to 25 mV, about 0.6 of the tail, MNB's takeover at 60
       to 135 mV and no leak of MCPP.
     - minor
     - Notes rewritten with the measured figures.
     - none
   * - T6
     - The two paths at power-down and start-up not simulated.
     - minor
     - None; MVD holds vcs at vss in power-down and neither path feeds back
       on vtri or vlim.
     - none
   * - T7
     - MNV loads vtri with about 0.1 to 0.15 pF.
     - minor
     - None.
     - ctrl_stability; stb on the first version read 54.45 deg at worst,
       not rerun on the kept one
   * - T8
     - The figures are from one to four seeds on schematics.
     - minor
     - Row figures quoted from signoff sim runs of the row benches, chain
       extracted.
     - pending rows
