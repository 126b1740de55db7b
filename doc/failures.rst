Design failures
===============

Each entry is a failure met while building the first cut, with its cause and
the fix that was kept, or, where none was, what was tried. Figures name the
bench and corner that showed them and are simulations of the schematic blocks
(with the drawn chain where the run says so).

Gain element carried the fold imbalance
---------------------------------------

With the load-gate sinks as plain mirrors of the bias, the folded cascode
current and the sink current differed by 15 to 30 uA per side. The difference
flowed through the gain element, so drain and gate of the load sat 60 to
100 mV apart, the offset moved with vctrl and the load current (and gmL) moved
with it. In the chain at tt the minimum gain read 9.3 dB with the constant-gm
bias against -1.4 dB with ideal 10 uA units, and retuning the sink width moved
the result by several dB.

Cause: channel-length modulation of the L = 1 um fold sources, tails and sinks
at drain voltages far from their reference diodes, and unit mismatch between
the NMOS and PMOS halves of the bias.

Fix: every stage has an element loop. A four-input difference amplifier
compares the common mode of the load gates with that of the load drains and
drives both sinks, so the element carries no DC current. Drain and gate now
agree within 2 mV at tt at both ends of the control range.

Triode overdrive vanished at ss -40 C
-------------------------------------

With the triode body at vss, the triode at vctrl = vdd had 0.12 V of overdrive
at ss -40 C 1.6 V (ac_gain, triode_vov_v), because its source sits one lvt Vgs
above vss and body effect raised its threshold. Minimum gain stayed at 13.2 dB
(ss -40 C) and 8.6 dB (ss 85 C) against the 6 dB limit (ac_gain deck on the
schematic with the triode body at vss, the final sizes otherwise). A triode
wide enough for ss -40 C crossed the stage gain through zero at ff.

Fix: the triode sits in an isolated p-well (deep n-well in layout) with its
body on its load-gate terminal. The overdrive at ss -40 C rose to 0.25 V, and
with W = 3 um, L = 0.5 um the minimum gain fell to -10.8 dB there and stays
below -3.9 dB at every corner.

Load output resistance lowered and spread the gain
--------------------------------------------------

The first load device, nfet_01v8_lvt at L = 0.15 um, had an output resistance
of only about twice R, so the stage gain was 35% below gm1 (R - 1/gmL) and
followed the short-channel spread over corners. Fix: L = 0.25 um at W = 50 um,
with R shortened to 12.5 um to keep the maximum gain near 42 dB at tt.

Kit model traps
---------------

An nfet_01v8 sink at W = 3.5 um in two fingers at L = 1 um fell into a model bin
whose Dsub is negative, and ngspice stopped with a fatal parameter check. The
sinks are drawn in one finger. A pfet_01v8_lvt follower at L = 0.15 um has no
model (the lvt PMOS starts at 0.35 um). Both were found at the first netlist.

Operating-point noise broke the monotonic sweep
-----------------------------------------------

The 25-point control sweep of ac_gain read small rises of 0.03 to 0.1 dB where
the gain is flat. Two causes were found. At the default tolerances each
operating point of the closed offset loop converged to slightly different
states, so the deck sets reltol = 1e-6. The remaining 0.1 dB steps at tt came
from nodes of the idle fast-settle copies in the integrator that only off
switches touched, which made the AC solution ill-conditioned; with an ideal
stand-in for the integrator the sweep was smooth.

Common-mode loop measured at the wrong impedance
------------------------------------------------

The first stability bench opened the integrator's common-mode loop in voltage
mode between the amplifier output and the control input. The control input is
a diode, a low impedance, so the measured margin was 21 degrees at tt. Opened in
current mode (the amplifier's output current returns into an AC ground, a test
current enters the diode) the same loop reads 62 degrees, which is also what
the block bench found with current injection.

Bias start-up latch set during a slow supply ramp
-------------------------------------------------

The start-up latch of the constant-gm core was set by coupling while vdd ramped
over 10 us, so at ss -40 C the core never started. A gate capacitor on the
latch node holds it until the comparison is valid. startup now reads 74 ns
at ss -40 C and 62 ns at tt.

Idle integrator copies shorted the integrator at ff 85 C
--------------------------------------------------------

In normal mode the 49 fast-settle copies, with their tails off, still joined
the two integrator outputs through their loads, which cut the integrator gain
to about 17 dB at ff 85 C. Switches in the copies' drains open that path.

A floating node stalled the wake transient
------------------------------------------

After the start-up detector was made non-latching, the wake transient at
ff 85 C stalled with mismatch: ngspice cut its time step to 1e-22 s at the
moment the sequencer raised bias_en, and four of five seeds ran past 15
minutes. In power-down both devices on the detector's threshold node are off,
so the node floated. A switch now ties it to vss in power-down, and the same
seeds finish in under a minute (wake at ff_085C_1v98, five seeds, offset_err_mv
at most 4.9 mV).

Integrator offset from separate tails
-------------------------------------

The first integrator gave each side of its degenerated pair its own tail of
about 0.7 uA. Tail mismatch times the degeneration resistor appeared as an
input offset of the integrator, which the loop then forced onto the output:
18 mV sigma at tt, with outliers past 100 mV (op_offset, 50 seeds). One shared
tail with the degeneration split in two halves removes that term. op_offset at
ss_m40C_1v60 now reads 11.1 mV, abs(mean) + 3 sigma over 50 seeds.

Constant-gm core mismatch moved every stage gain together
----------------------------------------------------------

The first constant-gm core used W = 2 um, L = 1 um devices at a ratio of 4.
Its mismatch (about 4.9 mV against an I R of some 36 mV) changed gm1 R of all
four stages together, and the maximum gain spread from 28.5 to 44.9 dB over
16 seeds at ff -40 C. The core now uses L = 5 um devices of 100 um2 and more
at a ratio of 8, and the spread over 10 seeds is 40.6 to 42.9 dB.

Start-up detector latched
-------------------------

The first detector held its output once set, so a core with no current was a
valid operating point with bias_en high. One operating point of a control sweep
at ss 85 C landed there. The detector now compares a copy of the core current
with a 0.2 uA threshold whenever bias_en is high, and kicks the core again
while the current stays below it.

Mute let the tone through
-------------------------

The wake waveform at tt showed the 10 MHz tone at about 24 mV peak at the
output while the mute was closed, a third of its unmuted size. The first mute
switch (nfet 4 um, pfet 8 um) was planned at 300 ohm, but at the 0.9 V input
common mode body effect leaves both halves little overdrive, and the input
tone fell by only 10 dB (wake at tt_027C_1v80, input 0.155 mV against 0.5 mV
peak to peak at the source). A switch four times wider still gave 10 dB. At
nfet 64 um and pfet 128 um the input tone falls by 20 dB (0.051 mV), and the
output tone under mute is 7.7 mV peak to peak against 72 mV. The switch adds
some 60 fF to each input, which leaves the input pole near 5 GHz.

Cascodes cut off under offset
-----------------------------

With fold sources of 150 uA against a 200 uA tail, each cascode carried only
50 uA, so a stage lost its cascode on one side once its input carried more than
about 40 mV. With mismatch at ss -40 C the offsets of stages 2 to 4 did that
before the offset loop could act, and the wake deck read a final gain of 17.5
to 48.7 dB over five seeds (wake at ss_m40C_1v60). Each fold source now carries
the whole tail (200 uA at k = 1), so the cascodes stay on with the tail on one
side. The gain rose by about 6 dB with the stronger cascodes, and R was
shortened to bring it back to about 42 dB.

Output common mode too low for the integrator
---------------------------------------------

The output followers, with their bodies at vss, put the output common mode at
0.39 V at tt and near 0.32 V at ff 85 C. There the integrator's PMOS input pair then
left too little voltage across itself, and in one seed the loop settled at a
false balance with -143 mV at the output. The followers now sit in isolated
p-wells with their bodies on their sources, which lifts the common mode by
about 40 mV (0.34 to 0.56 V). A native follower lifted it to 1.0 to 1.15 V,
which starves the integrator's tail at ss -40 C, so it was not kept. The wake
offset at ff 85 C is 5.1 mV over five seeds at commit e75d02b.

Supply tracks shorted between stages in the layout
--------------------------------------------------

The first extraction of all four stages joined vdd and vss. The supply tracks
of the loop-amplifier row were placed by net name alone, so they ran on into
the next stage, where the sink gate contact sits at a height that changes with
k. Each stage now keeps its own supply tracks, which reach the rails through
their own drops.

Tail gate contact on the input line
-----------------------------------

For k below 1 the tail's gate contact landed on the input line that crossed
over the tail, which joined vbn_gm to every stage output in the extraction.
The input lines now run above the bias line, and the pair sits ahead of the
tail.

Layout rules met at single-finger devices and the capacitor
-----------------------------------------------------------

Single-finger devices have a 0.44 um column pitch, which can't take vias on
both columns at one height, so their dummies are strapped on metal 1 with one
via. The MIM capacitor needs 1.34 um to any unrelated metal 3, so the sink line
sits 13.4 um from the capacitor centre and the loop-amplifier row was raised.
PMOS rings placed 0.7 um apart in one well left a 0.17 um n-well notch, which
is now filled.

Bandwidth lost to the layout
----------------------------

