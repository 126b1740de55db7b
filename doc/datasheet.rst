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
estimated wire loads. A Verilog-A model of the core, fitted at each corner
from transistor runs, carries the records too long for CI. Each table names
the run that made its figures and whether they are extracted, schematic or
model figures.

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
     - 0.5 pF per side; common mode 0.34 to 0.51 V for the output stage on
       its own bench at the crossed corners (make crossed); in the macro it
       follows the chain, higher at slow cold corners
   * - vctrl
     - storvga
     - input
     - 0 V gives maximum gain, vdd gives minimum gain
   * - iref
     - storvga
     - input
     - 20 uA sunk into a diode-connected nfet, from outside the vdd budget.
       The reference must be switched off outside the macro while en is
       low; the iref pin sinks it whenever it flows.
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

Every figure in this section comes from ``signoff run signoff/storvga.toml``
at commit fbbf86f, the run that ``make test`` makes. The chain is simulated
from its extracted netlist (capacitance only) in every bench that contains
it, and bias, gain control, offset loop and output stage from their
schematics with junction areas and estimated wire loads. The rows
model_gain and model_highpass are model figures, compared with those
transistor runs. The logic rows come from the sequencer's own benches. Gains
are differential, from the 500 ohm source to the 0.5 pF loads, at 10 MHz.
Offsets are differential at the outputs, from the operating point with the
loop closed in normal mode, at vctrl = 0 except in offset_control, which
steps vctrl from 1.2 V to vdd.
A cell holds the worst value at that corner against the row's limit, which
for a row with a statistic is abs(mean) + 3 sigma over its seeds. An empty
cell is a corner that the row does not name, and "(misses)" marks a value
outside the limit. The records of the make targets further below (model
over temperature, two-tone, long Monte Carlo, crossed corners, delayed tone
and fast mode tied low) were made on the circuit before the correction range
was cut at minimum gain (commit 050e385), and so before pair 0's well moved
onto its tail and before the cut moved above vlim and stages 3 and 4 got
four follower copies, and were not rerun since.

.. include:: tables/results.rst

