# storvga

storvga is a power-gated baseband variable-gain amplifier hard macro for the
receive path of a low-power radio, built in SKY130 for a 1.6 to 1.98 V supply
and -40 to 85 C. It sits between the downconversion mixer and the ADC and is
switched off between receive slots. Four DC-coupled modified Cherry-Hooper
stages give about 42 dB of gain at vctrl = 0 V and fall well below 6 dB at
vctrl = vdd, a source-follower output stage drives 0.5 pF per side, a gm-C
integrator pulls the offset back out at the first stage, and a small
sequencer brings the macro up from power-down in about 1.6 us.

```
 inp/inn -->[mute]--> [stage 1] --> [stage 2] --> [stage 3] --> [stage 4] --> [output SF] --> outp/outn
 0.9 V CM               ^   k = 1      0.7          0.5          0.5                |      0.5 pF
                        +---- correction current <-- [gm-C integrator, normal + 4 fast groups] <+
 vctrl --> [gain control: replica limit vlim, buffer] --> vtri --> triode nfet_01v8 in every stage
 iref 20 uA --> [bias: reference mirrors, constant-gm core with start-up, power-down clamps]
 clk --[and2]--> clk_gated ; rst_n, en --> [sequencer] --> bias_en, fast1..4, mute --> core ; ready
```

Each stage folds the current of an NMOS input pair into the gate of an NMOS
shunt-feedback load. The gain element between load drain and load gate is a
res_high_po resistor in parallel with an nfet_01v8 triode device whose body
sits on its source in an isolated p-well. A small loop in every stage holds the
load gate and drain at the same DC level, so the element carries no DC current
at any gain. Every current that sets a stage gain comes from a constant-gm core
whose resistor is res_high_po too, and a replica of one stage limits the
triode gate, so the gain range holds over process, temperature and resistor
corners. The chain is drawn in Magic and simulated from its extracted
netlist. The design is described in `doc/datasheet.rst`, its review in
`doc/design_review.rst` and the failures met on the way in `doc/failures.rst`.

## Results

Figures come from `signoff run signoff/storvga.toml` at commit fbbf86f, the
run that `make test` makes. Rows whose bench contains the gain chain use its
extracted netlist, with bias, gain control, offset loop and output stage from
their schematics; signoff's netlist column says "extracted" for those runs.
model_gain and model_highpass are figures of the Verilog-A model, fitted at
each corner from transistor runs of the same bench. The table gives each
row's worst figure and where it occurs; `doc/datasheet.rst` gives every
corner.

