storvga datasheet
=================

storvga is a power-gated baseband variable-gain amplifier for the receive path
of a low-power radio, in SKY130 for a 1.6 to 1.98 V supply and -40 to 85 C.
Four DC-coupled modified Cherry-Hooper stages and a source-follower output
stage carry the signal from the mixer to the ADC. A gm-C integrator senses the
output pins and returns a correction current into the first stage. A replica
loop limits the gate voltage of the gain-setting triodes, so the minimum gain
holds over process, temperature and resistor corners. A sequencer releases the
bias on enable, opens the input 0.3 us later, holds the offset loop in a
fast-settle mode and drops its four groups of copies one at a time, and then
asserts ready.

The gain chain (``vga_chain``) is drawn in Magic and every figure below that
involves it comes from its extracted netlist. Bias, gain control, offset loop
and output stage are simulated from their schematics with junction areas and
estimated wire loads. Each table names the run that made its figures. None
comes from the behavioural model, which does not exist yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Direction
     - Description
   * - vdd, vss
     - storvga
     - supply
     - 1.6 to 1.98 V, one supply for analog and logic
   * - inp, inn
     - storvga
     - input
     - 0.9 V common mode, driven from 500 ohm per side
   * - outp, outn
     - storvga
     - output
     - 0.5 pF per side, common mode 0.34 to 0.51 V at the crossed corners
       (make crossed)
   * - vctrl
     - storvga
     - input
     - 0 V gives maximum gain, vdd gives minimum gain
   * - iref
     - storvga
     - input
     - 20 uA sunk into a diode-connected nfet, from outside the vdd budget
   * - clk
     - storvga
     - input
     - 20 MHz, gated with en by a kit and2 before any flop
   * - en
     - storvga
     - input
     - enable, also gates the clock
   * - clk_gated
     - storvga
     - output
     - the gated clock, to the sequencer
   * - seq_bias_en, seq_fast1 to seq_fast4, seq_mute, seq_ready
     - storvga
     - input
     - sequencer outputs, buffered by kit cells inside the macro
   * - ready
     - storvga
     - output
     - high once the loop is in normal mode
   * - clk_gated, rst_n, en
     - storvga_seq
     - input
     - rst_n is an asynchronous reset, active low; rst_n or en low clears
       every flop at once
   * - bias_en, fast[3:0], mute, ready
     - storvga_seq
     - output
     - fast[0] drives seq_fast1, the largest group

Wake sequence
-------------

The release of the clear passes a two-flop synchroniser. Cycle 0 is the first
gated clock edge after it. The cycle counts are parameters of
``storvga_seq`` (``MUTE_END``, ``GEAR_END`` and ``READY_AT``).

.. list-table::
   :header-rows: 1

   * - Gated clock cycle
     - bias_en
     - fast1 to fast4
     - mute
     - ready
   * - before en
     - 0
     - 0000
     - 0
     - 0
   * - 0
     - 1
     - 1111
     - 1
     - 0
   * - 6
     - 1
     - 1111
     - 0
     - 0
   * - 21
     - 1
     - 0111
     - 0
     - 0
   * - 24
     - 1
     - 0011
     - 0
     - 0
   * - 26
     - 1
     - 0001
     - 0
     - 0
   * - 28
     - 1
     - 0000
     - 0
     - 0
   * - 30
     - 1
     - 0000
     - 0
     - 1
   * - en or rst_n low
     - 0
     - 0000
     - 0
     - 0

At 20 MHz ready rises 1.63 us after en. The mute opens at cycle 6, about
0.3 us after bias_en, which is before the bias has fully settled (bias_startup
reads up to 407 ns from bias_en). While the mute is closed the integrator's
outputs are shorted, so every wake starts the loop from zero correction. The
groups drop only once the integrator's common mode has settled, about 1 us
after the mute opens, and as each falls a small capacitor from its gear net
takes the first-stage load gates down by that gear's share.

Performance
-----------

