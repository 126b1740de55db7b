* vga_dcoc block bench: gear corners, settling in fast mode, supply current, power-down hold

* the chain is a stand-in: 42 dB from the input, 78 kohm from the correction currents,
* two poles at 400 MHz, clipping at 1 V differential, about the middle of the output
* common-mode range
.param gain=126 rt=78k vsat=1 cmo=0.45 step_range=28m step_small=10m

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 dc {vdd} pwl(0 {vdd} 8u {vdd} 8.01u 0)
vf1 fast1 0 0
vf2 fast2 0 0
vf3 fast3 0 0
vf4 fast4 0 0
vmute mute 0 0
* maximum gain: the control at 0 V and the gain-control limit at its level of about 1.3 V
vctl vctrl 0 0
vlim vlim 0 1.3
* the triodes' gate at maximum gain, so the fast-mode boost stays off
vtr vtri 0 0
xbias iref bias_en vbn_gm vbp_gm vcp vbn_ref vbp_ref vdd 0 vga_bias

* input offset: settled at zero, then steps of 10 mV and of the whole range
vos os 0 dc 0 ac 1 pwl(0 0 1u 0 1.001u {step_small} 3u {step_small} 3.001u 0 5u 0 5.001u {step_range})

* corrections return into the load-gate level through 0 V probes
vcp corrp sensep 0
vcn corrn sensen 0
vgp sensep 0 0.58
vgn sensen 0 0.58
bcor cor1 0 v = {rt} * (i(vcp) - i(vcn))
rcor1 cor1 cor2 1k
ccor1 cor2 0 0.4p
bcor2 cor3 0 v = v(cor2)
rcor2 cor3 cor4 1k
ccor2 cor4 0 0.4p
bout dout 0 v = {vsat} * tanh(({gain} * v(os) - v(cor4)) / {vsat})
bop oep 0 v = {cmo} + 0.5 * v(dout)
bon oen 0 v = {cmo} - 0.5 * v(dout)
rop oep outp 100
ron oen outn 100
cop outp 0 0.5p
con outn 0 0.5p

xdut outp outn fast1 fast2 fast3 fast4 bias_en mute corrp corrn cmfb cmfb cms cms vbn_gm vbp_gm vbn_ref vctrl vlim vtri vddd 0 vga_dcoc

.control
set num_threads=1
op
let idd_normal_ua = -i(vddd) * 1e6
echo idd_normal_ua = $&idd_normal_ua
set vfull = "$&v(vdd)"

* loop corner of every gear: none, fast4, fast3-4, fast2-4, all
ac dec 40 100 1e9
let h = db(v(outp) - v(outn)) - db(v(os))
let top = h[length(h) - 20] - 3.0103
set level = "$&top"
meas ac c0 when h=$level rise=1
set corner0 = "$&c0"
alter vf4 dc = $vfull
ac dec 40 100 1e9
let h = db(v(outp) - v(outn)) - db(v(os))
meas ac c1 when h=$level rise=1
set corner1 = "$&c1"
alter vf3 dc = $vfull
ac dec 40 100 1e9
let h = db(v(outp) - v(outn)) - db(v(os))
meas ac c2 when h=$level rise=1
set corner2 = "$&c2"
alter vf2 dc = $vfull
ac dec 40 100 1e9
let h = db(v(outp) - v(outn)) - db(v(os))
meas ac c3 when h=$level rise=1
set corner3 = "$&c3"
alter vf1 dc = $vfull
ac dec 40 100 1e9
let h = db(v(outp) - v(outn)) - db(v(os))
meas ac c4 when h=$level rise=1
set corner4 = "$&c4"
op
let idd_fast_ua = -i(vddd) * 1e6
echo idd_fast_ua = $&idd_fast_ua
let corner_normal_khz = $corner0 / 1e3
let corner_fast_mhz = $corner4 / 1e6
let fast_ratio = $corner4 / $corner0
let tau_gear0_ns = 1e9 / (2 * pi * $corner0)
let tau_gear1_ns = 1e9 / (2 * pi * $corner1)
let tau_gear2_ns = 1e9 / (2 * pi * $corner2)
let tau_gear3_ns = 1e9 / (2 * pi * $corner3)
let tau_gear4_ns = 1e9 / (2 * pi * $corner4)
echo corner_normal_khz = $&corner_normal_khz
echo corner_fast_mhz = $&corner_fast_mhz
echo fast_ratio = $&fast_ratio
echo tau_gear0_ns = $&tau_gear0_ns
echo tau_gear1_ns = $&tau_gear1_ns
echo tau_gear2_ns = $&tau_gear2_ns
echo tau_gear3_ns = $&tau_gear3_ns
echo tau_gear4_ns = $&tau_gear4_ns

* settling in fast mode: output back within 10 mV after each step, out of clipping after
* the whole range, then power-down
tran 1n 9u
let vd = v(outp) - v(outn)
let ad = abs(vd)
meas tran t_small when ad=10m cross=last from=1u to=3u
meas tran t_range when ad=10m cross=last from=5u to=8u
meas tran t_slew when ad=0.5 cross=last from=5u to=8u
meas tran vhold find v(xdut.intp) at=8.9u
meas tran vholdn find v(xdut.intn) at=8.9u
meas tran ipd avg i(vddd) from=8.5u to=9u
let settle_10mv_ns = (t_small - 1.001e-6) * 1e9
let settle_range_ns = (t_range - 5.001e-6) * 1e9
let slew_range_ns = (t_slew - 5.001e-6) * 1e9
let hold_diff_mv = (vhold - vholdn) * 1e3
let idd_pd_ua = -ipd * 1e6
echo settle_10mv_ns = $&settle_10mv_ns
echo settle_range_ns = $&settle_range_ns
echo slew_range_ns = $&slew_range_ns
echo hold_diff_mv = $&hold_diff_mv
echo idd_pd_ua = $&idd_pd_ua
wrdata settle.txt vd
.endc
.end