| row | limit | worst | where | status | basis |
|---|---|---|---|---|---|
| gain_max | >= 36 dB | 41.22 dB | ss_m40C_1v60 | met | chain extracted |
| gain_min | <= 6 dB | -16.15 dB | ss_m40C_1v60 | met | chain extracted |
| gain_monotonic | >= -0.01 dB | 0 dB | tt_027C_1v80 | met | chain extracted |
| bandwidth | >= 120 MHz | 172 MHz | ss_085C_1v60 | met | chain extracted |
| highpass | <= 100 kHz | 55.7 kHz | ff_085C_1v98 | met | chain extracted |
| noise | <= 15 nV/rtHz | 12.8 nV/rtHz | ss_085C_1v60 | met | chain extracted |
| offset | -30 to 30 mV | 5.787 mV | ss_m40C_1v60, 3sigma of 50 samples | met | chain extracted |
| wake_gain | <= 1 dB | 0.106 dB | ff_m40C_1v98 sample 1 | met | chain extracted |
| wake_offset | <= 10 mV | 4.053 mV | ss_m40C_1v60 sample 3 | met | chain extracted |
| bias_startup | <= 500 ns | 406.9 ns | ff_085C_1v98 | met | schematic |
| function_typical | >= 36 dB | 42.99 dB | tt_027C_1v80 | met | chain extracted |
| function | >= 36 dB | 41.2 dB | ss_m40C_1v60 | met | chain extracted |
| power_active | <= 8 mW | 6.998 mW | tt_027C_1v80 | met | chain extracted |
| pd_current | <= 1 uA | 0.0033 uA | tt_027C_1v80 | met | chain extracted |
| stage_stability | >= 45 deg | 65.53 deg | tt_027C_1v80 | met | chain extracted |
| loop_stability | >= 45 deg | 54.07 deg | ss_m40C_1v60 | met | chain extracted |
| cmfb_stability | >= 45 deg | 46.86 deg | ss_m40C_1v60 | met | chain extracted |
| model_gain | <= 1 dB | 0.0209 dB | ss_085C_1v60 | met | model, fitted to chain extracted |
| logic_bench | <= 0 | 0 | tt_027C_1v80 | met | model with kit cells |
| logic_reset | <= 0 | 0 | tt_027C_1v80 | met | RTL, Icarus |
| logic_route | <= 0 | 0 | tt_027C_1v80 | met | routed layout |
| logic_setup | >= 0 ns | 9.362 ns | tt_027C_1v80 | met | routed layout |
| logic_hold | >= 0 ns | 0.0949 ns | tt_027C_1v80 | met | routed layout |
| p1db | >= 0.4 Vppd | 0.2519 Vppd | ss_m40C_1v60 vdd=1.6 | missed, stretch | chain extracted |
| pd_current_fast_hot | <= 5 uA | 0.2942 uA | ff_085C_1v98 | met, stretch | chain extracted |
| gain_window | 1.3 to 1.9 | 1.498 | ff_085C_1v98 | met | chain extracted |
| ctrl_stability | >= 45 deg | 53.8 deg | ff_m40C_1v98 | met | chain extracted |
| offset_corners | -30 to 30 mV | 7.044 mV | ff_m40C_1v98, 3sigma of 50 samples | met | chain extracted |
| offset_control | -30 to 30 mV | -23.29 mV | ss_m40C_1v60 vctrl_v=1.475, 3sigma of 50 samples | met | chain extracted |
| mode_step | -5 to 5 mV | -3.83 mV | ff_085C_1v98, 3sigma of 50 samples | met | chain extracted |
| wake_offset_seeds | <= 10 mV | 9.19 mV | ss_085C_1v60 sample 12 | met | chain extracted |
| wake_offset_spread | -10 to 10 mV | -8.371 mV | ss_085C_1v60, 3sigma of 20 samples | met | chain extracted |
| wake_offset_mixer | <= 10 mV | 13.92 mV | ss_m40C_1v60 ftone=2.0173meg srcos=2m sample 3 | missed | chain extracted |
| wake_offset_range | <= 10 mV | 308.9 mV | ff_085C_1v98 ftone=2.0173meg srcos=-28m | missed | chain extracted |
| wake_gain_min | <= 1 dB | 0.0546 dB | ss_085C_1v60 control=1 tone=5m sample 3 | met | chain extracted |
| wake_control_offset | <= 10 mV | 11.67 mV | ss_m40C_1v60 tone_low=5m vctrl_v=1.35 sample 1 | missed | chain extracted |
| wake_control_gain | <= 1 dB | 18.01 dB | ss_m40C_1v60 tone_low=5m vctrl_v=1.4 sample 3 | missed | chain extracted |
| wake_control_offset_tt | <= 10 mV | 7.387 mV | tt_027C_1v80 tone_low=5m vctrl_v=1.3 sample 4 | met | chain extracted |
| wake_control_gain_tt | <= 1 dB | 20.66 dB | tt_027C_1v80 tone_low=5m vctrl_v=1.375 sample 5 | missed | chain extracted |
| model_highpass | <= 100 kHz | 55.25 kHz | ff_085C_1v98 | met | model, fitted to chain extracted |

