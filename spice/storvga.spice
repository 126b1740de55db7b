* storvga macro with its clock gate and sequencer output buffers
* The sequencer sits outside this netlist. It takes clk_gated and returns seq_bias_en,
* seq_fast1 to seq_fast4, seq_mute and seq_ready.

.subckt storvga inp inn outp outn vctrl iref clk en clk_gated seq_bias_en seq_fast1 seq_fast2 seq_fast3 seq_fast4
+ seq_mute seq_ready ready vdd vss

xcore inp inn outp outn vctrl iref bias_en fast1 fast2 fast3 fast4 mute vdd vss storvga_core

* clock gate
xgate clk en vss vss vdd vdd clk_gated sky130_fd_sc_hd__and2_1 $ smallest and2, fourteen flop clock pins load it

* sequencer outputs
xbias_en seq_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_4 $ reaches all four blocks, up to 0.4 pF with its wire
xfast1 seq_fast1 vss vss vdd vdd fast1 sky130_fd_sc_hd__buf_2 $ one group of integrator switches and its kick capacitor, under 0.3 pF
xfast2 seq_fast2 vss vss vdd vdd fast2 sky130_fd_sc_hd__buf_2 $ one group of integrator switches and its kick capacitor, under 0.3 pF
xfast3 seq_fast3 vss vss vdd vdd fast3 sky130_fd_sc_hd__buf_2 $ one group of integrator switches and its kick capacitor, under 0.3 pF
xfast4 seq_fast4 vss vss vdd vdd fast4 sky130_fd_sc_hd__buf_2 $ one group of integrator switches and the largest kick capacitor, about 0.45 pF
xmute seq_mute vss vss vdd vdd mute sky130_fd_sc_hd__buf_2 $ two mute switches at the stage 1 gates
xready seq_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2 $ short run to the macro pin

* estimated wire loads
cbias_en bias_en vss 100f $ runs the length of the core
cfast1 fast1 vss 30f
cfast2 fast2 vss 30f
cfast3 fast3 vss 30f
cfast4 fast4 vss 30f
cmute mute vss 30f
cready ready vss 20f

.ends storvga
