storvga stb: loop gains of the offset loop and the common-mode loop, stage peaking
.include $ROOT/benches/fixtures/core_loops.spice

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 {vdd}
vfast fast 0 0
vmute mute 0 0
vc vctrl 0 0

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 500
rsn sn inn 500

xdut inp inn outp outn vctrl iref bias_en fast mute vdd 0 corrp corrn cmfb_in storvga_core_loops
clp outp 0 0.5p
cln outn 0 0.5p

* loop-break stimuli, all off until a run switches one on
iinjp 0 corrp dc 0 ac 0
iinjn 0 corrn dc 0 ac 0
icm 0 cmfb_in dc 0 ac 0

.control
set num_threads=1
op
set vfull = "$&v(vdd)"

* stage peaking: signal in, breaks idle
ac dec 40 1e6 1e10
wrdata stage_max.txt v(inp)-v(inn) v(xdut.xchain.x1.dp)-v(xdut.xchain.x1.dn) v(xdut.xchain.s1p)-v(xdut.xchain.s1n) v(xdut.xchain.x2.dp)-v(xdut.xchain.x2.dn) v(xdut.xchain.s2p)-v(xdut.xchain.s2n) v(xdut.xchain.x3.dp)-v(xdut.xchain.x3.dn) v(xdut.xchain.s3p)-v(xdut.xchain.s3n) v(xdut.xchain.x4.dp)-v(xdut.xchain.x4.dn)
alter vc dc = $vfull
ac dec 40 1e6 1e10
wrdata stage_min.txt v(inp)-v(inn) v(xdut.xchain.x1.dp)-v(xdut.xchain.x1.dn) v(xdut.xchain.s1p)-v(xdut.xchain.s1n) v(xdut.xchain.x2.dp)-v(xdut.xchain.x2.dn) v(xdut.xchain.s2p)-v(xdut.xchain.s2n) v(xdut.xchain.x3.dp)-v(xdut.xchain.x3.dn) v(xdut.xchain.s3p)-v(xdut.xchain.s3n) v(xdut.xchain.x4.dp)-v(xdut.xchain.x4.dn)

* offset loop, differential test current at the correction input
alter vsp acmag = 0
alter vsn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
alter vc dc = 0
ac dec 20 1e-2 1e9
wrdata dcoc_normal_max.txt i(v.xdut.vretp)-i(v.xdut.vretn)
alter vc dc = $vfull
ac dec 20 1e-2 1e9
wrdata dcoc_normal_min.txt i(v.xdut.vretp)-i(v.xdut.vretn)
alter vfast dc = $vfull
ac dec 20 1e-2 1e9
wrdata dcoc_fast_min.txt i(v.xdut.vretp)-i(v.xdut.vretn)
alter vc dc = 0
ac dec 20 1e-2 1e9
wrdata dcoc_fast_max.txt i(v.xdut.vretp)-i(v.xdut.vretn)

* element loop of stage 1, common-mode test current into the load gates
alter iinjn acmag = 0.5
alter vfast dc = 0
alter vc dc = 0
ac dec 20 1e3 1e10
wrdata element_max.txt v(xdut.xchain.x1.sink)
alter vc dc = $vfull
ac dec 20 1e3 1e10
wrdata element_min.txt v(xdut.xchain.x1.sink)

* common-mode loop, test current at the integrator's control input
alter iinjp acmag = 0
alter iinjn acmag = 0
alter icm acmag = 1
alter vc dc = 0
ac dec 20 1e-2 1e10
wrdata cmfb.txt i(v.xdut.vcmret)

* control loops of vga_ctrl, test voltage at each sense input
alter icm acmag = 0
op
let vl = v(xdut.vlim)
let vl1 = 0.8 * vl
let vl2 = 0.9 * vl
let vl3 = vl - 0.03
set follow1 = "$&vl1"
set follow2 = "$&vl2"
set follow3 = "$&vl3"
alter @v.xdut.vtri_break[acmag] = 1
foreach vset $follow1 $follow2 $follow3
  alter vc dc = $vset
  ac dec 20 1 1e10
  wrdata ctrl_buffer_{$vset}.txt v(xdut.vtri) v(xdut.vtri_sense)
end
alter @v.xdut.vtri_break[acmag] = 0
alter @v.xdut.vlim_break[acmag] = 1
foreach vset 0 $follow2 $vfull
  alter vc dc = $vset
  ac dec 20 1 1e10
  wrdata ctrl_replica_{$vset}.txt v(xdut.vlim) v(xdut.vlim_sense)
end
.endc
.end