The first extracted chain gave 180.6 MHz at tt against 318.6 MHz on the
schematic without wire estimates (chain_ac, tt_027C_1v80). Removing the
extracted capacitance of the fold nodes alone gave 227 MHz, and of the
stage-to-stage nets 235 MHz. The fold line now drops straight from between fold
source and cascode to the pair, the input line no longer crosses the tail,
and the PMOS track pitch went from 0.52 to 0.70 um, which gave 194.7 MHz. Most
of what remains is source and drain metal and the wells of the cascodes and
followers.

Idle copies shorted the two-stage integrator
--------------------------------------------

With only their tails or gates switched off, the copy pairs of the fast groups
left a subthreshold path between the two first-stage drains through their
floating sources, and the normal-mode integrator gain fell to 8 V/V. Series
NMOS drain switches, with gate pull-ups to vdd, isolate the groups that are
off.

Integrator first stage starved at ff 85 C
-----------------------------------------

The outputs sit at 0.34 V at ff 85 C and the lvt pair needs only 0.3 V, so a
single-stage integrator left its drains under 0.1 V of room. With cascoded
loads it could not reach the output range, and without them its gain stayed
near 40 dB. A Miller second stage with a low-Vgs lvt device now holds the
first-stage drains near 0.35 V.

Narrow group resistors spoiled the mode step
--------------------------------------------

Degeneration resistors of the copy groups drawn at W = 0.35 um as R0/n had
only a few um2 of area. Their 0.65% mismatch times 0.23 V gave a fast-mode
sigma of 2.3 mV and a mode-step sigma of 2.1 mV. Drawn at 0.7 to 1.4 um wide,
the mode-step sigma fell to about 1.2 mV.

Miller zero flattened the fast loop gain
----------------------------------------

In fast mode the loop gain stayed at 1 to 2 from 4 to 150 MHz, so the loop had
no clean crossing. A nulling resistor of about 1.5/gm2, with twice the
second-stage current, brought that shelf below 0.45 and the fast-mode margin
to 84 degrees.

Integrator common mode sensed in the wrong place
------------------------------------------------

A weak-inversion common-mode sense of the integrator outputs was nonlinear
for their +-0.2 V differential swing. The second stage's common mode is now
sensed at the midpoint of the transconductor's degeneration resistor, and the
first stage's at its own drains, which swing a few mV only. A common-mode
amplifier with regular-Vt PMOS diode loads latched at ss -40 C while the
transconductor was off; lvt diode loads fixed it. Fixed fractions of vdd, or
drops from the constant-gm current, could not centre the integrator outputs
at both ss 85 C and ff -40 C, so the reference is a resistor divider of about
0.42 above a diode.

Crossed-corner high-pass too high
---------------------------------

The loop corner reached 90 kHz at ss 85 C 1.6 V with low resistors and
capacitors. Raising the pair degeneration from 2.0 to 2.2 Mohm brought it to
84 kHz there and to 47 kHz at tt (ac_gain on the schematic chain).

Replica ran denser than the stage
---------------------------------

The first replica in vga_ctrl used 4 um current-source fingers against the
stage's 10 um ones, so it ran about 11% denser, and the stages settled at a
gmL (R || Rtri) of 1.24 to 1.43 instead of 1.6. The replica sources and loads
are now fingers of the stage's own devices. A second-stage amplifier in strong
inversion ran out of headroom at ss -40 C and left the stages at 2.14, so it
runs in weak inversion (64/2).

Smaller stages did not track the replica
----------------------------------------

Stages 3 and 4 read 16% above stage 1, and the gap moved with process, because
their narrower fold and load fingers run denser. Longer and wider triodes in
the smaller stages (L = 0.55 um in stage 2, 0.6 um in stages 3 and 4) keep
every stage within about 2% of stage 1 (3% at ff 85 C).

Control buffer stability and reach
----------------------------------

A clamp that balanced a current ratio left vtri 37 mV under vlim at ss -40 C,
because the NMOS buffer pair went into triode with vctrl at vdd. The output
device now sources from the vlim net and the input stage is folded. The first
buffer had about 0 degrees of margin (0.8 pF Miller, 2.5 uA output); a 10 uA
output, an 80/0.35 output device and 2 pF with about 28 kohm give 94 degrees
or more. Doubling the buffer tail to 5 uA later cut it to 29.8 degrees at
ff -40 C with high resistors, so the tail stayed at 2.5 uA. With a starved
input pair, fold mismatch held vtri near 0.55 V at vctrl = 0; larger fold
devices fixed it.

Triode deep n-well against the pmos wells
-----------------------------------------

With the wider triodes drawn in two fingers of up to 8 um, the deep n-well of
the triode pocket came within 4.5 um of the pmos wells above it (nwell.7, eight
errors in Magic's rules). Four fingers of up to 4 um keep the pocket low
enough.

Offset loop drifts after the gears drop
---------------------------------------

With mismatch the wake deck read the output more than 10 mV away from its
settled offset at 2 us in 15 of 25 runs over the five locked corners, at most
33.1 mV (signoff run at commit f5b3bbd). At tt the fast loop has
nulled the offset about 0.8 us after enable, and the output then drifts while
the groups drop out and is still moving 2.5 us after enable. The integrator's
differential output moves by a few mV only. The first-stage loads of the
integrator share one gate net (cmfb), 10 to 23 pF of gate by an estimate from the device areas, on a diode that
carries only the normal-mode current once the copies are off, so their common
mode takes microseconds to settle. Until it has, the loads sink more than the
remaining pair delivers, and the mismatch share of that excess, over the small
gm of the degenerated normal pair, integrates into the output. At ss -40 C the
fast loop has also not finished when the first group drops (20 to 105 mV at
1 us after enable).

The changes below were tried in scratch runs of the wake deck, on the
schematic offset loop and the drawn chain, with the worst error against the
settled offset 2 us after enable. Seeds are ngspice seeds of the scratch
decks, and gear times were forced where the sequencer was not yet changed.

.. list-table::
   :header-rows: 1

   * - Change
     - Seeds and worst error
   * - none
     - tt seeds 1 to 5: 22.4 mV; 33.1 mV at ss 85 C over the five locked
       corners (signoff run at commit f5b3bbd)
   * - mute without the diode connection of the first-stage drains
     - tt seeds 1, 3, 4, 5: 78.1 mV
   * - first-stage loads and diode a quarter as wide
     - tt seeds 1, 3, 4, 5: 17.6 mV; ss -40 C seeds 1, 3, 4: 25.1 mV
   * - as above, smallest group one unit instead of three
     - tt seeds 3, 4: 17.9 mV; ss -40 C seed 3: 30.2 mV
   * - the first cut's single-stage loop with its own wake table (fast to
       cycle 22, mute to cycle 23)
     - tt seeds 1, 3, 4, 5: 2.5 mV; ss -40 C: 72.0 mV
   * - 20 kohm from the load gates to vss and a 49 uA common-mode amplifier
     - tt seeds 3, 4: 23.6 mV; ss -40 C seeds 3, 4: 30.0 mV
   * - kick capacitors from each gear net to the load gates
     - tt seeds 3, 4: 13.8 mV; ss -40 C seeds 3, 4: 11.8 mV
   * - kick capacitors, gears dropped at 1.4 to 1.8 us
     - tt seeds 3, 4: 10.5 mV; ss 85 C seed 4: 15.1 mV
   * - as above, second-stage common-mode tail three times wider
     - tt seed 4: 5.2 mV; ss 85 C seed 4: 8.1 mV

The second cause was the integrator's own common mode. Its outputs start
from 0 V at every wake, and the second stage's common-mode amplifier ran out
of tail current, so they were still 0.2 V short of their settled level when
the groups dropped. The Miller capacitors then make that common mode slow,
and mismatch turns its motion into a differential error. The output moves by
about 8 mV per mV of integrator differential output, so a few fC are enough.

Fix: four MIM capacitors of 0.2 to 0.32 pF from the gear nets to the load
gates take the gates down by about each gear's step when the gear falls,
which the diode alone would take microseconds to do. The second-stage
common-mode tail is three times wider, so the integrator common mode settles
during the fast window, and the groups drop later (cycles 21, 24, 26 and 28,
ready at 30) so the slow corners finish acquiring first. The wake offset is
then 8.63 mV at worst, at ss 85 C (signoff run at commit 3ee87c3) against 10 mV. The error with 2 mV at the source is not
closed at the slow corners (14.97 mV at ss -40 C and 11.1 mV at ss 85 C), and
its cause there has not been traced yet. Before the fix it was 21.2 mV at tt,
and with the groups dropped at cycles 21, 24, 27 and 29 it was 12.5 mV at
ss -40 C, a timing that was not kept because ready then came one cycle after
the last drop.

