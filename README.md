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

Figures come from `signoff run signoff/storvga.toml` at commit 3ee87c3.
Rows whose bench contains the gain chain use its extracted netlist, with
bias, gain control, offset loop and output stage from their schematics
(marked "chain extracted"); the others are schematic simulations. No figure
comes from the model yet. The worst corner is the one that sets the figure.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| gain_max | >= 36 dB | 41.1 dB (41.1 to 43.0) | ss_m40C_1v60 | met, chain extracted |
| gain_min | <= 6 dB | -16.4 dB (-32.7 to -16.4) | ss_m40C_1v60 | met, chain extracted |
| gain_monotonic | >= -0.01 dB | -0.0009 dB | ss_m40C_1v60 | met, chain extracted |
| bandwidth | >= 120 MHz | 160 MHz (160 to 221) | ss_085C_1v60 | met, chain extracted |
| highpass | <= 100 kHz | 50.4 kHz (29.5 to 50.4) | ff_m40C_1v98 | met, chain extracted |
| noise | <= 15 nV/rtHz | 12.8 nV/rtHz (9.1 to 12.8) | ss_085C_1v60 | met, chain extracted |
| offset | within 30 mV, \|mean\| + 3 sigma, 50 seeds | 6.16 mV | ss_m40C_1v60 | met, chain extracted |
| wake_gain | <= 1 dB, 5 seeds | 0.364 dB | ss_m40C_1v60 | met, chain extracted |
| wake_offset | <= 10 mV, 5 seeds | 8.63 mV | ss_085C_1v60 | met, chain extracted |
| bias_startup | <= 500 ns | 407 ns (243 to 407) | ff_085C_1v98 | met, schematic |
| function_typical | >= 36 dB | 43.0 dB | tt_027C_1v80 | met, chain extracted |
| function | >= 36 dB | 40.8 dB (40.8 to 43.0) | ss_m40C_1v60 | met, chain extracted |
| power_active | <= 8 mW | 6.37 mW | tt_027C_1v80 | met, chain extracted |
| pd_current | <= 1 uA | 0.0023 uA | tt_027C_1v80 | met, chain extracted |
| stage_stability | >= 45 deg | 65.5 deg, an estimate from peaking | every corner | met, chain extracted |
| loop_stability | >= 45 deg | 52.7 deg (52.7 to 72.4) | ss_m40C_1v60 | met, chain extracted |
| cmfb_stability | >= 45 deg | 47.0 deg (47.0 to 61.2) | ss_m40C_1v60 | met, chain extracted |
| model_gain | <= 1 dB | no model yet | | pending |
| logic_bench | 0 | not built yet | | pending |
| logic_reset | 0 | built after that commit | | see below |
| logic_route, logic_setup, logic_hold | 0, >= 0 ns | built after that commit | | see below |
| p1db (stretch) | >= 0.4 Vppd at 1.6 V | 0.25 Vppd (0.25 to 0.44) | ss_m40C_1v60 | missed, gates nothing |
| pd_current_fast_hot (stretch) | <= 5 uA | 0.25 uA | ff_085C_1v98 | met |
| gain_window (own) | 1.3 to 1.9 | 1.49 (1.49 to 1.65) | ff_085C_1v98 | met, chain extracted |
| ctrl_stability (own) | >= 45 deg | 59.4 deg | ff_m40C_1v98 | met, chain extracted |
| offset_corners (own) | within 30 mV, \|mean\| + 3 sigma, 50 seeds | 7.45 mV | ff_m40C_1v98 | met, chain extracted |
| mode_step (own) | within 5 mV, \|mean\| + 3 sigma, 50 seeds | 3.74 mV | ff_m40C_1v98 | met, chain extracted |
| wake_offset_mixer (own) | <= 10 mV with 2 mV at the source, 5 seeds | 14.97 mV | ss_m40C_1v60 | pending |
| wake_offset_range (own) | <= 10 mV with 28 mV at the source | 303.9 mV | ff_085C_1v98 | pending |

The stage margin is derived from the closed-loop peaking of each stage
through the two-pole relation. A response with no peaking reads 65.5 deg,
so that figure is a lower bound. Everything that is not met or not built
stands in `signoff/pending` with its reason and best figure, and `make test`
prints it. The power-down figures in the table leave out the sequencer's
leakage, because it was co-simulated at that commit.

The sequencer's own rows and the power bench with the synthesised sequencer
were run later, each bench alone with `signoff sim`:

| row | limit | figure | where | status |
|---|---|---|---|---|
| logic_reset | 0 | 0 unknown outputs | Icarus | met |
| logic_route | 0 | 0 violations | routed by the stock OpenROAD flow | met |
| logic_setup | >= 0 ns | 9.36 ns | ss -40 C 1.6 V and ff -40 C 1.95 V Liberty, 5% derate | met |
| logic_hold | >= 0 ns | 0.095 ns | the same | met |
| pd_current | <= 1 uA | 0.0031 uA | tt_027C_1v80, sequencer in kit cells | met |
| power_active | <= 8 mW | 6.38 mW | tt_027C_1v80, sequencer in kit cells | met |
| pd_current_fast_hot (stretch) | <= 5 uA | 0.26 uA | ff_085C_1v98, sequencer in kit cells | met |

The chain alone (`signoff run signoff/vga_chain.toml`, same commit) passes
DRC, LVS and extraction, meets its gain row at 41.1 to 42.9 dB extracted and
covers 32,540 um2.

## Building and testing

The machine needs ngspice (with d_cosim and vlnggen), xschem, Magic,
Verilator, Icarus Verilog, Yosys (with read_slang), OpenROAD and
OpenROAD-flow-scripts (under `FLOW_HOME`, by default `/opt/orfs/flow`),
Python 3.11 or later with numpy, pytest and matplotlib, the SKY130 PDK under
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
| `make wake-checks` | the locked wake rows with the tone delayed by a quarter period at every corner, and the wake at tt with the fast groups tied low in a patched copy, into `doc/tables/wake_delay.rst` and `doc/tables/wake_fast_low.rst` |
| `make plots` | redraws the figures in `doc/figures/` from the last signoff run |

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vga_stage` (with its symbol), `vga_chain`, `vga_bias`, `vga_ctrl`, `vga_dcoc`, `vga_outbuf` |
| `layout/` | the Magic script that draws `vga_chain` |
| `spice/` | `storvga_core` (the five leaf blocks) and `storvga` (core, clock gate, sequencer buffers) |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, and the script that routes and times it |
| `benches/` | ngspice decks, their fixtures, the shared bench setup, the Python measurements that follow them and the sequencer's reset testbench |
| `storvga/` | measurement code and the writer of the sequencer's SPICE netlist, tested in `tests/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the record tables and the scripts that draw the figures |
| `tests/` | measurement and fixture tests, and the planted faults in `tests/faults/` |
