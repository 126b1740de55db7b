storvga wake: whole macro and sequencer from power-down, tone throughout
.include $ROOT/spice/storvga.spice
.include $ROOT/spice/storvga_core.spice
.include $ROOT/benches/fixtures/sequencer.spice

* awake = 1 drives the core's control pins to the awake state from the bench,
* awake = 0 hands them to the sequencer
.param awake = 1
.param ten = 200n
.param tone = 0.25m
.param ftone = 10meg
.param phase = 0
.param srcos = 0
.param control = 0
.param vctrl_v = 0
* tone used instead where the settled gain of the instance is below 0 dB, 0 for none
.param tone_low = 0

* read back by the post
.csparam enable_s = {ten}
.csparam tone_hz = {ftone}
.csparam tone_low_v = {tone_low}
.csparam tone_v = {tone}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
* control as a share of the supply plus vctrl_v volts, both 0 for maximum gain
vc vctrl 0 {control * vdd + vctrl_v}

vclk clk 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})

* differential tone (phase in degrees) and mixer offset at the source, 500 ohm per side
bsp tp 0 v = 0.9 + 0.5 * {srcos} + 0.5 * {tone} * sin(2 * pi * ftone * time + pi * {phase} / 180)
bsn tn 0 v = 0.9 - 0.5 * {srcos} - 0.5 * {tone} * sin(2 * pi * ftone * time + pi * {phase} / 180)
vsp sp tp dc 0 ac 0.5
vsn sn tn dc 0 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vctrl iref clk en clk_gated seq_bias_en seq_fast1 seq_fast2 seq_fast3 seq_fast4
+ seq_mute seq_ready ready vdd 0 storvga
clp outp 0 0.5p
cln outn 0 0.5p
cready ready 0 50f

xseq clk_gated rst_n en bias_en_s fast1_s fast2_s fast3_s fast4_s mute_s ready_s vdd 0 storvga_sequencer
bsel1 seq_bias_en 0 v = awake * v(vdd) + (1 - awake) * v(bias_en_s)
bsel2 seq_fast1 0 v = (1 - awake) * v(fast1_s)
bsel3 seq_fast2 0 v = (1 - awake) * v(fast2_s)
bsel4 seq_fast3 0 v = (1 - awake) * v(fast3_s)
bsel5 seq_fast4 0 v = (1 - awake) * v(fast4_s)
bsel6 seq_mute 0 v = (1 - awake) * v(mute_s)
bsel7 seq_ready 0 v = (1 - awake) * v(ready_s)

.control
set num_threads=1
echo enable_s = $&enable_s
echo tone_hz = $&tone_hz

* settled values of this instance, driven awake
op
let vos_final = (v(outp) - v(outn)) * 1e3
echo final_offset_mv = $&vos_final
ac lin 1 $&tone_hz $&tone_hz
let gain_final = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
echo final_gain_db = $&gain_final

* wake from power-down under the sequencer, with the low-gain tone where it applies
let tone_mv = tone_v * 1e3
if tone_low_v > 0 and gain_final < 0
  alterparam tone = $&tone_low_v
  let tone_mv = tone_low_v * 1e3
end
echo tone_mv = $&tone_mv
alterparam awake = 0
reset
save sp sn outp outn ready xdut.bias_en xdut.fast1 xdut.fast4 xdut.mute
tran 1n 2.85u
meas tran ready_at when v(ready) = 0.9 rise=1
let ready_us = (ready_at - enable_s) * 1e6
echo ready_us = $&ready_us
wrdata wake.txt v(sp)-v(sn) v(outp)-v(outn)
.endc
.end
