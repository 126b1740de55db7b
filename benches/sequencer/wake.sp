storvga sequencer bench: clock gate, co-simulated sequencer and output buffers around the core model
.control
pre_osdi $MODEL_OSDI
.endc
.include $ROOT/spice/storvga.spice
.include sequencer.spice

* the model at its defaults in place of the core
.model vga storvga_model
.subckt storvga_core inp inn outp outn vctrl iref bias_en fast1 fast2 fast3 fast4 mute vdd vss
nvga inp inn outp outn vctrl iref bias_en fast1 fast2 fast3 fast4 mute vdd vss vga
.ends storvga_core

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vc vctrl 0 0

vclk clk 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vrst rst_n 0 pwl($RST_N)
ven en 0 pwl($EN)

* 0.25 mV differential tone at 10 MHz, 500 ohm per side
bsp sp 0 v = 0.9 + 0.125m * sin(2 * pi * 10e6 * time)
bsn sn 0 v = 0.9 - 0.125m * sin(2 * pi * 10e6 * time)
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vctrl iref clk en clk_gated seq_bias_en seq_fast1 seq_fast2 seq_fast3 seq_fast4
+ seq_mute seq_ready ready vdd 0 storvga
clp outp 0 0.5p
cln outn 0 0.5p
cready ready 0 50f
xseq clk_gated rst_n en seq_bias_en seq_fast1 seq_fast2 seq_fast3 seq_fast4 seq_mute seq_ready vdd 0 storvga_sequencer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en rst_n clk_gated xdut.bias_en xdut.fast1 xdut.fast2 xdut.fast3 xdut.fast4 xdut.mute ready sp sn outp outn
tran 0.1n $STOP 0 1n
wrdata waves.txt en rst_n clk_gated xdut.bias_en xdut.fast1 xdut.fast2 xdut.fast3 xdut.fast4 xdut.mute ready sp sn outp outn
.endc
.end