The kick does not hold at ss 85 C 1.6 V with low resistors and capacitors.
A scratch run of the wake deck there, made in the review of the wake fix,
read 7.3, 14.0, 8.0, 21.1 and 17.0 mV over samples 1 to 5 against 10 mV.
The step each gear asks of the load gates is a subthreshold step, n Vt times
the log of the current ratio, so it follows absolute temperature and nothing
else. The operating points of the stb deck with the gears set one by one give
the same steps at every process, supply and passive corner: 28.6 to 28.8 mV
for gear 1 at -40 C, 36.0 mV at 27 C and 42.6 to 42.8 mV at 85 C, and 122 to
187 mV for all four gears together. The kick follows vdd and the MIM corner
instead. In a 10 ns transient of the same deck after each gear falls, the
load gates moved by 0.86 to 2.13 times the sum of the four steps over eight
corners. The kick was shortest at ss 85 C and ff 85 C at 1.6 V with low
capacitors and longest at ff -40 C 1.98 V with high ones.

Three changes were tried, each on the candidate integrator with its pair
well on the tail and its triode nulling devices (the entries on the
integrator gain and on the nulling zero), which is not landed. The kick ratio is that of the transient above, taken
10 ns after each drop and, for the second change, also 90 ns after. The
wake figures are at ss_085C_1v60_rclow with the chain extracted. A seed draws
a different mismatch once devices are added to the netlist, so samples
compare only within one change.

.. list-table::
   :header-rows: 1

   * - Change
     - Figures
   * - Kick level taken from the core current. A pfet_01v8 on vbp_gm (about
       20 uA) feeds a 26 kohm res_high_po, so vkick is 4.3 times the core's
       I*R (0.37 V at -40 C, 0.51 V at tt, 0.65 to 0.67 V at 85 C) and does
       not follow vdd. An nfet passes vkick to each kick capacitor while its
       gear is on and another pulls it to vss when the gear falls. The
       capacitors are 0.8 to 1.5 pF.
     - Kick 1.24 to 1.37 times the steps at the same eight corners. Wake
       offset 0.13, 19.8, 4.5, 28.9 and 26.3 mV over samples 1 to 5
       (signoff sim of a scratch configuration with the five seeds of the
       locked wake rows).
   * - The same level hung from vdd. An nfet on vbn_gm (about 40 uA) pulls
       vdd - I*R from a 13 kohm res_high_po, decoupled to vdd by 4 pF of
       MIM. A pfet
       holds each kick capacitor at vdd until its gear falls and another
       then connects it to that level, so nothing moves the load gates before
       the drop.
     - Kick 1.04 to 1.10 times the steps 90 ns after each drop, against
       1.06 to 1.11 for the first change. Wake offset 18.4 mV in sample 4
       (scratch run of the wake deck).
   * - As above, with the mute held to cycle 10 instead of 6 (MUTE_END = 10,
       emulated in the scratch deck), so that the bias has settled when the
       integrator is released.
     - Wake offset 19.2 mV in sample 4 (scratch run of the wake deck).

The nodes saved in the scratch runs of sample 4 show why none closed the
case. With the first change the load gates were within 4 mV of their settled
level 2 us after enable, but vkick follows the bias and was still rising
0.7 us after the mute opened, so the kick capacitors pushed the load gates up
during the fast window. The first-stage drains sat 38 mV low and the
integrator's common mode 87 mV high at 2 us. Hung from vdd, the kick leaves
the load gates 11 mV under their settled level and the drains within 8 mV,
but the output still moves by about 15 mV while the gears drop, with the
integrator's differential output constant within 1 mV. Over the drops the
integrator's common mode rises by 45 mV and is still 21 mV high at 2 us. In
this sample the integrator holds 88 mV of differential output, and the
feedback transconductor turns the common-mode motion into correction (entry
"Whole correction range too slow to acquire"). The later mute changed
neither figure, because the integrator's common mode is still moving at the
end of the fast window however late the mute opens. None of the three was
kept, and the case stands open in ``signoff/pending``. A kick that tracks
temperature is needed but is not enough at this corner. The integrator's
common mode must also settle within the fast window, or the transconductor's
tails must be made insensitive to it.

Gain control too slow to wake
-----------------------------

At vctrl = vdd the wake deck on nominal devices read a gain 56.9 dB away from
its settled value 2 us after enable at ss -40 C (make wake-min at commit
62df831). A scratch run
with vlim and vtri saved showed why. The replica amplifier's output is held at
vdd in power-down, and it slewed onto its 2 pF Miller capacitor with the small
first-stage current, so vlim stayed near 0 V until about 1 us after enable
and reached its limit only at 1.8 us. The vtri buffer, with another 2 pF, then
rose at about 0.5 V/us and was still 0.23 V short at 2 us. The replica's
capacitor is now 0.5 pF and the buffer's 1.15 pF with a 50 kohm nulling
resistor, so vlim settles about 0.9 us after enable and vtri about 1.7 us
after enable, and make wake-min (commit 1c2b531) reads a gain within 0.57 dB
of its settled value at every corner on nominal devices. A buffer capacitor of 0.5 pF was faster still but
left 31 degrees of margin at ff -40 C 1.98 V with high resistors, and 0.8 pF
left 54 degrees there. With 1.15 pF the control loops keep 58 degrees or
more at the locked and crossed corners (stb).

Whole correction range too slow to acquire
------------------------------------------

With the whole correction range at the source (28 mV, either sign) on nominal
devices, the wake deck read 168 to 304 mV away from the settled offset 2 us
after enable at every locked corner (signoff run at commit 3ee87c3). The
operating point holds that range with the integrator's differential output at
about 0.52 V, but the chain clips at about 0.25 V differential long before the
loop has nulled 2.8 V of output error. The integrator therefore sees at most
0.25 V, and its fast-mode slope gm_i times that over the Miller capacitor is
about 0.4 V/us at tt, so it needs about 1.3 us where the fast window after
the mute lasts 0.75 us. Once the first group drops, the normal loop takes
microseconds more.

Tried, and not kept, was a slew booster in the integrator, on only while
gear 1 is on and the mute is open. An undegenerated PMOS pair on the
integrator inputs feeds two sinks that take most of its tail, so a side
passes current only when the output error exceeds about 90 mV. That excess is
mirrored as a sink on one first-stage drain and, through a PMOS mirror, as a
source on the other, so the load common mode is left alone. Inside the dead
zone the booster is off, and the operating points and stb margins did not
move. It brought the error with the whole range down to 17 to 33 mV, but
near the null it kept the fast loop in a limit cycle between its two
thresholds for the rest of gear 1 (about
0.5 V peak to peak at the output, 16 to 25 MHz, at tt, ff -40 C and ff 85 C),
so the error at 2 us depended on where gear 1 caught the cycle: 7.6 mV or
23.0 mV at tt for a tone phase of 0 or 90 deg (review finding B1). With
20 um nulling resistors the loop rang in large signal even without the
booster (review finding B2, and the entry on the nulling zero below). A
soft-knee version (degenerated pair, about 23 uS beyond the knee, 1:1 lvt
mirrors) with the 12 um resistors still rang
for 0.4 us after the mute opened at tt with 2 mV at the source. With 11.3 dB
of gain margin at tt the fast loop leaves little room for the booster's extra
gain, so a booster would need its own roll-off below the fast-loop crossover,
which was not tried.

The variants were tried in scratch runs of the wake deck with 28 mV of
either sign at the source, on the netlists of the signoff run at commit
3ee87c3 (chain extracted) with the 12 um nulling resistors unless stated, and the table gives
the error 2 us after enable. The sink-and-source booster is commit 8969e69,
and its signoff sim runs at ss 85 C (before the resistors were lengthened)
and ss -40 C (after) are quoted.

.. list-table::
   :header-rows: 1

   * - Change
     - Error
   * - none
     - 239.5 mV at tt, 303.9 mV at ff 85 C (signoff run at commit 3ee87c3)
   * - booster sinking current from one drain only, mirrors of 1:4 to 1:8
       and two pair sizes
     - 75 to 241 mV at tt; with the smaller mirrors little current flowed,
       and with 1:8 the sink drove the drain far below its operating point,
       the second stage slewed past the null and the loop rang between the
       two thresholds
   * - booster sinking on one drain and sourcing on the other, 1:2
     - 3.6 and 10.6 mV at tt for +28 and -28 mV, 12.2 mV at ss -40 C,
       32.0 mV at ss 85 C, 12.3 mV at ff 85 C; in signoff sim 32.8 mV at
       ss 85 C, and 23.8 mV at ss -40 C with the 20 um resistors; the
       figures depend on the tone phase through the limit cycle above
   * - booster, the mute tying the drains to aref instead of the load gates
     - 22.4 mV at tt, 31.9 mV at ss 85 C, 5.7 mV at ff 85 C (-28 mV)
   * - booster, the mute tying the drains to aref and opening at cycle 9
       instead of 6, so that the bias has settled (20 um nulling resistors)
     - 20.6 mV at tt, 29.0 mV at ss 85 C, 44.3 mV at ss -40 C; the drains
       still sat 30 mV above aref while muted, and the shorter window left
       the booster unfinished
   * - booster, and a tail under the second stage with aref raised by a
       60 um res_high_po
     - 0.17 mV at ss 85 C and 4.1 mV at tt, but 166 mV at ss -40 C, and at
       ff 85 C 1.98 V the operating point no longer holds the range (93 mV)
   * - booster, and the feedback transconductor's tails at L = 4 um,
       W = 116 um
     - 18.6 mV at ss -40 C and 18.4 mV at ss 85 C (-28 mV), 6.7 mV at worst
       elsewhere; not kept, because it hangs about 7 pF of gate on vbp_gm
   * - soft-knee booster as above, 12 um nulling resistors
     - 11.0 and 0.9 mV at tt for tone phases 0 and 90 deg, 13.9 mV at
       ff 85 C (-28 mV); rang for 0.4 us at tt with 2 mV at the source