All figures in this section come from ``signoff run signoff/storvga.toml`` at
commit 3ee87c3, with the chain extracted and nominal devices unless seeds
are named. Gains are differential, from the 500 ohm source to the 0.5 pF
loads, at 10 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 27 C 1.8 V
     - ss -40 C 1.6 V
     - ss 85 C 1.6 V
     - ff -40 C 1.98 V
     - ff 85 C 1.98 V
   * - Maximum gain (dB)
     - >= 36
     - 43.0
     - 41.1
     - 42.8
     - 41.6
     - 42.8
   * - Minimum gain (dB)
     - <= 6
     - -24.7
     - -16.4
     - -22.8
     - -26.7
     - -32.7
   * - Smallest step of the 25-point control sweep (dB)
     - >= -0.01
     - -0.0002
     - -0.0009
     - -0.0001
     - -0.0002
     - 0.0000
   * - -3 dB bandwidth (MHz)
     - >= 120
     - 183
     - 180
     - 160
     - 221
     - 184
   * - Offset-loop corner (kHz)
     - <= 100
     - 44.4
     - 29.5
     - 34.4
     - 50.4
     - 50.2
   * - Input noise at 10 MHz (nV/rtHz)
     - <= 15
     - 10.8
     - 9.9
     - 12.8
     - 9.1
     - 11.1
   * - gmL (R || Rtri) of the worst stage at vctrl = vdd
     - 1.3 to 1.9
     - 1.55
     - 1.65
     - 1.57
     - 1.53
     - 1.49
   * - Residual offset, 50 seeds, abs(mean) + 3 sigma (mV)
     - <= 30
     - 6.34
     - 6.16
     - 5.61
     - 7.45
     - 6.39
   * - Mode step, 50 seeds, abs(mean) + 3 sigma (mV)
     - <= 5
     - 3.47
     - 3.38
     - 3.38
     - 3.74
     - 3.61
   * - Integrator DC gain (dB)
     - 
     - 73.4
     - 72.8
     - 71.7
     - 74.6
     - 64.1
   * - Wake gain error, worst of 5 seeds (dB)
     - <= 1
     - 0.097
     - 0.364
     - 0.152
     - 0.075
     - 0.250
   * - Wake offset error, worst of 5 seeds (mV)
     - <= 10
     - 6.29
     - 3.05
     - 8.63
     - 6.74
     - 4.98
   * - Gain after ready, whole macro (dB)
     - >= 36
     - 43.0
     - 40.8
     - 42.7
     - 41.5
     - 42.9
   * - Bias start-up (ns)
     - <= 500
     - 270
     - 377
     - 291
     - 243
     - 407
   * - Stage margin, estimate (deg)
     - >= 45
     - 65.5
     - 65.5
     - 65.5
     - 65.5
     - 65.5
   * - Offset-loop margin (deg)
     - >= 45
     - 68.0
     - 52.7
     - 62.5
     - 71.8
     - 72.4
   * - Integrator common-mode margin (deg)
     - >= 45
     - 58.2
     - 47.0
     - 55.2
     - 59.5
     - 61.2
   * - Gain-control margin (deg)
     - >= 45
     - 65.0
     - 65.7
     - 69.3
     - 59.4
     - 67.0
   * - Output 1 dB compression at 1.6 V (Vppd, stretch)
     - >= 0.4
     - 0.36
     - 0.25
     - 0.40
     - 0.28
     - 0.44