The model's figures are compared with transistors in the datasheet. The
specification's offset row and offset_corners and mode_step read the
operating point at vctrl = 0; offset_control holds the same limit at
ss -40 C 1.6 V at every control from 1.2 V to vdd in 25 mV steps. The
stage margin is derived from the closed-loop peaking of each stage through
the two-pole relation; a response with no peaking reads 65.5 deg, so that
figure is a lower bound. The power bench runs the synthesised sequencer as
kit cells at transistor level, so the power-down figures include its flops.
The stretch row p1db misses at three corners and gates nothing. The own rows
wake_offset_mixer and wake_offset_range miss after three or more recorded
attempts each. Three of the four wake_control rows, which hold the wake at
intermediate controls at ss -40 C 1.6 V and tt, miss too: the offset in two
seeds at ss -40 C and the gain near the correction cut (datasheet, "Wake at
minimum and intermediate gain"). All of them stand in `signoff/pending`
with their best figures, which `make test` prints, together with the
crossed-corner cases that are still open. The records too long for CI (long Monte Carlo, the model over
temperature and its two-tone test, crossed corners, the minimum-gain,
intermediate-control and delayed-tone wakes) are make targets, recorded in the datasheet.

The chain alone (`signoff run signoff/vga_chain.toml`, same commit) passes
DRC, LVS, extraction and its layout fault, meets its gain row at 41.1 to
42.9 dB extracted and covers 34,541 um2. The whole macro is estimated at
about 0.18 mm2 (`make area`).

## Building and testing

The machine needs ngspice (with d_cosim and vlnggen), xschem, Magic,
Verilator, Icarus Verilog, Yosys (with read_slang), OpenROAD and
OpenROAD-flow-scripts (under `FLOW_HOME`, by default `/opt/orfs/flow`),
OpenVAF, Python 3.11 or later with numpy, scipy, pytest and matplotlib, the SKY130 PDK under
`PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. While rows or parts stand in `signoff/pending`, the verdict of
`signoff/storvga.toml` is not a pass.

On a fresh machine:

    make sim     # the whole macro waking from power-down at tt on nominal devices, with its waveform
    make test    # pytest, the pending list, then signoff run on both configurations

`make sim` fails only when the simulation itself fails; `make test` is the
gate. Other targets:

| target | what it does |
|---|---|
| `make sequencer` | synthesises the sequencer through the flow's synthesis step into kit cells, `build/sequencer/storvga_sequencer.spice` (part of every build) |
| `make layout` | draws the chain in Magic into `build/layout/vga_chain.gds` |
| `make layout-plot` | redraws `doc/figures/chain_layout.png` (needs the klayout Python module) |
| `make crossed` | each block's shortest bench at eight crossed corners, into `doc/tables/crossed.rst` |
| `make wake-min` | the wake deck at vctrl = vdd at every corner, into `doc/tables/wake_min.rst` |
| `make wake-control` | the wake deck with five seeds from about 30 dB of gain to past the correction cut at ss 85 C 1.6 V, ff -40 C 1.98 V and ff 85 C 1.98 V, into `doc/tables/wake_control.rst` |
| `make wake-checks` | the locked wake rows with the tone delayed by a quarter period at every corner, and the wake at tt with the fast groups tied low in a patched copy, into `doc/tables/wake_delay.rst` and `doc/tables/wake_fast_low.rst` |
| `make monte-carlo` | op_offset with 1000 seeds at every corner and the wake deck with 50 seeds at ss 85 C 1.6 V, into `doc/tables/monte_carlo.rst` |
| `make model-temp` | the model bench at tt over -40 to 85 C and the model's control sweep on each card, into `doc/tables/model_temp.rst` and `doc/figures/model_gain_temp.png` |
| `make two-tone` | the model's two-tone test at tt on a card fitted there, into `doc/tables/two_tone.rst` and `doc/figures/two_tone.png` |
| `make results` | the results table of the datasheet from the last signoff run, `doc/tables/results.rst` |
| `make area` | the area estimate of the macro, `doc/tables/area.rst`, from the chain's last sign-off report |
| `make plots` | redraws the figures in `doc/figures/` from the last signoff run |

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vga_stage` (with its symbol), `vga_chain`, `vga_bias`, `vga_ctrl`, `vga_dcoc`, `vga_outbuf` |
| `layout/` | the Magic script that draws `vga_chain` |
| `spice/` | `storvga_core` (the five leaf blocks) and `storvga` (core, clock gate, sequencer buffers) |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `veriloga/` | the Verilog-A model of the core |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, and the script that routes and times it |
| `benches/` | ngspice decks, their fixtures, the shared bench setup, the Python measurements that follow them, the model bench, the sequencer's testbench and its reset testbench |
| `storvga/` | measurement, model-fitting and record code and the writer of the sequencer's SPICE netlist, tested in `tests/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the record tables and the scripts that draw the figures |
| `tests/` | measurement and fixture tests, and the planted faults in `tests/faults/` |
