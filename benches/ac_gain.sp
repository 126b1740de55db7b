storvga ac_gain: gain against vctrl, bandwidth, offset-loop corner and the gain element at vctrl = vdd
.include $ROOT/benches/fixtures/awake.spice
.include $ROOT/benches/fixtures/core_top.spice

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

xdcoc outp outn fast fast fast fast bias_en mute corrp corrn cmfb cmfb cms cms vbn_gm vbp_gm vbn_ref vctrl vlim vtri vdd 0 vga_dcoc
xctrl vctrl vtri vtri vlim vlim bias_en vbp_gm vcp vbn_ref vbp_ref vdd 0 vga_ctrl

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5

.control
set num_threads=1
op
set vmax = "$&v(vdd)"

* 25-point control sweep at 10 MHz
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let vv = $k * $vmax / 24
  set vset = "$&vv"
  alter vc dc = $vset
  ac lin 1 10e6 10e6
  let gg = db(v(outp) - v(outn))
  echo sweep: $k $vset $&gg
end
let gain_min_db = gg
echo gain_min_db = $&gain_min_db

* load gate and drain of every stage at vctrl = vdd, 1 MHz
ac lin 1 1e6 1e6
let gate = v(corrp) - v(corrn)
let drain = v(xchain.x1.dp) - v(xchain.x1.dn)
let gate_re = real(gate)
let gate_im = imag(gate)
let drain_re = real(drain)
let drain_im = imag(drain)
echo stage: 1 $&gate_re $&gate_im $&drain_re $&drain_im
let gate = v(xchain.g2p) - v(xchain.g2n)
let drain = v(xchain.x2.dp) - v(xchain.x2.dn)
let gate_re = real(gate)
let gate_im = imag(gate)
let drain_re = real(drain)
let drain_im = imag(drain)
echo stage: 2 $&gate_re $&gate_im $&drain_re $&drain_im
let gate = v(xchain.g3p) - v(xchain.g3n)
let drain = v(xchain.x3.dp) - v(xchain.x3.dn)
let gate_re = real(gate)
let gate_im = imag(gate)
let drain_re = real(drain)
let drain_im = imag(drain)
echo stage: 3 $&gate_re $&gate_im $&drain_re $&drain_im
let gate = v(xchain.g4p) - v(xchain.g4n)
let drain = v(xchain.x4.dp) - v(xchain.x4.dn)
let gate_re = real(gate)
let gate_im = imag(gate)
let drain_re = real(drain)
let drain_im = imag(drain)
echo stage: 4 $&gate_re $&gate_im $&drain_re $&drain_im
op
let headroom = v(vdd) - v(vlim)
echo vlim_v = $&v(vlim)
echo vlim_headroom_v = $&headroom

* maximum gain, whole band
alter vc dc = 0
op
ac dec 40 100 3e9
let g = db(v(outp) - v(outn))
wrdata response.txt g
meas ac gain_max_db find g at=10e6
let g3 = gain_max_db - 3
meas ac bw when g=g3 fall=last
meas ac hp when g=g3 rise=1
let bw_mhz = bw / 1e6
let hp_khz = hp / 1e3
echo bw_mhz = $&bw_mhz
echo hp_khz = $&hp_khz
.endc
.end