The residual offset at ss -40 C 1.6 V is the specification's offset row,
and the same 50 seeds are run at every corner for the project's own row.
Active power at tt, maximum gain, vdd pin and the 20 uA reference: 6.37 mW.
Power-down current with the clock running: 0.0023 uA at tt and 0.25 uA at
ff 85 C (stretch), both without the sequencer, which was co-simulated in that
run. With the synthesised sequencer in kit cells at transistor level, the
power bench alone reads 0.0031 uA at tt and 0.26 uA at ff 85 C, and 6.38 mW
active at tt. Ready rises 1.63 us after en at every corner. Compression misses the 0.4 Vppd stretch row at three corners, because
the followers' output common mode (0.34 to 0.51 V at the crossed corners)
leaves little room below it. Stage margins marked as estimates come
from closed-loop peaking through the two-pole relation, which reads 65.5 deg
for a response with no peaking. The operating point of the noise deck at
ff -40 C converged only through ngspice's transient fallback, which the
sign-off prints as a note. That figure (9.1 nV/rtHz) sits with the others.
The wake deck now caps its step at 1 ns instead of 0.25 ns. Three runs
compared at both caps (tt sample 3, and ss -40 C and ff 85 C with 2 mV at
the source, sample 5) moved by at most 0.05 mV and 0.0002 dB.

.. image:: figures/gain_vctrl.png

.. image:: figures/response.png

.. image:: figures/wake.png

The figures are drawn by ``doc/plots.py`` from the run folders of the signoff
run named above.

Offset loop and wake
--------------------

The rows below are the project's own, from the same signoff run. The offset
loop holds the residual offset and the mode step at every corner with
mismatch, and with the load-gate kick and the later gear drops it meets the
specification's wake offset at every corner. With 2 mV at the source it
misses 10 mV at the slow corners, and it cannot slew the whole correction
range within the wake, because the chain clips at about 0.25 V and the fast
loop sees no more than that. Slew boosters brought the range within 17 to
33 mV but drove the fast loop into a limit cycle near the null, so none was
kept (Design failures, "Whole correction range too slow to acquire").
Both rows stand open in ``signoff/pending``
with the figures below.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - Status
   * - offset_corners
     - residual offset, 50 seeds at every corner
     - within 30 mV
     - 7.45 mV at ff_m40C_1v98
     - met
   * - mode_step
     - normal less fast-mode offset, 50 seeds at every corner
     - within 5 mV
     - 3.74 mV at ff_m40C_1v98
     - met
   * - gain_window
     - gmL (R || Rtri) of the worst stage at vctrl = vdd
     - 1.3 to 1.9
     - 1.49 to 1.65
     - met
   * - ctrl_stability
     - replica loop and vtri buffer margin
     - >= 45 deg
     - 59.4 deg at ff_m40C_1v98
     - met
   * - wake_offset_mixer
     - wake offset error, 2 mV and a 0.25 mV tone at 2.0173 MHz at the source, 5 seeds at every corner
     - <= 10 mV
     - 14.97 mV at ss_m40C_1v60, 2 of 25 runs outside (11.1 mV at ss_085C_1v60)
     - open
   * - wake_offset_range
     - wake offset error, 28 mV of either sign at the source, nominal devices
     - <= 10 mV
     - 303.9 mV at ff_085C_1v98, every run outside
     - open

Crossed corners
---------------

``make crossed`` (commit 1c2b531) runs the shortest bench of each block once, on nominal
devices, at eight crossings of process, supply, temperature and passives that
the specification's ranges allow. The figures are extracted for the chain and
schematic for the other blocks. A figure outside a locked limit is marked.
At sf -40 C 1.6 V the offset loop keeps 31.7 deg of margin and its
common-mode loop 44.0 deg, under the 45 deg of the stability rows, because
the integrator's nulling zero moves into the right half-plane there. At
ff 85 C 1.6 V the integrator's DC gain is 55.0 dB (54.7 dB with high
passives) against its 60 dB budget. Both cases stand in
``signoff/pending``. The
residual offset reads 0 mV because these runs carry no mismatch. The wake
deck is not part of this target. A run of it at ss 85 C 1.6 V with low
passives and samples 1 to 5, made while reviewing the wake fix, read up to
21.1 mV against the 10 mV wake limit, which also stands in
``signoff/pending``.

.. include:: tables/crossed.rst

Minimum-gain wake
-----------------