Even where the booster had brought the range in, the integrator's output
common mode left an error. When the mute opens, the Miller capacitors hold
about 0.04 V in common mode from the integrator outputs to the first-stage
drains, against 0.33 V when settled (tt), so they must take some 6 pC of
common-mode charge, which only the first-stage CMFB can deliver, at most one
pair-side current. The common mode therefore climbs for about 1 us. The
feedback transconductor turns common mode into correction, because its two
tails sit at different drain voltages when it is steered (the settled
correction moves by 0.037 V of integrator output per volt of common mode at
the whole range), and the normal loop needs microseconds to remove what the
climb leaves after the groups drop. A second-stage tail would decouple the
common mode, but at ff 85 C the window for the first-stage drains is empty:
the pair's Vsg is only 0.14 V there. The circuit is left as it was, and the
row stands open in ``signoff/pending``. The next candidates are a booster
with its own roll-off, a first-stage CMFB much stronger while gear 1 is on,
and a feedback transconductor that needs less integrator swing for the range.

Nulling zero in the right half-plane at sf -40 C
------------------------------------------------

At sf -40 C 1.6 V the fast offset loop at maximum gain keeps only 31.7 deg of
margin and the integrator's common-mode loop 44.0 deg (make crossed at commit
1c2b531). In fast mode there the second stage runs at 3.4 uA in weak
inversion, so 1/gm of M2P is 9.3 kohm against a 4.3 kohm nulling resistor,
and the zero sits in the right half-plane near 3 MHz, just above the 2.2 MHz
crossover. The integrator alone loses 145 deg at 2 MHz.

Nulling resistors 20 um long (about 6.9 kohm) moved the zero to about 6.5 MHz
and gave 51.1 and 51.2 deg at sf -40 C, and at least 51.1 and 50.4 deg at the
five locked and eight crossed corners (stb in scratch copies of the run
folders). A longer resistor helped the fast loop further but took margin from
the common-mode loop (44.2 deg at 28 um). The change was not kept. At tt the
phase margin rose but the gain margin fell from 11.3 to 9.1 dB, the loop gain
stayed within 8 to 10 dB of one from 10 to 20 MHz, and in the wake deck the
fast loop rang in large signal through most of gear 1 with 2 mV at the source
(review finding B2). A nulling resistor that tracks 1/gm of the second
stage, or more second-stage current in fast mode, would move the zero
without that cost.

A sweep of fixed resistors in scratch copies of the stb run folders showed
what the loop wants. At sf -40 C the fast-mode 1/gm2 is 9.3 kohm, because the
first-stage common-mode loop holds ap 51 mV under aref there, against
4.6 kohm at tt. Resistors 16, 20 and 24 um long (about 5.7, 6.9 and
8.3 kohm) gave 41.9, 51.1 and 59.4 deg
at sf -40 C, while at tt the gain margin of the fast loop went from 12.8 to
9.4 and 6.2 dB (read at the first -180 deg crossing, 12.0 dB with the 12 um
resistors). A resistor between about 0.9 and 1.25 times 1/gm2 suits every
corner, and a fixed one spans 0.46 to 1.28 times in fast mode.

In a candidate circuit the nulling resistors are replaced by nfet_01v8_lvt devices in
triode (MZP and MZN, W = 60 um, L = 0.5 um) whose gate is set by a replica.
A pfet on the gate of MQP carries about an eighth of the second-stage current
through a diode-connected copy of MZP (MZ2) stacked on a copy of M2P at its
own current density (MZ3). The source of MZ2 then sits at the level of ap,
MZP sees the gate voltage of MZ2, and with both in weak inversion its
conductance follows the second-stage current as gm2 does. In the operating
points of the thirteen corners, Rz times gm2 is 0.72 to 1.26 in fast mode and
0.73 to 1.46 in normal mode. The first version failed the wake. Sample 2 at
ss_m40C_1v60 read 20.3 mV (signoff sim of a scratch configuration with the
five seeds of the locked wake rows, 5.1 to 20.3 mV). In a scratch rerun with
the nodes saved, MZP was still off while muted, because its gate comes from
the second-stage common-mode bias. The Miller capacitors were cut from ap, the
integrator outputs went to vdd and the load gates sat 0.22 V under their
level when the mute opened. The kicks then took the load gates 0.12 V under
their settled level. Two nfet switches (MM5 and MM6) then tied the Miller
capacitors to ap while muted, and the same seed read 4.7 mV.

.. list-table::
   :header-rows: 1

   * - Run
     - 12 um resistors (the landed circuit)
     - Triode nulling devices with the mute switches (candidate)
   * - stb sf_m40C_1v60, dcoc_pm_deg and cmfb_pm_deg
     - 31.72 and 43.99 deg
     - 67.98 and 49.59 deg
   * - stb at the eight crossed corners
     - 31.72 to 77.54 and 43.99 to 64.67 deg
     - 67.0 to 76.57 and 49.59 to 66.61 deg
   * - stb at the five locked corners
     - 52.7 to 72.43 and 46.95 to 61.18 deg
     - 69.21 to 73.65 and 48.14 to 59.29 deg
   * - fast-loop gain margin, stb at tt and worst of the thirteen corners
     - 12.0 dB at tt, 3.0 dB at sf_m40C_1v60
     - 13.2 dB at tt, 9.0 dB at ss_085C_1v60_rclow
   * - wake ss_m40C_1v60, offset_err_mv and gain_err_db, samples 1 to 5
     - met, 3.35 mV and 0.36 dB at worst with the tone delayed by a quarter
       period (make wake-checks at commit 0d199fc)
     - 1.34 to 4.96 mV and 0.06 to 0.28 dB
   * - ac_gain tt and ss_m40C_1v60, gain_max_db, bw_mhz and hp_khz
     - 43.04 dB, 183.1 MHz, 44.4 kHz at tt
     - 43.01 and 41.19 dB, 174.4 and 171.4 MHz, 39.6 and 26.6 kHz

All runs are signoff sim with the chain extracted and the other blocks from
their schematics, on nominal devices except the wake. The crossed figures of
the second column are those of ``make crossed`` run on the candidate. They
include the pair well on the tail, which costs the bandwidth (entry
"Integrator gain short at ff 85 C 1.6 V"). The fast loop's ringing in the
wake with 2 mV at the source (review finding B2) was not rerun. The candidate
closes the case in these runs but is not in the landed circuit yet. It adds
devices to the integrator, so it needs a review of its own and the runs that
were not made (op_offset with mismatch, noise, power, compression, the model
bench, the wake at the other corners and with a source offset, and the long
records), and the case stands open in ``signoff/pending`` until then.

Integrator gain short at ff 85 C 1.6 V
--------------------------------------

At ff 85 C 1.6 V the integrator's DC gain was 55.0 dB, and 54.7 dB with high
passives, against its 60 dB budget (make crossed at commit 1c2b531). The
chain output, which is the gate of pair 0, sits at 0.30 V there, and the lvt
pair needs only 0.14 V from gate to source, so its sources sat at 0.45 V
while the second stage holds its drains at 0.35 V. With 0.095 V across it the
pair ran at the edge of triode (gm/gds of 10 against 140 at tt), and the
normal-mode first stage gave about 20 dB. The copy groups of fast mode were
not short of room, and fast mode held 62.9 dB there.

In the candidate, the n-well of pair 0 sits on the shared tail node (s0)
instead of on each source. The well is then about I*R, 0.3 V, above the sources, which raises
the pair's threshold by body effect and lifts its sources by 77 mV at
ff 85 C 1.6 V. The pair keeps 0.17 V and gm/gds of 52 there. The tail keeps
0.16 V of drain room at sf -40 C 1.6 V, where the chain output sits highest
(0.64 V).

.. list-table::
   :header-rows: 1

   * - Run
     - Well on each source (the landed circuit)
     - Well on the tail (candidate)
   * - stb ff_085C_1v60 and ff_085C_1v60_rchigh, dcoc_dc_gain_db
     - 54.99 and 54.68 dB
     - 63.23 and 62.73 dB, set by fast mode (normal mode 67.5 dB)
   * - stb ff_085C_1v98, dcoc_dc_gain_db
     - 64.12 dB
     - 67.27 dB
   * - stb at the five locked corners, dcoc_pm_deg and cmfb_pm_deg
     - 52.7 to 72.43 and 46.95 to 61.18 deg
     - 54.25 to 74.5 and 46.94 to 60.89 deg
   * - ac_gain tt, gain_max_db, bw_mhz and hp_khz
     - 43.04 dB, 183.1 MHz, 44.4 kHz
     - 43.00 dB, 176.0 MHz, 39.6 kHz
   * - ac_gain ss_m40C_1v60, gain_max_db, bw_mhz and hp_khz
     - not run
     - 41.23 dB, 170.9 MHz, 26.8 kHz
   * - ac_gain ff_085C_1v60 and ss_085C_1v60_rclow, bw_mhz
     - 175.1 and 172.6 MHz
     - 165.3 and 163.8 MHz
   * - wake ff_085C_1v98, offset_err_mv and gain_err_db, samples 1 to 5
     - met (5.28 mV at worst with the tone delayed, make wake-checks at
       commit 0d199fc)
     - 1.03 to 4.55 mV and 0.024 to 0.053 dB

