# storvga

storvga is a power-gated baseband variable-gain amplifier hard macro for the
receive path of a low-power radio, built in SKY130 for a 1.6 to 1.98 V supply
and -40 to 85 C. It sits between the downconversion mixer and the ADC and is
switched off between receive slots. Four DC-coupled modified Cherry-Hooper
stages give about 42 dB of gain at vctrl = 0 V and fall well below 6 dB at
vctrl = vdd, a source-follower output stage drives 0.5 pF per side, a gm-C
integrator pulls the offset back out at the first stage, and a small
sequencer brings the macro up from power-down in about 1.5 us.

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

Figures come from `signoff run signoff/storvga.toml` at commit @@COMMIT@@.
Rows that involve the gain chain use its extracted netlist (marked
extracted); the offset, noise and wake rows are taken on the same run and are
marked as the run reports them. No figure comes from the model yet. The worst
corner is the one that sets the figure.

@@RESULTS@@

The stage margin is derived from the closed-loop peaking of each stage
through the two-pole relation. A response with no peaking reads 65.5 deg,
so that figure is a lower bound. Everything that is not met or not built
stands in `signoff/pending` with its reason and best figure, and `make test`
prints it. The power-down figure leaves out the leakage of the sequencer's
flops, which are co-simulated; the power bench prints their Liberty estimate
beside it.

The chain alone (`signoff run signoff/vga_chain.toml`, same commit) passes
DRC, LVS and extraction, meets its gain row at @@CHAINGAIN@@ extracted and
covers 32,540 um2.

## Building and testing

The machine needs ngspice (with d_cosim and vlnggen), xschem, Magic,
Verilator, Python 3 with numpy, pytest and matplotlib, the SKY130 PDK under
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
| `make layout` | draws the chain in Magic into `build/layout/vga_chain.gds` |
| `make layout-plot` | redraws `doc/figures/chain_layout.png` (needs the klayout Python module) |
| `make crossed` | each block's shortest bench at eight crossed corners, into `doc/tables/crossed.rst` |
| `make wake-min` | the wake deck at vctrl = vdd at every corner, into `doc/tables/wake_min.rst` |
| `make plots` | redraws the figures in `doc/figures/` from the last signoff run |

| folder | contents |
|---|---|
| `xschem/` | leaf cells: `vga_stage` (with its symbol), `vga_chain`, `vga_bias`, `vga_ctrl`, `vga_dcoc`, `vga_outbuf` |
| `layout/` | the Magic script that draws `vga_chain` |
| `spice/` | `storvga_core` (the five leaf blocks) and `storvga` (core, clock gate, sequencer buffers) |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, their fixtures, the shared bench setup and the Python measurements that follow them |
| `storvga/` | measurement code, tested in `tests/` |
| `signoff/` | configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes, the record tables and the scripts that draw the figures |
| `tests/` | measurement and fixture tests, and the planted faults in `tests/faults/` |