Active power at tt, maximum gain, vdd pin and the 20 uA reference, is
7.00 mW. The power-down current with the clock running is 0.0033 uA at tt
and 0.29 uA at ff 85 C (stretch), with the synthesised sequencer in kit cells
at transistor level, so the figure includes its flops. The reference must
be switched off outside the macro while en is low; the iref pin sinks it
whenever it flows. The power deck sets
``.option trtol=1``, because with the default step control the flops lost
their state at ff 85 C (Design failures, "Sequencer flops lost their state
at ff 85 C"). Ready rises 1.63 us after en at every corner. Compression
misses the 0.4 Vppd stretch row at three corners (0.25 Vppd at ss -40 C
1.6 V), because the followers' output common mode leaves little room below
it. The margins of the replica loop and the vtri buffer come from voltage
and current injection at the same break (Middlebrook's double injection),
because the eight triode gates on vlim_sense load the replica's output, so
the voltage ratio alone reads the margin high. Stage margins are estimates
from closed-loop peaking through the two-pole relation, which reads 65.5 deg
for a response with no peaking, so that figure is a lower bound. The operating point of the noise deck at one
corner converged only through ngspice's transient fallback, which the
sign-off prints as a note. The rows wake_offset_mixer, wake_offset_range,
wake_control_offset, wake_control_gain and wake_control_gain_tt miss and
stand in ``signoff/pending`` (Offset loop and wake, Wake at minimum and
intermediate gain).

.. image:: figures/gain_vctrl.png

.. image:: figures/response.png

.. image:: figures/wake.png

The figures are drawn by ``make plots`` from the run folders of the same run.

Offset loop and wake
--------------------

The project holds the offset loop to rows of its own beside the
specification's: the residual offset and the mode step at every corner with
50 seeds (offset_corners, mode_step), the gain-control end point and its
loops (gain_window, ctrl_stability), two harder wake cases
(wake_offset_mixer, wake_offset_range), and the wake at minimum gain
(wake_gain_min) and at intermediate controls (wake_control_offset,
wake_control_gain and their typical-corner rows), because the specification's
wake row names no gain setting.
The specification's offset row names no control setting either, and
op_offset reads it at vctrl = 0, so offset_control runs the same bench at
ss -40 C 1.6 V with 50 seeds at every control from 1.2 V to vdd in 25 mV
steps, where the gain falls from about 40 dB to its minimum, and holds
abs(mean) + 3 sigma within 30 mV at each step. Their figures are in the
results table above. The wake deck reads the offset
as the mean over one tone period and the gain by a one-bin DFT over one
period, in windows that end every 10 ns from 2 us to 2.6 us after en, and
the wake rows take the worst error against the settled values of the same
instance. wake_offset_seeds holds the offset error at ss 85 C 1.6 V, the
corner of its worst error, with 20 seeds, and wake_offset_spread reads the
signed errors of the same 20 runs as mean and 3 sigma, as the offset rows
do. With the load-gate kick, the later gear drops and pair 0's well on its
tail, the loop meets the specification's wake offset at maximum gain at
every corner, and at intermediate controls in every run but two seeds at
ss -40 C 1.35 V (Wake at minimum and intermediate gain). With 2
mV at the source it misses 10 mV at ss -40 C 1.6 V in two seeds of five, and
it cannot slew the whole correction range within the wake, because the chain
clips at about 0.25 V and the fast loop sees no more than that. An instance
whose chain needs a large share of the range therefore misses by far more
with 2 mV at the source, and no row runs such a seed that way: at ss -40 C
1.6 V, seed 12 of the circuit of commit 75a913f, whose chain needs a third
of the range (the largest need of 50 seeds in op_offset), reads 145.5 mV,
and seed 38 of the circuit of commit 46ee32e, which needs a quarter,
111.5 mV (scratch wake runs, chain extracted). Without the 2 mV, seed 12
reads 9.19 mV at ss 85 C in wake_offset_seeds (signoff run at commit
fbbf86f). Slew
boosters brought the range within 17 to 33 mV but drove the fast loop into a
limit cycle near the null, so none was kept (Design failures, "Whole
correction range too slow to acquire"). Both rows stand open in
``signoff/pending`` with their best figures after three or more recorded
attempts.

Behavioural model
-----------------

``veriloga/storvga.va`` (module ``storvga_model``, compiled by OpenVAF with
``make osdi``) has the pins of ``storvga_core`` and can replace it in any
deck. It is written in continuous time only. Each fast group, the mute and
bias_en are read as levels relative to vdd.

Gain against control
   The triode gate follows vctrl up to the limit, vtri = vctrl -
   softplus(vctrl - vlim). The element conductance relative to 1/R is
   x = triode_k * softplus(vtri - triode_vt)^triode_alpha, an alpha-power
   law. Each of the four stages gives (1/(1 + x) - load_ratio) /
   (1 - load_ratio) of its top gain, which is gm1 (R || Rtri - 1/gmL)
   normalised, and the chain gives gain_max_db at vctrl = 0.

Bandwidth
   A pole-zero doublet (shelf_pole_hz, shelf_zero_hz) and two equal
   second-order sections (pole_hz, pole_q).

Offset loop
   An integrator state is subtracted at the output of stage 1. Its rate sets
   the high-pass corner at maximum gain to loop_hz in normal mode, and each
   fast group k adds gear_k times loop_hz while it is high. While bias_en is
   low the state returns to zero, as the integrator capacitors are held.

Compression
   The output is out_swing * tanh(v / out_swing) about out_cm.

Power-down ramp
   A state follows bias_en with the time constant ramp_s. Gain, output
   common mode and the supply current, i_down + (i_active - i_down) times the
   state, follow it. The reference pin is a resistor iref_r.

The command bench ``model`` (``benches/model.py``) fits every parameter at
the corner under test. It runs two decks on the transistor core, with the
chain extracted and the other blocks from their schematics: an AC deck
(operating point, the 25-point control sweep at 10 MHz, the response at
vctrl = 0 from 100 Hz to 3 GHz, and the loop corner with four, three, two,
one and no fast groups on) and a transient (power-down, release with the
fast groups on, then a stepped 10 MHz tone in normal mode). It then runs the
same two decks on the model with the fitted card and prints the gain at
vctrl = 0, vdd/4, vdd/2, 3 vdd/4 and vdd for both, each comparison, and
gain_err_db, the largest gain difference at those five points. The five
points are among the 25 that the gain curve is fitted to, so gain_err_db
shows how well the model's form and its simulation follow the transistors
there, not a prediction between fitted points.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted from
   * - gain_max_db, load_ratio, triode_k, triode_vt, triode_alpha, triode_knee, vlim, vlim_knee
     - least squares in dB on the 25-point control sweep, started at the vlim that the deck reads
   * - pole_hz, pole_q, shelf_pole_hz, shelf_zero_hz
     - least squares on the response at vctrl = 0, from a third of 10 MHz down to 12 dB below the 10 MHz gain
   * - loop_hz, gear1 to gear4
     - the loop corner with no group on, and the step in corner as each group comes on, group 4 first
   * - out_swing
     - the output 1 dB compression point of the stepped tone, through the tanh describing function
   * - out_cm, i_active
     - averages over 1.5 to 1.8 us of the transient, awake in normal mode
   * - i_down
     - the supply current in power-down
   * - ramp_s
     - the last crossing of 63 % of the settled supply current after bias_en rises
   * - iref_r
     - the reference pin voltage at 20 uA

The table below compares transistors and model at each corner of the signoff
run named in Performance. Both sides are read by the same deck and the same
code. The loop corners of the gears are read 3 dB below the largest gain in
band, while the specification's corner is read against the 10 MHz gain. In
this table the transistors' loop corner is within 1 % of the model's.
The model's 1 dB compression comes out up to 7 % below the transistors',
because a tanh stage compresses more gradually than the followers. Its
third-order products therefore follow from that fit alone and are no
transistor figure.

.. include:: tables/model_agreement.rst

Model records
~~~~~~~~~~~~~

``make model-temp`` runs the model bench at tt 1.8 V at -40, -10, 27, 55 and
85 C, so each card is fitted from transistor runs at its own temperature,
and then sweeps the model over vctrl in 97 points at 10 MHz. The table and
figure are from that target at commit 46e665e, with the chain extracted and
the other blocks from their schematics.

.. include:: tables/model_temp.rst

.. image:: figures/model_gain_temp.png

``make two-tone`` (same commit) fits a card at tt 27 C and drives the model with two tones
at 9 and 11 MHz, each of the amplitude in the first column, in normal mode at
maximum gain. The products at 7 and 13 MHz are read by one-bin DFTs over 1
to 3 us. The intercepts are extrapolated from each point at slopes 1 and 3.
In the weakly compressed region (0.2 to 0.4 mV per tone at the source) the
model gives an input intercept of about 3.7 to 3.8 mV peak per tone and an
output intercept of about 0.52 V peak. These are model figures only.

.. include:: tables/two_tone.rst

.. image:: figures/two_tone.png

Sequencer logic
---------------

The sequencer has its own testbench around the model (bench ``seq_bench``),
a reset test in Icarus (bench ``seq_reset``) and one script through the
stock OpenROAD flow (bench ``seq_flow``). All three run once, at the typical
corner, because logic has no process corner.

``seq_bench`` wires the co-simulated sequencer into ``storvga`` itself, with
the kit and2 clock gate and output buffers at transistor level, and puts the
model with its default parameters in place of the core. The defaults are the
model bench's fit at tt 27 C 1.8 V, rounded, from a run of that bench alone
on the circuit of commit 1cff48f with the chain extracted. The clock is 20 MHz
with 1 ns edges, and the inputs see a 0.25 mV tone at 10 MHz through 500 ohm
per side. Two transients of 41.4 us each run one full wake and then wakes cut
by en, or by rst_n, after every gated clock cycle from before the first
synchroniser edge to three cycles after ready. On the buffered nets at the
model's pins the bench checks that every edge of the wake table lands on its
own gated clock edge and within 5 ns of it, that the groups fall in the
order 1 to 4, that ready rises only once every fast group is below 10 % of
vdd, that gain and output common mode are settled after ready, and that
every output is below 10 % of vdd within 5 ns of en or rst_n falling and
stays there. A clear that waited for the next clock edge would arrive 15 ns
after the cut, and with en low the gated clock never comes. The expected
table is written into ``storvga/sequence.py`` from this datasheet, not read
from the RTL.

``seq_reset`` holds one sequencer in reset and another with en low, each
behind a clock gate, then wakes both and drops en, and counts the output bits
that are X or Z at 42 sampling points. ``GEAR_END`` is one flat vector with a
byte for each group, group 1 in the lowest byte, because Icarus reads no
array parameter.

``seq_flow`` takes the sequencer to a routed 50 um square on sky130hd
(``flow/``). The flow repairs and times it at the kit's ss -40 C 1.6 V and
ff -40 C 1.95 V views, the fastest the kit has, with a 0.1 ns hold margin.
Each corner is then timed alone on the parasitics extracted from the routed
layout, with 5 % early and late derates. The clock is 20 MHz with 0.2 ns
uncertainty, and the outputs must settle 10 ns before the next edge. The clear
from rst_n and en needs no hold check and must reach every flop within 10 ns,
because its release passes the synchroniser. The setup figure is set by that
bound. Clocked paths keep at least 37 ns.

The figures of the three benches stand with the rows logic_bench,
logic_reset, logic_route, logic_setup and logic_hold in the results table of
Performance.

Long Monte Carlo
----------------

``make monte-carlo`` runs op_offset with 1000 fixed seeds at every corner at vctrl = 0,
and the wake deck with 50 seeds at ss 85 C 1.6 V, the corner of its worst
offset error in the signoff run, and records spread and yield against the
limits. The table comes from the target's two ``signoff sim`` commands at
commit 26f3cc0, whose circuit is that of bdb1446, before the correction
range was cut at minimum gain (commit 050e385), with the chain
extracted and the other blocks from their schematics. The wake part ran on
two cores beside the offset part, and ``doc/tables.py`` wrote the table.

.. include:: tables/monte_carlo.rst

Every seed is within its limit. The residual offset keeps abs(mean) +
3 sigma within 6.8 mV at every corner (worst seed 9.25 mV at ff -40 C), and
the mode step within 3.4 mV. The wake rows hold every seed, at most 9.65 mV of
offset error and 0.276 dB of gain error. Their spread is wide, though: the
offset error's mean plus three sigma is 12.3 mV, so a larger draw can be
expected to show seeds beyond 10 mV although none of these 50 did.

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
passives) against its 60 dB budget. The target was not rerun after pair 0's
well was moved onto its tail. Scratch stb runs of three of these corners on
the circuit of commit 75a913f (chain extracted) read 33.63 and 44.02 deg at sf -40 C 1.6 V,
which stand in ``signoff/pending``, and a DC gain of 63.23 and 62.73 dB at
ff 85 C 1.6 V, which meets the budget (33.45 and 44.02 deg, 63.2 and 62.73 dB
on the circuit of commit 1cff48f). The target does not run fs 85 C 1.98 V, a crossing
that the ranges also allow; there the fast-mode offset loop is close to
oscillation, the normal-mode loop corner falls to a few kilohertz, and the
wake misses both wake limits. The
residual offset reads 0 mV because these runs carry no mismatch. The wake
deck is not part of this target. Scratch runs of it at ss 85 C 1.6 V with
low passives, with the reading from 2 to 2.6 us and the chain extracted,
read up to 42.94 mV over samples 1 to 15 (3 of 15 above the 10 mV wake
limit; 6.29 mV over samples 1 to 5) on the circuit of commit 75a913f, and
15.58 mV over samples 1 to 15 (4 of 15 above; 15.58 mV over samples 1 to 5)
on the circuit of commit 46ee32e. The follower copies changed every seed's
mismatch draw, and the worst seed of the new circuit is the one whose chain
needs the largest share of the correction range. The case stands in
``signoff/pending``.

.. include:: tables/crossed.rst

Wake at minimum and intermediate gain
-------------------------------------

The own row wake_gain_min runs the wake deck at vctrl = vdd at every locked
corner with five mismatch seeds and a 5 mV tone, and holds the gain 2 us
after en within 1 dB of the settled gain of the same instance. The 0.25 mV
tone of the maximum-gain rows would leave about 10 uV at the output there,
below the drift of the output's own offset. The table gives these runs from
the signoff run at commit fbbf86f (chain extracted). ``make wake-min`` adds
the same deck on nominal devices and was not rerun for this commit.

.. include:: tables/wake_min.rst

In normal mode at vctrl = vdd the offset loop has no correction range, so
the integrator no longer moves stage 1, and the vtri buffer's output gate is
held at vss while vlim rises, so vlim does not move after the wake. Over the
seeds the settled gain spreads from -15.5 to -34.0 dB, where it spread from
-15.4 to -51.3 dB before the range was cut. The gain error from 2 us after
en on is at most 0.055 dB and the offset error at most 0.019 mV at every
corner, because the boost pair goes off with the correction once it is cut.

Between maximum and minimum gain the rows wake_control_offset and
wake_control_gain run the wake deck with five seeds at ss -40 C 1.6 V at
vctrl = 1.3, 1.35, 1.4 and 1.425 V, and their typical rows at tt at 1.25,
1.3, 1.35 and 1.375 V, from about 30 dB of gain to the correction cut. The
tone is 5 mV at the source wherever the settled gain of the instance is
below 0 dB, and 0.25 mV elsewhere. ``make wake-control`` runs the same deck
over the same span at the other three corners and writes the table below
(run on the circuit of commit 18c94f0, chain extracted).

Two things slow the offset there. vlim rises only once the bias is up and
vtri cannot pass it, so vtri reaches its final level only 0.9 to 1.3 us
after en, and the fast loop nulls the offset at a gain that is not the
final one. Without the boost pair of the offset loop, the loop's speed also
falls with the chain's gain (the fast crossover is 2.24 MHz at vctrl = 0
and 71 kHz at 1.25 V at tt), so the loop left after vtri has settled could
not remove the rest. With the boost the offset error is within the limit
at tt and, in all but two seeds, at ss -40 C (results table), and the
offset error of the other corners is within 9.0 mV at every control in the
table below. At ss -40 C 1.35 V two seeds of five miss, because vtri
settles there last and the replica turns the boost on least at that corner,
so wake_control_offset stands in ``signoff/pending``.

Between the point where the loop loses its reach and the cut the settled
state is the integrator at its limit, which lowers the gain below its
minimum, while 2 us after en the integrator is still near its reset value.
The vtri path of the cut (Offset loop, block description) removes that
state once vtri is near vlim. In scratch signoff sim runs of the wake deck
on the circuit of commit 18c94f0 the gain error at ss -40 C 1.4 V fell from
18.01 dB to 1.83 dB (five seeds, three above 1 dB), at tt 1.35 V it read
1.46 dB (two of five above), and in the table below
the worst gain error at ss 85 C fell from 16.31 to 7.09 dB, at ff -40 C
1.375 V from 18.18 to 1.02 dB and at ff 85 C 1.3 V from 13.84 to 2.57 dB.
The gain still misses where the loop loses its reach further from vlim
than the cut comes, which is nearer vlim than the hot and fast corners
need (tt 1.3 V with up to 16.29 dB, ff -40 C 1.325 V, ss 85 C 1.3 V,
ff 85 C 1.25 V), and at ss -40 C
1.4 V, where vtri is still some 3 mV from its settled level 2 us after en.
At ff 85 C the switches also pass 0.4 to 2 uA of the tail between vlim and
the vctrl device's takeover. wake_gain_min read at most 0.344 dB at the
five corners in the same scratch runs. The rows that miss stand in
``signoff/pending`` (Design failures, "Gain between the loss of reach and
the cut").

.. include:: tables/wake_control.rst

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

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that the sign-off applies to a copy
of the sources before it reruns the named row at every corner that the row
names. The row must then fail.

.. list-table::
   :header-rows: 1

   * - Patch
     - Slip
     - Caught by
   * - ``replica_triode_body_on_vss.patch``
     - the replica triodes of ``vga_ctrl`` drawn outside their isolated p-well, bodies on vss
     - gain_window (``signoff/storvga.toml``)
   * - ``integrator_caps_halved.patch``
     - the integrator's Miller capacitors drawn 50 um long instead of 100 um
     - model_highpass, the model's loop corner (``signoff/storvga.toml``)
   * - ``ready_at_last_gear.patch``
     - ready compared with the last gear step instead of READY_AT
     - logic_bench (``signoff/storvga.toml``)
   * - ``pair_drains_crossed.patch``
     - the A quarters of every input pair wired to the other side's fold node in the layout
     - LVS of the chain (``signoff/vga_chain.toml``)

In the signoff run at commit fbbf86f every fault was caught. With the
replica triodes on vss, gmL (R || Rtri) of the worst stage reads 0.72 to 1.07
against 1.3 to 1.9. With the Miller capacitors halved, the model's loop corner
reads 64.0 to 114.3 kHz and misses the 100 kHz limit at ff -40 C and
ff 85 C (109.8 and 114.3 kHz), while its gain still agrees with the
transistors within 0.021 dB, because the model is fitted to the faulty
circuit. The margin is thin, and it rests on how the model's corner is read.
In a scratch run of the model bench on the faulty circuit at those two
corners (commit ab055fb, before pair 0's well moved onto its tail), the
transistors' own corner, read against the 10 MHz gain as the highpass row
reads it, was 97.7 and 96.2 kHz, under the limit; it was not rerun on this
circuit. The model takes its corner 3 dB below the largest
gain in band, which lies above the 10 MHz gain there. With ready compared with the last gear step, the sequencer bench
counts 28 failed checks.

``fast_groups_low.patch`` is not a sign-off fault. ``make wake-checks``
applies it to show that the wake rows can fail (Delayed tone and fast mode
tied low).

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
   Stages 3 and 4 have four copies of the follower and of its source (mf =
   4), at the same current density, because at minimum gain the followers'
   threshold mismatch reaches the output almost undivided; at one copy
   those of stages 3 and 4 gave most of the offset at vctrl = vdd.

Gain chain (``vga_chain``)
   A transmission-gate mute across the stage 1 gates and four stages at
   k = 1, 0.7, 0.5 and 0.5, with 1, 1, 4 and 4 follower copies and triodes of 16, 17, 20.5 and 20.5 um per unit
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
   0.5 pF and 1.15 pF. A comparator holds the buffer's output gate at vss
   in power-down and once vctrl is well above vlim, in series with a device
   gated by vctrl. The gate sits there in any case once vtri is clipped at
   vlim, so at minimum gain it has no slew to make while vlim rises at wake.
   The comparator's built-in offset keeps its output below 0.2 V up to
   25 mV above vlim, where the buffer may still regulate (scratch DC sweeps
   at the five corners on the circuit of commit a7e5059, vga_ctrl from its
   schematic).

Offset loop (``vga_dcoc``)
   A two-stage Miller integrator. The first stage is a PMOS pair degenerated
   by two 1.8 Mohm res_high_po halves around one tail, with four groups of
   copies (29, 12, 5 and 3 units) that join through switches at their gates
   and drains in fast mode, and shared cascoded NMOS loads with a
   current-mode CMFB. The pair's n-well sits on the tail node. On its
   sources, the gate-to-well capacitance of the weakly inverted pair would
   store the fast loop's approach behind the degeneration and return it
   after the groups drop. With the body effect, 1.8 Mohm gives about the
   normal-mode transconductance that 2.2 Mohm gave with the well on the
   sources. While gear 1 is on, a switch joins the tail node to group 1's
   tail, which charges the pair's well capacitance within the fast window.
   The tail node then sits 40 to 110 mV above its own level and returns
   over about 5 us, which moves the output offset by about 0.5 mV at most
   (second review of pair 0's well: operating points at 13 corners on
   nominal devices and wakes of five seeds to 6.2 us, chain extracted).
   The fast loop's crossover falls with the chain's gain, so while gear 4 is
   on a boost pair joins the first stage: an undegenerated pfet_01v8_lvt
   pair in weak inversion on the integrator inputs, its n-well on vdd. Its
   tail is twelve times the current of a replica of half a stage 1 triode,
   an nfet_01v8 gated by vtri with its source on a diode at the level of the
   stage 1 load gates, less about 4 uA, so it is off at maximum gain and
   grows as the triodes turn on. A vbp_gm source caps it near minimum gain,
   and two long nfet sinks fed by a copy of the same tail take it back out
   of the first-stage drains, so the first stage's common mode stays where
   the load-gate kick expects it. The pair's gates join the outputs through
   switches only while gear 4 is on, as the copy groups' gates do. With the boost, the fast loop's crossover is
   0.25 to 1.1 MHz at ss -40 C 1.6 V from 1.25 to 1.35 V and 0.25 to 2 MHz
   at tt from 1.2 to 1.275 V, against 0.035 to 1.0 and 0.025 to 0.4 MHz
   without it. Its phase margin is at least 54.2 deg at every control at
   the five corners, the figure at ss -40 C and vctrl = 0, and at least
   55.1 deg between 1.1 and 1.4 V (scratch copy of the stb bench breaking
   the loop at 0 V and at 1.1 to 1.4 V in 25 to 50 mV steps, nominal
   devices, schematics, circuit of commit 9e612d4, before the gate switches
   and the longer sinks). In normal mode and at maximum gain the pair
   carries no current. The replica draws about 40 uA at tt at every
   control. At intermediate controls the step between the fast-mode and the
   normal-mode offset grows, because the boost pair sets the fast-mode null
   there: 5.00 mV (abs(mean) + 3 sigma of 20 seeds at ss -40 C 1.6 V and
   1.3 V) against 3.51 mV without it (op_offset). A low-Vgs nfet_01v8_lvt second stage with 10 pF Miller
   capacitors and nulling resistors drives a degenerated PMOS transconductor,
   biased from the constant-gm core, which returns the correction current
   into the stage 1 load gates. Switches between vdd and the sources of its
   tails cut the tail current, steered by a pair on a small tail. Its vlim
   device compares against two devices. One on vctrl, a quarter of its
   W/L and enabled once gear 1 has dropped, takes the tail over once vctrl
   is some 110 to 140 mV above vlim and steers it hard from there to vdd.
   One on vtri, of equal size and enabled once gear 4 has dropped, opens
   the switches once vtri is within some 10 to 45 mV of vlim at ss -40 C,
   depending on the seed, through a band where the tail is partly on,
   because the pull-up carries 0.6 to 0.7 of the steering tail (scratch
   operating points and DC sweeps of vctrl, one to 50 seeds at ss -40 C
   and ff 85 C, second review of the cut). Between vlim and the takeover
   of the vctrl device at ff 85 C the switches pass 0.4 to 2 uA of about
   70 uA. Near vlim the chain moves the output too little for the
   correction to null a mismatched instance, so without the cut the
   integrator would wind to its limit over milliseconds, and its whole
   correction current would lower the gain by up to 18 dB below that of the
   same instance with the correction cut, while a wake leaves the
   integrator near its reset value. With the correction cut the output
   offset is that of the chain and the output stage uncorrected, which the
   follower copies of stages 3 and 4 keep within the offset limit
   (offset_control in the results table, and 29.68 mV at 1.375 V on this
   circuit in the op_offset runs of .ci/run at commit 18c94f0, chain
   extracted). The vtri path must not cut any earlier, because the uncorrected offset at ss -40 C is 33.4 mV at
   1.375 V and 45.6 mV at 1.3625 V (abs(mean) + 3 sigma of 50 seeds; this
   and the 18 dB above from scratch operating points on the circuit of
   commit 841172e, chain extracted, Design failures, "Gain between the loss
   of reach and the cut"). The hot and fast corners lose the loop's reach further from vlim (about
   45 mV at tt and 50 mV or more at ss 85 C and ff 85 C), so instances
   there can still wind up short of the cut (Wake at minimum and
   intermediate gain). The vtri path is enabled only after gear 4, because
   vtri rides on vlim while vlim rises at wake and would otherwise cut the
   fast loop at intermediate controls. Below the cut the offset 2 us after
   en misses where vtri settles late in the fast window (Wake at minimum
   and intermediate gain). The second stage's common mode is sensed at the
   midpoint of the transconductor's degeneration. While mute is high the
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
   rst_n falls. It is co-simulated through d_cosim with Verilator in every
   bench except the power bench, which runs the netlist of the flow's
   synthesis step as 52 kit cells at transistor level (``make sequencer``).

Layout and area
---------------

The chain is drawn by ``layout/vga_chain.tcl`` (``make layout``) with the
kit's device generators. Every stage has an ABBA common-centroid input pair
with dummies, loads and triodes interleaved, and the two halves mirrored about
one axis. Triodes and followers sit in isolated p-wells inside deep n-well,
with substrate and well ties. ``signoff run signoff/vga_chain.toml`` at commit
fbbf86f passes DRC, LVS, extraction, the layout fault and the chain's own
gain row (41.1 to 42.9 dB extracted, at least 36 dB) and reports an area of
34,541 um2.

.. image:: figures/chain_layout.png

The other blocks are not drawn. ``make area`` estimates them from the
device footprint of their schematic netlists (gate width times gate length
plus the diffusion beside it, resistor body plus contact heads) at the
chain's own ratio of drawn area to device footprint, with MIM capacitors
counted once at their drawn size, and takes the sequencer from the Liberty
area of its 52 kit cells. It reads the chain's area from the report of
``signoff run signoff/vga_chain.toml`` at commit fbbf86f. The estimate
leaves out the top-level wiring between the blocks.

.. include:: tables/area.rst
