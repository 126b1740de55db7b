storvga noise: input-referred noise at maximum gain
.include $ROOT/benches/fixtures/awake.spice
.include $ROOT/spice/storvga_core.spice

* differential source, 500 ohm per side from 0.9 V
vd vd 0 dc 0 ac 1
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
vcm cm 0 0.9

xdut inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 storvga_core

.control
set num_threads=1
noise v(outp,outn) vd lin 1 10e6 10e6
setplot noise1
let vn_nv = inoise_spectrum * 1e9
let f_check = frequency
echo noise_frequency_hz = $&f_check
echo vn_nv = $&vn_nv
.endc
.end