``make wake-min`` runs the wake deck at vctrl = vdd at every locked corner,
with five mismatch seeds and on nominal devices, and holds it to the wake
limits of the specification, which are defined at maximum gain. A figure
outside those limits is marked.

.. include:: tables/wake_min.rst

The table is from ``make wake-min`` at commit 1c2b531. On nominal devices the
gain is within 0.57 dB of its settled value 2 us after en at every corner, and
the offset within 0.001 mV. With mismatch the settled gain at vctrl = vdd
spreads from -15.4 to -51.3 dB, because the offset loop pushes the first stage
toward the zero crossing of its gain, and it is reached slowly, so the seeds
read gain errors of 1.9 to 23.6 dB at 2 us. Their offset error stays within
4.9 mV.

Delayed tone and fast mode tied low
-----------------------------------

``make wake-checks`` at commit 0d199fc makes two further wake runs, with the
chain extracted and the other blocks from their schematics. The first holds
the locked wake rows at every corner with five mismatch seeds and the 10 MHz
tone delayed by a quarter period (phase = -90 deg), so the gear steps meet
the tone a quarter period away from where they meet it in the signoff run.
Every row is met. The worst wake gain error is 0.3645 dB at ss -40 C 1.6 V and
the worst wake offset error 8.61 mV at ss 85 C 1.6 V. At each corner the two
figures are within 0.02 dB and 0.7 mV of those with the tone at 0 deg in the
performance table.

.. include:: tables/wake_delay.rst

The second run shows that the wake rows can fail. A planted fault drives the
macro's fast-group buffers from vss, so the offset loop never enters fast mode,
and is applied to a copy of the sources. The wake deck then runs at tt with the
five seeds of wake_offset. wake_offset fails in every seed, at 222.8 to
259.4 mV against 10 mV, and wake_gain fails at 11.3 to 33.2 dB. On nominal
devices the same run reads a wake offset error of only 0.071 mV, because
without mismatch there is no offset to settle, and its gain after ready
(42.98 dB) meets function and function_typical.

.. include:: tables/wake_fast_low.rst

Blocks
------

Gain stage (``vga_stage``)
   An nfet_01v8_lvt input pair (40 um at k = 1) with a 200 uA tail folds its
   current through pfet_01v8_lvt cascodes into the gates of the
   nfet_01v8_lvt loads. Each fold source carries the whole tail, so a cascode
   never turns off under offset or large signals. The gain element joins load
   drain and load gate: a res_high_po resistor in parallel with an nfet_01v8
   triode device in four fingers, whose body sits on its load-gate terminal in
   an isolated p-well. A sink at each load gate removes the folded current.
   Its gate is driven by the element loop, which holds load gate and load
   drain at the same DC level, so the element carries no DC current at any
   vctrl. A pfet_01v8_lvt follower with its well on its source lifts the
   output to the next input. Every device width and current scales with k.

Gain chain (``vga_chain``)
   A transmission-gate mute across the stage 1 gates and four stages at
   k = 1, 0.7, 0.5 and 0.5, with triodes of 16, 17, 20.5 and 20.5 um per unit
   k at L = 0.5, 0.55, 0.6 and 0.6 um. The correction current of the offset
   loop enters the stage 1 load gates, and one net (vtri) drives every
   triode gate.

Bias (``vga_bias``)
   A 20 uA reference diode gives vbn_ref and vbp_ref. A beta-multiplier with
   K = 8, L = 5 um devices and a res_high_po resistor gives vbn_gm and vbp_gm,
   so gm1 R of the stages stays within a few percent over corners. A
   non-latching detector kicks the core from the reference whenever its
   current is below 0.2 uA, and a replica sets the cascode gate vcp. In
   power-down every distribution gate is clamped.

