storvga power: vdd current in power-down with the clock running, then awake at maximum gain
.include $ROOT/spice/storvga.spice
.include $ROOT/spice/storvga_core.spice
* the synthesised sequencer in kit cells (make sequencer)
.include $ROOT/build/sequencer/storvga_sequencer.spice

* at the default trtol the sequencer's flops lost their state between clock edges at ff 85 C and
* ready never rose there; the cause is taken to be numerical (the kit's cell netlists give no
* junction areas), not proven
.option trtol=1

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vc vctrl 0 0

vclk clk 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
ven en 0 pwl(0 0 3u 0 3.001u {vdd})

vsp sp 0 0.9
vsn sn 0 0.9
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
save vdd vdd#branch vref#branch ready
tran 0.5n 6u
meas tran ipd avg i(vdd) from=1u to=3u
meas tran ion avg i(vdd) from=5u to=6u
meas tran ready_at when v(ready) = 0.9 rise=1
let pd_ua = -ipd * 1e6
let ready_us = (ready_at - 3e-6) * 1e6
echo ready_us = $&ready_us

* the active window must lie after ready, or a macro that never woke would pass
let late = ready_at gt 4.9e-6
let active_mw = (-ion + 20e-6) * v(vdd)[0] * 1e3 + 1e3 * late
echo pd_ua = $&pd_ua
echo active_mw = $&active_mw
.endc
.end