All runs are signoff sim with the chain extracted and the other blocks from
their schematics, on nominal devices except the wake. With the triode
nulling devices added as well, ``make crossed`` on the candidate reads the
same DC gains. The well on the tail costs bandwidth. The well on the tail
is a common node that does not move with the differential signal, so the
pair's gate-to-well capacitance loads the chain outputs. Bandwidth falls by
4 to 6% at every corner, and ac_gain at ss_085C_1v60, the corner of the
bandwidth row, reads 150.9 MHz on the candidate against 159.8 MHz before
(limit 120 MHz). A well on the midpoint of each side's degeneration resistor
(two 1100 um halves) keeps that node moving with the signal. In scratch runs
it gave 62.98 and 62.67 dB at the two ff 85 C 1.6 V corners and 172.2 and
157.1 MHz in ac_gain at ff_085C_1v60 and ss_085C_1v60. It was not adopted,
because its wake runs were not made.

The well on the tail was later landed for the wake (entry "Pair 0 returned
the fast loop's approach after the gears dropped"), with 1.8 Mohm of
degeneration and a switch to group 1's tail, but without the triode
nulling devices. A scratch stb run of the crossed corners on that circuit
(commit 1cff48f) reads the DC gain at 63.2 dB at ff_085C_1v60 and 62.73 dB
with high passives, so the case is closed.

Sequencer flops lost their state at ff 85 C
-------------------------------------------

With the synthesised sequencer in kit cells, the power bench at ff 85 C
1.98 V never saw ready rise, and the same deck with more nodes saved read
ready 0.48 us after en instead of 1.63 us. Between clock edges, sync[1] fell
while its D input stayed high. The sequencer alone at that corner woke
correctly with steps capped at 0.1 or 0.25 ns, stayed asleep at the deck's
0.5 ns, and with gear integration raised ready one cycle early. The cause is
taken to be numerical: the kit's cell netlists carry no junction
capacitance, and the trapezoidal steps ring on their small latch nodes.

Fix: the power deck sets trtol=1. Ready then rises 1.63 us after en at tt and
at ff 85 C, and each run takes about 8 minutes, against 7.5 minutes before
and 12.5 minutes with steps capped at 0.25 ns.

Integrator wound up at minimum gain
-----------------------------------

With mismatch, the gain at vctrl = vdd read 17 to 25 dB away from the settled
gain of the same instance 2 us after en, and the settled gain itself spread
from -15.4 to -51.3 dB over five seeds (make wake-min at commit 1c2b531). At
vctrl = vdd the chain moves the output by under 2 mV over the loop's whole
correction range of 97 uA either way, so the loop cannot null the offset of
the integrator and of the output stage. The integrator runs to its rail
within about 1 us, and the whole correction current unbalances the stage 1
loads. In a closed-loop sweep at tt with an offset forced at the
integrator's inputs, the minimum gain fell by 1 dB at 20 uA of correction
and by 18.7 dB at the full range.

The first fix moved the transconductor's tails from vbp_gm onto a diode
whose current a pair steered between vlim and vctrl. It removed the
wind-up, but the review of that change found the maximum-gain wake offset at
ss 85 C 1.6 V at 10.29 to 11.55 mV in three of five seeds, where the same
seeds read 6.93 to 8.66 mV before. While vlim was still low at the mute
release, the pair ran from a gate at vbn_gm that left its tail in triode,
and the mirrored range was 12 % short. A second try kept the tails on
vbp_gm and put nfet dumps on the transconductor's tail nodes. At vctrl = vdd
the dumps pulled those nodes to vss and the transconductor conducted
backwards, 74 to 179 uA out of the stage 1 load gates (closed-loop sweep
with 0.3 V forced at the integrator's inputs, three corners).

The next version kept the tails on vbp_gm and let them reach the
transconductor through lvt series switches, 20 um wide, between the tails'
drains and the transconductor's tail nodes, with nfet dumps to take the tail
current while the switches were off. Their drain capacitance at those nodes
cost the integrator's second-stage common-mode loop margin: 45.5 deg at
ss -40 C 1.6 V against 46.95 deg before (44.7 deg with 40 um switches, under
the 45 deg of cmfb_stability), and 42.9 deg at sf -40 C 1.6 V, worse than the
44.0 deg recorded for that crossed case. There the stb post also stopped on
the normal-mode run at minimum gain, whose loop gain was numerical noise.

Fix: the tails stay on vbp_gm, and standard-Vt switches between vdd and the
tails' sources cut the tail current. A pair steered by vctrl against vlim
turns the switches off once vctrl passes vlim. The pair acts only after
gear 1 has dropped, so the fast loop has its whole range at every control
while it acquires. Nothing is added at the transconductor's tail nodes, and
no dump is needed, because a tail with no source current carries none. With
60 um switches, stb reads the common-mode loop at 46.93 deg at
ss -40 C 1.6 V, and at sf -40 C 1.6 V 43.98 deg with the offset loop at
32.15 deg, where the circuit before the cut reads 43.99 and 31.72 deg on the
same bench (scratch stb runs at both commits); the post then reads the
normal-mode run at minimum gain as a loop gain below one at every
frequency. With 120 um switches the same corner read 43.98 and 31.94 deg.
The switches drop the tail current by about half a percent (the fast loop's
gain at 100 kHz, 16.99 against 17.08). The range figures of the version
before (141.9, 96.8 and 63.0 uA at vctrl = 0 at ff 85 C, tt and ss -40 C,
a few pA at vctrl = vdd, closed-loop sweeps with 40 um drain-side switches)
were not rerun with the source switches. With the correction cut, the
integrator's common-mode sense at the transconductor's midpoint carries no
current, and at ff 85 C 1.6 V the integrator's DC gain in the normal-mode
run at vctrl = vdd reads 51.81 dB against 54.99 dB with the loop acting
(20.43 dB with the drain-side switches and dumps), which lowers the figure
of the crossed case crossed_dcoc_gain from 55.0 dB (scratch stb runs at that
corner on each circuit).

The gain was then still moving at 2 us in seeds with a large uncorrected
offset. The vtri buffer's output gate started near vdd and slewed about
1.7 V at about 1.1 V/us when vctrl = vdd, which ended near 1.8 us after en.
Its gate capacitance drew current from vlim while it moved, so vlim rose by
2 to 3 mV when it stopped, and the gain and the large offset moved with it
inside the tone window. A buffer tail three times larger ended the slew in
time (at most 0.011 dB over three seeds at tt), but ctrl_stability fell to
25.4 deg at ss -40 C 1.6 V. The same tail with a compensation capacitor 1.7
times larger and a nulling resistor 1.7 times shorter left 15.0 deg at
ff -40 C 1.98 V. Holding the gate at vss in power-down while vctrl is high
was not enough: in the signoff run at commit 0a9db2b the row still read
1.354 dB at ss -40 C 1.6 V and 1.137 dB at ss 85 C 1.6 V, and with the
source switches 1.010 dB at ss -40 C (scratch runs, samples 1 to 3).

A hold on the gate that let go once the buffer's fold mirror ran (a copy
of the mirror's diode, 8 um, against a pull-up from vbp_gm at half the fold
source) let go too early. vlim rises 0.1 to 0.2 us later, and the gate
follows it almost one for one through the output device and the
compensation capacitor, up to 0.83 V at ss -40 C 1.6 V, and then slews down
at about 0.9 V/us until after 2 us. The row read 0.38 and 0.53 dB there over
samples 1 and 2. Worse, at ss -40 C 1.6 V the fold source runs in triode and
the mirror carries 2.4 uA instead of 10 uA, no more than the pull-up, so an
operating point with the hold on also exists: at vctrl = 0.6 vdd the wake
deck's settled gain came out at -16.3 dB, with vtri at vlim, where the wake
itself reached 39.3 dB. With a copy narrower than the diode (1.5 um) the hold
did not let go even in the wake.

A pair comparing vctrl with vlim, with its vlim-side drain on the hold
node against a pull-up, held the gate at vss at vctrl = vdd as intended
(0.0061 and 0.0149 dB over samples 1 and 2 at ss -40 C 1.6 V), but below
vlim it pulled the hold node only down to the pair's tail, 0.5 to 0.7 V,
so the hold device stayed partly on while the buffer was regulating. Just
below vlim the control loops then oscillated at 4.7 to 6.5 MHz: at
ff 85 C 1.98 V and vlim - 55 mV a 40 fC kick into vlim left a steady
265 mV swing, at tt and vlim + 5 mV a 50 mV swing, and the wake at
vctrl = 0.624 vdd at ff 85 C read 32 to 50 dB of gain error. The stability
row did not show it, because none of its control points fall in that band.

A comparator whose vctrl side was mirrored onto the hold node, with a
2 um by 1 um pair and a standard-Vt mirror, switched sharply at ff 85 C but
never at tt or the slow corners, even with vctrl at vdd: there the pair's
common source sat above the drain that the mirror diode left it.

Kept: a comparator with a long pair (1 um by 4 um) and a wide lvt mirror
whose vctrl side is mirrored onto the hold node at 4/3 against a sink equal
to its tail, so the node rises only once the vctrl side carries three
quarters of the tail. Over the five corners the node stays below 0.2 V up
to 25 mV above vlim and reaches 1.24 to 1.82 V at vctrl = vdd (scratch DC
sweeps). The hold device stays in series with a device gated by vctrl, so
at vctrl = 0 nothing is preset, because there a preset let vtri follow vlim
up to 0.39 V at ss -40 C during the wake. On the same scratch decks as the
failing version, the kicked ringing at ff 85 C and vlim - 55 or - 45 mV and
at tt and vlim + 5 mV decays to under 4 uV by 2.6 us, as without the hold;
the gain on a 5 mV grid from vlim - 99 to vlim + 31 mV at ff 85 C stays
within 0.01 dB of the circuit without the hold; and the wake at
vctrl = 0.624 vdd at ff 85 C reads 0.056 and 0.089 dB (samples 1 and 2). At
vctrl = vdd samples 1 and 2 at ss -40 C read 0.0062 and 0.0146 dB.

Near vlim the wake missed on the circuit with the source switches and only
the power-down preset: at vctrl = 0.85 vdd, 1.36 V at ss -40 C 1.6 V and a
few millivolts above vlim, samples 1 and 2 read 0.80 and 2.04 dB of gain
error at 2 us (scratch runs). There the output device has a few tens of
millivolts across it, the buffer's loop gain is low, and vtri still fell by
2.6 mV between 2.0 and 2.6 us, where the gain moves by about 0.6 dB per
millivolt. On the kept circuit the same control reads 0.14 and 0.17 dB, and
vctrl = 0.8471 vdd reads 0.021 and 0.059 dB. The comparator does not act at
that control, and the added devices change the mismatch draw, so these runs
do not show that the case is mended. No row runs intermediate controls.

The row that holds this case runs a 5 mV tone. With the 0.25 mV tone of the
maximum-gain rows the output tone at minimum gain is about 10 uV, and a
drift of 30 uV in the output offset within the 100 ns window moves the
one-bin reading by several dB.

Control-loop margins read high
------------------------------

The stability bench broke the replica loop of the gain control between vlim
and vlim_sense and read its margin from the voltage ratio alone. The eight
triode gates on vlim_sense are not a small load against the output
resistance of the replica's second stage, so that ratio read the margin
high: at ff -40 C 1.98 V and vctrl = 0 it read 59.3 deg, where voltage and
current injection at the same break read 37.8 deg, and 42.6 deg at
0.9 vlim (stb at that corner on the circuit of commit a7e5059). At tt the
two readings were 64.7 and 46.3 deg.

Fix: the bench injects a test voltage and then a test current at each
break of the two control loops, and the post combines them by Middlebrook's
relation. The replica's second-stage sink MON is three times wider, which
raises the output pole above the crossing with the sense load counted. On
this circuit stb reads the replica loop at 54.2 deg or more over the five
corners (54.2 deg at ff -40 C and 0.9 vlim) and the buffer at 76.6 deg or
more (scratch stb runs at the five corners). Tried at ff -40 C first: a
nulling resistor 1.5 times longer (41.4 deg at vctrl = 0, 37.9 deg at
0.9 vlim), twice as long (42.8 and 8.5 deg), half as long (33.0 and
38.2 deg), the sink twice as wide (51.7 and 49.5 deg), and twice as wide
with the longer resistor (55.5 and 42.6 deg).

Wake offset read at one instant
-------------------------------

The wake post read the offset and the gain in the one window that ends 2 us
after en. In one mismatch draw at ss 85 C 1.6 V the offset error was
10.0 mV at 2 us, rose to 10.4 mV at 2.4 us and stayed above 10 mV to about
2.8 us, because the residual that the gear drops leave is removed at the
normal-mode rate after the last drop. The locked rows ran five seeds.

Fix: the post reads the worst offset and gain error over windows ending
every 10 ns from 2 us to 2.6 us after en, and the own row wake_offset_seeds
runs 20 seeds at ss 85 C 1.6 V. Seeds 1 to 20 do not reproduce that draw.
With the new reading they read at most 8.70 mV on the circuit of
commit 1f191ec, 9.11 mV on that of 67bff29 and 8.64 mV on that of ca37217
(scratch runs of the row, worst at 2.10 to 2.55 us). Their signed errors
on ca37217 have a mean of 0.26 mV and a sigma of 5.66 mV, so |mean| +
3 sigma is 17.2 mV, and the own row wake_offset_spread reads the same 20
runs that way. The cause is given in the next entry.

Pair 0 returned the fast loop's approach after the gears dropped
----------------------------------------------------------------

Nodes saved in a scratch wake run of seed 2 at ss 85 C 1.6 V (plain ngspice
on a copy of the signoff run folder, chain extracted) showed the
integrator's differential output moving by 0.8 mV in the 0.7 us after the
last gear drop, which the chain turns into about 7 mV at the output. Of the
charge, about 10 fC, pair 0 gave nearly all, while the loads, the copy
groups and the switches gave under 1 fC. Pair 0 runs in weak inversion, so
most of its gate capacitance is gate-to-well, about 0.8 pF a side, and with
the well on each source it sat between gate and source behind 2.2 Mohm.
The pair's transconductance then had a lead with a time constant near
0.3 us. While the fast loop pulled the output onto its null, the lead
stored a charge in proportion to the approach, and the pair returned it
after the groups had dropped out, when only the slow normal-mode loop was
left. Its sign and size follow the offset that the fast loop removed, so
the error spreads with mismatch.

Fix: the pair's well sits on the shared tail s0, so the gate-to-well charge
is common mode. A scratch run of seed 5 made the same way with the well on
s0 read 0.46 fC from the pair in the 100 ns before 1 us after en and under
0.15 fC in each 100 ns after the drops, where seed 2 on the circuit before
read 6.7 fC and 3.2 fC. Two further
changes were needed, and the table gives each step. With the well on s0,
about 1.6 pF had to be charged by the pair's own 0.2 uA tail, and at
ss 85 C with low passives s0 had risen only to 0.77 V 2.6 us after en and
was still rising (seed 4). The review of the change read 0.69 V at 2.6 us
against 1.03 V settled at ss 85 C (seed 1). The pair then carried less than its tail and the output
drifted away from its settled offset. A switch now joins s0 to group 1's
tail, 29 times larger, while gear 1 is on. The body effect also lowered the
pair's normal-mode transconductance, so the loop corner fell by a tenth
(ac_gain, 30.84 against 34.23 kHz at ss 85 C), and the model's loop corner with the
Miller capacitors halved no longer missed its limit at the ff corners (97.2
and 93.4 kHz, found in the review of the change). The degeneration is now
1.8 Mohm, and an estimated 250 fF of well junction sits on s0.

.. list-table::
   :header-rows: 1

   * - Change
     - Figures
   * - none (circuit of ca37217)
     - wake_offset_seeds 8.64 mV, wake_offset_spread 17.2 mV; 20.51 mV at
       ss 85 C 1.6 V with low passives over samples 1 to 5
   * - well of pair 0 on s0
     - wake_offset_seeds 5.15 mV, wake_offset_spread 8.30 mV; 25.10 mV with
       low passives, so the change worsened a listed miss by a fifth and
       was not kept alone
   * - as above, with s0 joined to group 1's tail while gear 1 is on
     - wake_offset_seeds 4.47 mV, wake_offset_spread 6.49 mV; 16.84 mV with
       low passives
   * - as above, with 1.8 Mohm and the well junction estimate (kept)
     - wake_offset_seeds 4.26 mV, wake_offset_spread 6.57 mV; 15.58 mV with
       low passives; wake_offset_mixer 13.24 mV (14.72 mV before) and
       wake_offset_range 309.9 mV (304.6 mV before); loop corner 36.37 kHz
       at ss 85 C

All runs are signoff sim of scratch configurations of the two rows and of
the five seeds with low passives, with the new reading, the chain extracted
and the other blocks from their schematics. The signoff run at commit
d2e2701 reads the same figures for the kept circuit's rows. Adding the
switch changes the mismatch draw, so seeds compare only within one change.

Correction cut below vlim
-------------------------

At ss -40 C 1.6 V with 50 seeds, the residual output offset read 134.5 mV at
vctrl = 1.275 V and 204.0 mV at 1.3 V, as abs(mean) + 3 sigma, against the
30 mV of the offset row, and 33.5 mV at vdd (scratch signoff run of
offset_control at those three steps on the circuit of commit 9c48797, chain
extracted). Every offset row read the operating point at vctrl = 0 only.

The steering pair's vctrl device was four times as wide as its vlim device,
so it took half the tail, and the switches cut the transconductor's tails,
65 to 115 mV below vlim at tt and the ss corners (DC sweeps on nominal
devices in 25 mV steps), where the chain still had about 27 dB of gain at
ss -40 C. vtri follows vctrl about 25 mV below it and comes within 2 mV of
vlim only once vctrl is 35 to 40 mV above it (tt and the ss corners). At
vdd, where the correction has no range, the offset is that of the chain and
the output stage. A regression of each
stage's own output offset on the threshold differences of its device pairs
(50 seeds at that corner, every block from its schematic) gave the
pfet_01v8_lvt followers of stages 3 and 4 (8 um by 0.35 um, 10.1 and 8.8 mV
of threshold difference) 8.1 and 7.0 mV of the stages' 8.0 and 8.9 mV, and
the output stage 3.4 mV.

Fix: the vctrl device is a quarter of the vlim device, so the switch gates
rise to within 0.45 V of vdd only 60 to 135 mV above vlim at the five
corners, once vtri has reached vlim. Stages 3 and 4 have four copies of the follower and of its source, at the
same current density, so the follower lifts as before at every corner and
its threshold mismatch is halved, for about 0.28 mA more supply current.
A single larger follower at the old current lifts by a different amount
at each corner, and the offset loop is sensitive to that: its input pair
sits at the output common mode, and the fast loop crosses over at
sf -40 C where its phase falls steeply. The table gives each step; the
offset figure is the worst step of offset_control, the margins are stb at
sf -40 C 1.6 V (offset loop and integrator common mode; 33.45 and 44.02 deg
on the circuit before, a listed crossed case) and the DC gain is the
integrator's at ff 85 C 1.6 V (63.2 dB before, 60 dB budget).

.. list-table::
   :header-rows: 1

   * - Change
     - Figures
   * - vctrl device 2 um
     - switches open 9 to 40 mV above vlim at tt and the ss corners, before
       or as vtri reaches vlim; not kept
   * - vctrl device 1 um, every follower 32 um by 0.7 um at k = 1
     - offset_control 18.25 mV; the follower lifts 130 mV more at
       ss -40 C, its source keeps 0.19 V against 0.20 V of vdsat, gain_max
       there falls 2 dB, and stb at ss -40 C reads 43.74 deg of integrator
       common-mode margin, under the 45 deg of cmfb_stability; not kept
   * - every follower 48 um by 0.5 um
     - offset_control 24.12 mV; stb at sf -40 C 8.84 deg of offset-loop
       margin (5.88 deg from schematics); not kept
   * - every follower 64 um by 0.35 um (schematics only)
     - lift 100 to 135 mV lower; at ff 85 C the input-pair tail of
       stage 2 keeps 0.20 V against 0.25 V of vdsat; not kept
   * - every follower 56 um by 0.45 um or 0.43 um, with the
       transconductor's degeneration 8.55 or 8.75 kohm a side instead of 8
       to hold the fast loop's crossover
     - offset_control 25.04 or 22.78 mV; stb at sf -40 C 32.04 and 43.75
       deg, or 37.58 and 44.21 deg; DC gain 60.3 dB (with 8.75 kohm; the
       degeneration does not move it) or 58.3 dB; each worsens a crossed
       case; not kept
   * - four follower copies in stages 3 and 4 at one current density (kept)
     - offset_control 23.49 mV; stb at sf -40 C 33.63 and 44.02 deg; DC
       gain 63.23 dB

All runs are signoff sim or scratch signoff run configurations with the
chain extracted from the layout that ``layout/vga_chain.tcl`` draws for
each size and the other blocks from their schematics, unless marked
schematics. Changing a follower's finger count changes the mismatch draw,
so seeds compare only within one change.

Not mended: between the point where the loop loses its reach, near vlim,
and the cut, the integrator sits at its limit in a mismatched instance and
the whole correction current lowers the gain below its minimum (scratch AC
at 10 MHz at ss -40 C 1.6 V on the circuit of commit 75a913f over samples
1 to 10, chain extracted: the gain at 1.4 or 1.425 V lay 2.2 to 17.3 dB
below the same instance's gain at vdd). At the cut the gain steps back up
to its minimum. No row holds the gain with mismatch near the
top of the range.

Wake at intermediate controls
-----------------------------

With mismatch, the wake deck at controls between maximum and minimum gain read
the output up to 26.45 mV and the gain up to 19.96 dB away from the settled
values of the same instance from 2 us after en on (scratch signoff run of the
wake_control rows on the circuit of commit 128ae54, five seeds at each of four
controls at ss -40 C 1.6 V and at tt, chain extracted). The offset misses
where the settled gain lies between about 0 and 30 dB, and the gain misses
between the point where the loop loses its reach and the correction cut. The
locked wake rows run at maximum gain and wake_gain_min at vdd, past the cut,
and offset_control reads only the operating point, so none of them ran these
controls.

Nodes saved in scratch reruns of these runs show why the offset misses. vlim
starts to rise only 0.5 to 0.7 us after en, once the bias is up, and vtri
cannot pass it. At ss -40 C and 1.3 V the chain therefore sits near maximum
gain until about 0.8 us after en, and vtri is still some 15 mV from its final
level at 1.1 us, shortly before gear 1 drops at 1.2 us. At tt and 1.25 V vlim
overshoots to 1.40 V, vtri follows it to 1.39 V (the chain near its minimum
gain) and comes down to its final 1.232 V only by about 1.3 us. The fast loop
thus nulls the output at a gain that is not the final one. In sample 1 at tt
the output was within 0.2 mV of its settled offset 0.8 us after en and
19.3 mV from it once vtri had settled, and the loop, whose gain falls with
the chain's, moved it by under 0.1 mV from then to 2.6 us. Between the loss of reach and the cut
the settled state is the integrator at its limit (Correction cut below
vlim), which the small residual offset drives it toward only slowly. In
sample 2 at tt and 1.3 V its differential output was 26 mV 2.6 us after en,
so the gain there is that of an integrator near its reset value.

The loop's own speed falls with the chain's gain. A scratch copy of the stb
bench that breaks the offset loop at each control (nominal devices, every
block from its schematic) read the fast loop's crossover at 2.24 MHz at
vctrl = 0, 71 kHz at 1.25 V and 7 kHz at 1.3 V at tt, and 1.58 MHz, 316 kHz
and 35 kHz at 0, 1.3 and 1.35 V at ss -40 C. A loop as fast at every control
as at maximum gain would need 30 to 300 times its transconductance there.
With the degeneration of all four fast groups shorted, the crossover rose
only 5.6-fold at 1.25 V at tt and at 1.3 V at ss -40 C, and the loop was
unstable at maximum gain, so shorting it can only act where the gain is low
and gives no more than that factor. In wake reruns with groups 1 and 2
shorted at every control, as a bound, the worst seeds read 6.40 mV at
ss -40 C 1.3 V, 13.19 mV at 1.35 V and 11.43 mV at tt 1.25 V (the seeds
with the largest errors before: two at 1.3 V, one at 1.35 V and three at
tt).

The changes below were tried in scratch reruns of the same runs, on the
netlists of that run with the change patched in. Offset errors are the worst
over the runs named; where a change adds devices, the mismatch draw of every
later block moves with it, so seeds compare only within one change. The
margins are from the scratch stb copy on nominal devices.

.. list-table::
   :header-rows: 1

   * - Change
     - Figures
   * - none
     - 26.45, 19.81 and 19.76 mV at ss -40 C 1.3 V, 1.35 V and tt 1.25 V
       (five seeds each); 10.24 dB at tt 1.3 V
   * - an undegenerated PMOS pair beside the feedback transconductor, its
       tail a mirror of an nfet_01v8 replica of the stage 1 triode gated by
       vctrl, on a diode at the level of the stage 1 load gates, and limited
       by a vbp_gm source; its tail was 4 to 9 uA at 35 dB of gain, 7 to
       16 uA at 28 dB and 15 to 44 uA at 0 dB (nominal DC sweeps at tt,
       ss -40 C and ff 85 C)
     - 19.30, 19.83 and 17.63 mV; 7.44 dB at tt 1.3 V; its common-mode
       current into the stage 1 load gates moved the settled gain by up to
       6.4 dB
   * - the replica amplifier's Miller capacitor halved to 0.25 pF, to
       speed the replica loop at wake
     - 24.02, 16.99 and 19.54 mV, with a gain error of 25.2 dB in one seed
       at ss -40 C 1.35 V
   * - both
     - 14.41, 14.17 and 16.82 mV, with gain errors of up to 2.86 dB at
       ss -40 C 1.35 V (four of five seeds above 1 dB), against at most
       0.99 dB without the changes
   * - a boost pair in the integrator's first stage while gear 4 is on, its
       tail four times the same replica's current, into the first-stage
       drains alone
     - the tail raised the drains' common mode by up to 0.17 V, the
       integrator outputs fell to 0.03 V, and the fast loop's gain stayed
       below one from 1.325 V at tt and from 1.225 V at ff 85 C
   * - the same with two nfet sinks taking the tail back out of the drains
     - 3.61, 11.11 and 8.60 mV (the worst two or three seeds of each case);
       44.8 deg at ss -40 C 1.225 V, where the replica turns on while the
       chain still has 39 dB
   * - the replica gated by vtri instead of vctrl
     - 7.30, 12.52 and 9.03 mV on the same seeds; 52.5 deg at least
   * - tail twelve times the replica's, less about 6 uA
     - 16.80, 13.01 and 4.93 mV over five seeds each; tt 1.3 V 6.40 mV
   * - the boost pair's n-well on its tail, as on the copy groups
     - with the tail off in normal mode the sink held the source and well
       at vss below the drains, and the normal loop read -92 deg and 28.6 dB
       of integrator gain at ff 85 C; the well moved to vdd
   * - nfet sinks of 2 um at L = 4 um, then of 8 um
     - the fast-mode integrator gain at minimum gain was 57.0 dB at
       ff 85 C with 2 um sinks and 63.8 dB with 8 um sinks
   * - tail less about 3 uA
     - every ss -40 C run within 9.6 mV, but 39.5 deg at ss -40 C 1.275 V
   * - tail less about 4 uA (kept)
     - 7.41 and 10.57 mV over five seeds at ss -40 C 1.3 and 1.35 V, 4.38
       and 7.72 mV at tt 1.25 and 1.3 V; 53.7 deg at least at every control
       at the five corners

Fix: the kept boost pair, with its supply taken from the transconductor's
switched tail supplies, so that it goes off with the correction once the
correction is cut (design in Offset loop, block description). With it a scratch
signoff run of the wake_control rows on the circuit of commit 9e612d4 read
the offset within 7.82 mV at tt and within 11.86 mV at ss -40 C (one seed
of twenty above 10 mV, at 1.35 V), and ``make wake-control`` read it within
9.64 mV at the other three corners. In a scratch run before the supplies
moved, while the boost stayed on at vdd until gear 4 dropped,
wake_gain_min read 0.507 dB at ss -40 C, against 0.195 dB before the boost.
With the switched supplies it read at most 0.053 dB in the same run as the
rows.

The review of the boost pair (Design review, "Review of the boost pair")
found its gates on the outputs at all times, about 0.87 pF a side at tt,
and the fast-mode offset step larger at intermediate controls. The gates
now join the outputs through switches while gear 4 is on, and the common-mode
sinks are 64/8 um (8/4 um before), so their mismatch adds little. The step
at ss -40 C 1.3 V is 5.00 mV over 20 seeds against 3.51 mV without the
boost (op_offset), and the scratch signoff run of the rows on the circuit
of commit 1c1112c read 7.39 mV at tt and 11.67 mV at ss -40 C 1.35 V (two
of twenty runs above 10 mV), and ``make wake-control`` read the other three
corners within 8.98 mV.

The boost left the gain between the loss of reach and the cut as it was,
because it leaves the settled state there (the integrator at its limit) as
it was and moves the integrator only a little further within the wake. That
part is in the next section.

Gain between the loss of reach and the cut
------------------------------------------

With the correction cut once vctrl was 60 to 135 mV above vlim, the wake
gain of a mismatched instance missed by up to 18.01 dB at ss -40 C 1.4 V and
20.66 dB at tt 1.375 V (wake_control_gain and wake_control_gain_tt in the
signoff run at commit fbbf86f), and ``make wake-control`` read up to
20.11 dB at ff -40 C. Near vlim the chain moves the output too little for
the correction to null a mismatched instance. The integrator then winds to
its limit over milliseconds, and its full correction current unbalances
stage 1. Scratch operating points with 10 MHz AC on the circuit of commit
841172e (chain extracted, other blocks from their schematics, loop closed
in normal mode) read the gain of such instances up to 18.4 dB below that of
the same instance with the correction cut at ss -40 C 1.4 V (40 of 50 seeds
without reach) and up to 27.9 dB at tt 1.35 V. A wake leaves the integrator
near its reset value, so its gain is close to the gain with the correction
cut.

The same operating points were rerun with the transconductor's tails scaled
and with the correction cut (the tail switches held open). A taper of the
range does not help. At 0.3 and 0.15 of the range the instances without
reach still read up to 4.45 and 2.91 dB from the cut gain at ss -40 C
1.375 V, while the offset there rose from 9.1 to 21.3 and 26.0 mV
(abs(mean) + 3 sigma of 50 seeds). Only a cut gives the settled state the
gain that the wake leaves. The cut, however, must come late enough for the
offset row, because with the correction cut the offset at ss -40 C read
64.5, 45.6, 33.4, 26.3 and 23.6 mV at 1.35, 1.3625, 1.375, 1.3875 and
1.4 V. A cut placed on vctrl cannot do both, because vtri sits 14 to 37 mV
below vctrl at 1.35 V depending on the seed (the vtri buffer's offset).
Applied to the same runs seed by seed, a cut once vctrl passes vlim less
5 mV reads 34.0 mV at 1.3625 V, and any later one leaves instances without
reach uncut. A cut on vlim - vtri below 25 mV keeps the offset within
29.6 mV and leaves no such instance uncut at ss -40 C. The other corners
need more, because the loop loses its reach there further from vlim: about
45 mV at tt, 40 mV at ff -40 C, 50 mV at ss 85 C and more than 50 mV at
ff 85 C (20 seeds at the last three). The triode's overdrive at vlim grows
in about the same order, from some 16 mV at ss -40 C to 160 mV at ff 85 C
(operating point of the boost pair's triode replica, two seeds).

The cut was therefore steered by vlim against vtri. In the first versions
the pair's vctrl device was moved onto vtri. Scratch operating points of 50
seeds at ss -40 C 1.35 to 1.4 V, with the pair changed in the netlist:

.. list-table::
   :header-rows: 1

   * - Pair (vlim device, vtri device)
     - Figures
   * - 4/1 um, 8/1 um
     - cut up to vlim - vtri = 55 mV, offset 57.7 mV at 1.35 V
   * - 4/1 um, 5/1 um
     - cut anywhere from 21 to 42 mV, offset 35.4 mV at 1.3625 V and 31.2 mV
       at 1.375 V
   * - 8/2 um, 12/2 um
     - cut from 27 to 47 mV, offset 39.0 mV at 1.35 V
   * - 8/2 um, 7/2 um
     - offset within 24.5 mV, 8 of 50 instances without reach uncut at
       1.375 V (up to 11.6 dB)
   * - 8/2 um, 8.5/2 um
     - offset 28.2 mV at 1.375 V (45 seeds), 2 instances uncut
   * - 8/2 um, 8/2 um
     - offset_control 26.96 mV at worst from 1.35 to 1.425 V (signoff sim of
       op_offset)

The equal pair flips well away from balance, because the pull-up carries
about 0.6 of the steering tail (3.29 of 5.43 uA in one seed at ss -40 C).
With the comparator still enabled once gear 1 dropped, as before, the wake
read 12.91 mV at ss -40 C 1.35 V (sample 1) and 12.59 mV at 1.3 V
(sample 5), against 11.67 and 9.43 mV on the earlier circuit, because vtri
rides on vlim while vlim rises and the pair then cut the correction for a
while in gears 2 to 4. That is more than a tenth worse than the listed
wake_control_offset, so the comparator now acts only once gear 4 has
dropped: 10.95 and 5.77 mV on the same seeds (scratch wake reruns of the
runs named below with the gate switched in the netlist).

With the equal pair and the gear 4 gate, a scratch signoff sim of the
wake_control rows read the gain within 0.99 dB at ss -40 C
except sample 4 and 5 at 1.4 V (1.79 and 2.27 dB), and the offset within
10.95 mV there (one run of twenty above 10 mV). At tt the gain missed at
1.3 V in four seeds of five (up to 16.94 dB) and in one at 1.35 V
(1.02 dB), with the offset within 7.36 mV. In a rerun of sample 5 at
ss -40 C 1.4 V with nodes saved, the cut was complete and the correction
current settled by 2 us after en, while vtri was still 2.8 mV below its
settled level, so the rest of that miss most likely is vtri's own settling
near the limit, where the gain is steepest. At tt
1.3 V the cut comes too close to vlim for the instances that lose their
reach there. A threshold that follows the triode's overdrive at vlim would
need a second triode replica on vlim, which was not built.

The review of that version (Design review, "Review of the cut near the
limit") found the pair at balance at vctrl = vdd, where vtri is clipped
under 1 mV below vlim. The switch gates then stayed 0.22 to 0.31 V below
vdd and the correction tail kept 0.93 to 2.25 uA of about 70 uA at
ff 85 C 1.98 V, and wake_gain_min at tt rose to 0.678 dB (0.055 dB in the
signoff run at commit fbbf86f), because at vdd the cut now came only after
gear 4 and slowly.

Fix: the vctrl device and its gear 1 switch are back as they were, so that
far above vlim the pair is steered hard and early as before, and a second
device on vtri (8/2 um, equal to the vlim device, 8/2 um instead of 4/1 um)
with its own gear 4 switch adds the cut near vlim (design in Offset loop,
block description). The two added devices move the mismatch draw of
vga_ctrl, so seeds compare only within this circuit. Scratch signoff sim
runs on it read wake_gain_min within 0.344 dB at ss -40 C and 0.042 dB at
tt, the wake at ss -40 C 1.35 V within 11.81 mV and 1.29 dB and at 1.4 V
within 0.60 mV and 1.83 dB, and at tt 1.3 V up to 16.29 dB and at 1.35 V
up to 1.46 dB (five seeds each). offset_control read 29.68 mV at 1.375 V, its worst step,
against 30 mV (op_offset runs of the signoff run in .ci/run on a clean
clone of commit 18c94f0, chain extracted), so the cut near vlim leaves no
margin there. Between the row's steps only 1.34 and 1.345 V were run
(13.82 and 13.31 mV, 50 seeds); a finer grid from 1.35 to 1.39 V was not
run.
