storvga ac_gain: gain against vctrl, bandwidth and offset-loop corner
.include $ROOT/spice/storvga_core.spice

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 {vdd}
vfast fast 0 0
vmute mute 0 0
vc vctrl 0 0

* 500 ohm per side from a 0.9 V common mode
vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 storvga_core
clp outp 0 0.5p
cln outn 0 0.5p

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

* triode overdrive at vctrl = vdd, stage 1
op
let tri_vov = v(xdut.vtri) - v(xdut.corrp) - @m.xdut.xchain.x1.xm15.msky130_fd_pr__nfet_01v8[vth]
echo triode_vov_v = $&tri_vov
let rstage = @r.xdut.xchain.x1.xr2.rbody[resistance] + @r.xdut.xchain.x1.xr2.rhead[resistance]
let rpar = 1 / (1 / rstage + @m.xdut.xchain.x1.xm15.msky130_fd_pr__nfet_01v8[gds])
let loop_min = @m.xdut.xchain.x1.xm11.msky130_fd_pr__nfet_01v8_lvt[gm] * rpar
echo stage1_gml_rpar_min = $&loop_min

* load gm and gain element of both halves of every stage at vctrl = vdd
let gmp = @m.xdut.xchain.x1.xm11.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmn = @m.xdut.xchain.x1.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
let relp = 1 / (1 / (@r.xdut.xchain.x1.xr2.rbody[resistance] + @r.xdut.xchain.x1.xr2.rhead[resistance]) + @m.xdut.xchain.x1.xm15.msky130_fd_pr__nfet_01v8[gds])
let reln = 1 / (1 / (@r.xdut.xchain.x1.xr1.rbody[resistance] + @r.xdut.xchain.x1.xr1.rhead[resistance]) + @m.xdut.xchain.x1.xm14.msky130_fd_pr__nfet_01v8[gds])
echo stage: 1 $&gmp $&gmn $&relp $&reln
let gmp = @m.xdut.xchain.x2.xm11.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmn = @m.xdut.xchain.x2.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
let relp = 1 / (1 / (@r.xdut.xchain.x2.xr2.rbody[resistance] + @r.xdut.xchain.x2.xr2.rhead[resistance]) + @m.xdut.xchain.x2.xm15.msky130_fd_pr__nfet_01v8[gds])
let reln = 1 / (1 / (@r.xdut.xchain.x2.xr1.rbody[resistance] + @r.xdut.xchain.x2.xr1.rhead[resistance]) + @m.xdut.xchain.x2.xm14.msky130_fd_pr__nfet_01v8[gds])
echo stage: 2 $&gmp $&gmn $&relp $&reln
let gmp = @m.xdut.xchain.x3.xm11.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmn = @m.xdut.xchain.x3.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
let relp = 1 / (1 / (@r.xdut.xchain.x3.xr2.rbody[resistance] + @r.xdut.xchain.x3.xr2.rhead[resistance]) + @m.xdut.xchain.x3.xm15.msky130_fd_pr__nfet_01v8[gds])
let reln = 1 / (1 / (@r.xdut.xchain.x3.xr1.rbody[resistance] + @r.xdut.xchain.x3.xr1.rhead[resistance]) + @m.xdut.xchain.x3.xm14.msky130_fd_pr__nfet_01v8[gds])
echo stage: 3 $&gmp $&gmn $&relp $&reln
let gmp = @m.xdut.xchain.x4.xm11.msky130_fd_pr__nfet_01v8_lvt[gm]
let gmn = @m.xdut.xchain.x4.xm10.msky130_fd_pr__nfet_01v8_lvt[gm]
let relp = 1 / (1 / (@r.xdut.xchain.x4.xr2.rbody[resistance] + @r.xdut.xchain.x4.xr2.rhead[resistance]) + @m.xdut.xchain.x4.xm15.msky130_fd_pr__nfet_01v8[gds])
let reln = 1 / (1 / (@r.xdut.xchain.x4.xr1.rbody[resistance] + @r.xdut.xchain.x4.xr1.rhead[resistance]) + @m.xdut.xchain.x4.xm14.msky130_fd_pr__nfet_01v8[gds])
echo stage: 4 $&gmp $&gmn $&relp $&reln
let headroom = v(vdd) - v(xdut.vlim)
echo vlim_v = $&v(xdut.vlim)
echo vlim_headroom_v = $&headroom

* maximum gain, whole band
alter vc dc = 0
op
let gm1r = @m.xdut.xchain.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * (@r.xdut.xchain.x1.xr2.rbody[resistance] + @r.xdut.xchain.x1.xr2.rhead[resistance])
let gmlr = @m.xdut.xchain.x1.xm11.msky130_fd_pr__nfet_01v8_lvt[gm] * (@r.xdut.xchain.x1.xr2.rbody[resistance] + @r.xdut.xchain.x1.xr2.rhead[resistance])
echo stage1_gm1_r = $&gm1r
echo stage1_gml_r = $&gmlr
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
