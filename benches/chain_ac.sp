storvga chain_ac: gain of the chain alone into the output stage, triodes off

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 {vdd}
vt vtri 0 0
vmute mute 0 0

* 500 ohm per side from a 0.9 V common mode
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 500
rsn sn inn 500

xbias iref bias_en vbn_gm vbp_gm vcp vbn_ref vbp_ref vdd 0 vga_bias
xchain inp inn mute corrp corrn vtri chp chn vbn_gm vbp_gm vcp vbn_ref vbp_ref bias_en vdd 0 vga_chain
xout chp chn outp outn vbn_ref bias_en vdd 0 vga_outbuf
clp outp 0 0.5p
cln outn 0 0.5p

* the offset loop at balance sources 20 uA into each correction pin
icp vdd corrp 20u
icn vdd corrn 20u

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn)) / 2
echo out_cm_v = $&out_cm_v
ac dec 40 1e5 3e9
let g = db(v(outp) - v(outn))
meas ac gain_max_db find g at=10e6
let g3 = gain_max_db - 3
meas ac bw when g=g3 fall=last
let bw_mhz = bw / 1e6
echo bw_mhz = $&bw_mhz
.endc
.end