Gain control (``vga_ctrl``)
   A replica of one stage unit (fold source, load, resistor and a string of
   triodes built from the stage's own fingers) is held by an amplifier at
   gmL (R || Rtri) = 1.6, and the amplifier's output is the limit vlim. A
   folded buffer drives vtri to follow vctrl, from an output device that
   sources from vlim, so vtri never passes the limit. At vctrl = vdd every
   stage sits near gmL (R || Rtri) = 1.6, away from the zero crossing of its
   gain, at every corner. The replica and the buffer are compensated with
   0.5 pF and 1.15 pF, which lets vtri reach the limit about 1.7 us after en
   at ss -40 C.

Offset loop (``vga_dcoc``)
   A two-stage Miller integrator. The first stage is a PMOS pair degenerated
   by two 2.2 Mohm res_high_po halves around one tail, with four groups of
   copies (29, 12, 5 and 3 units) that join through switches at their gates
   and drains in fast mode, and shared cascoded NMOS loads with a
   current-mode CMFB. A low-Vgs nfet_01v8_lvt second stage with 10 pF Miller
   capacitors and nulling resistors drives a degenerated PMOS transconductor,
   biased from the constant-gm core, which returns the correction current
   into the stage 1 load gates. The second stage's common mode is sensed at
   the midpoint of the transconductor's degeneration. While mute is high the
   integrator outputs and first-stage drains are shorted. A MIM capacitor of
   0.2 to 0.32 pF from each gear net to the load gates moves them by that
   gear's share of the common-mode step when the gear falls, because the load
   diode alone carries too little current in normal mode to settle them
   within the wake.

Output stage (``vga_outbuf``)
   nfet_01v8_lvt followers in isolated p-wells, 250 uA each, into 0.5 pF per
   side, pulled to vss in power-down.

Sequencer (``storvga_seq``)
   Fourteen flops: a two-flop synchroniser for the release of the clear, a
   5-bit cycle counter and seven outputs, all cleared at once when en or
   rst_n falls. ``GEAR_END`` is one flat vector with a byte for each group,
   group 1 in the lowest byte, because Icarus reads no array parameter. The
   sequencer is co-simulated through d_cosim with Verilator in every bench
   except the power bench, which runs the netlist of the flow's synthesis
   step as 52 kit cells at transistor level (``make sequencer``).

Sequencer logic
---------------

The stock OpenROAD flow takes the sequencer to a routed 50 um square on
sky130hd (``flow/``, bench ``seq_flow``), and a testbench checks it in
Icarus from reset (bench ``seq_reset``). The flow repairs and times it at
the kit's ss -40 C 1.6 V and ff -40 C 1.95 V views, with a 0.1 ns hold
margin. Each corner is then timed alone on the parasitics extracted from the
routed layout, with 5% early and late derates. The clock is 20 MHz with
0.2 ns uncertainty, and the outputs must settle 10 ns before the next edge.
The clear from rst_n and en needs no hold check and must reach every flop
within 10 ns, because its release passes the synchroniser. The reset test
holds one sequencer in reset and another with en low, each behind the clock
gate, then wakes both and drops en, and counts output bits that are X or Z.
Figures come from each bench alone after commit 3ee87c3.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Figure
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
   * - Detailed-route violations
     - 0
     - 0
   * - Worst setup slack, slow and fast corners
     - >= 0 ns
     - 9.36 ns
   * - Worst hold slack, slow and fast corners
     - >= 0 ns
     - 0.095 ns

The setup figure is set by the bound on the clear. Clocked paths keep at
least 37 ns.

Layout and area
---------------

The chain is drawn by ``layout/vga_chain.tcl`` (``make layout``) with the
kit's device generators. Every stage has an ABBA common-centroid input pair
with dummies, loads and triodes interleaved, and the two halves mirrored about
one axis. Triodes and followers sit in isolated p-wells inside deep n-well,
with substrate and well ties. ``signoff run signoff/vga_chain.toml`` at commit
3ee87c3 passes DRC, LVS, extraction and the chain's own gain row
(41.1 to 42.9 dB extracted, at least 36 dB) and reports an area of
32,540 um2. The other blocks are not drawn, and the area of the whole macro
is not estimated yet.

.. image:: figures/chain_layout.png
