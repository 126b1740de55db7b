storvga stb: loop gains of the offset loop, the common-mode loops and the control loops, stage peaking
.include $ROOT/benches/fixtures/awake.spice
.include $ROOT/benches/fixtures/core_top.spice

* Loops open for AC at their breaking points and closed at DC through large
* inductors, so the operating point is that of the core. Test currents enter
* corrp, corrn, cmfb_in and cms_in; test voltages sit in the control cell's
* sense inputs.
xdcoc outp outn fast fast fast fast bias_en mute retp retn cmfb_out cmfb_in cms_out cms_in vbn_gm vbp_gm vbn_ref vctrl vlim_sense vtri vdd 0 vga_dcoc
xctrl vctrl vtri vtri_sense vlim vlim_sense bias_en vbp_gm vcp vbn_ref vbp_ref vdd 0 vga_ctrl

* correction current returns into an AC ground through 0 V probes
vretp retp holdp 0
vretn retn holdn 0
lfeedp holdp corrp 1e9
lfeedn holdn corrn 1e9
choldp holdp 0 1
choldn holdn 0 1

* common-mode loops of the integrator
vcmret cmfb_out cmhold 0
lcm cmhold cmfb_in 1e9
ccmhold cmhold 0 1
vcsret cms_out cshold 0
lcs cshold cms_in 1e9
cshold cshold 0 1

* control loops, each broken at its sense input; a test voltage in series or a
* test current into the driving side, one at a time
vtri_break vtri_sense vtri dc 0 ac 0
vlim_break vlim_sense vlim dc 0 ac 0
itri_inject 0 vtri dc 0 ac 0
ilim_inject 0 vlim dc 0 ac 0

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5

* loop-break stimuli, all off until a run switches one on
iinjp 0 corrp dc 0 ac 0
iinjn 0 corrn dc 0 ac 0
icm 0 cmfb_in dc 0 ac 0
ics 0 cms_in dc 0 ac 0

.control
set num_threads=1
op
set vfull = "$&v(vdd)"

* stage peaking: signal in, breaks idle
ac dec 40 1e6 1e10
wrdata stage_max.txt v(inp)-v(inn) v(xchain.x1.dp)-v(xchain.x1.dn) v(xchain.s1p)-v(xchain.s1n) v(xchain.x2.dp)-v(xchain.x2.dn) v(xchain.s2p)-v(xchain.s2n) v(xchain.x3.dp)-v(xchain.x3.dn) v(xchain.s3p)-v(xchain.s3n) v(xchain.x4.dp)-v(xchain.x4.dn)
alter vc dc = $vfull
ac dec 40 1e6 1e10
wrdata stage_min.txt v(inp)-v(inn) v(xchain.x1.dp)-v(xchain.x1.dn) v(xchain.s1p)-v(xchain.s1n) v(xchain.x2.dp)-v(xchain.x2.dn) v(xchain.s2p)-v(xchain.s2n) v(xchain.x3.dp)-v(xchain.x3.dn) v(xchain.s3p)-v(xchain.s3n) v(xchain.x4.dp)-v(xchain.x4.dn)

* offset loop, differential test current at the correction input
alter vsp acmag = 0
alter vsn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
alter vc dc = 0
ac dec 20 1e-2 1e9
wrdata dcoc_normal_max.txt i(vretp)-i(vretn) v(xdcoc.intp)-v(xdcoc.intn) v(outp)-v(outn)
alter vc dc = $vfull
ac dec 20 1e-2 1e9
wrdata dcoc_normal_min.txt i(vretp)-i(vretn) v(xdcoc.intp)-v(xdcoc.intn) v(outp)-v(outn)
alter vfast dc = $vfull
ac dec 20 1e-2 1e9
wrdata dcoc_fast_min.txt i(vretp)-i(vretn) v(xdcoc.intp)-v(xdcoc.intn) v(outp)-v(outn)
alter vc dc = 0
ac dec 20 1e-2 1e9
wrdata dcoc_fast_max.txt i(vretp)-i(vretn) v(xdcoc.intp)-v(xdcoc.intn) v(outp)-v(outn)

* element loop of stage 1, common-mode test current into the load gates
alter iinjn acmag = 0.5
alter vfast dc = 0
alter vc dc = 0
ac dec 20 1e3 1e10
wrdata element_max.txt v(xchain.x1.sink)
alter vc dc = $vfull
ac dec 20 1e3 1e10
wrdata element_min.txt v(xchain.x1.sink)

* common-mode loops of the integrator, test current at each control input, both modes
alter iinjp acmag = 0
alter iinjn acmag = 0
alter icm acmag = 1
alter vc dc = 0
ac dec 20 1e-2 1e10
wrdata cmfb_normal.txt i(vcmret)
alter vfast dc = $vfull
ac dec 20 1e-2 1e10
wrdata cmfb_fast.txt i(vcmret)
alter icm acmag = 0
alter ics acmag = 1
ac dec 20 1e-2 1e10
wrdata cms_fast.txt i(vcsret)
alter vfast dc = 0
ac dec 20 1e-2 1e10
wrdata cms_normal.txt i(vcsret)

* control loops of vga_ctrl, test voltage at each sense input
alter ics acmag = 0
op
let vl = v(vlim)
let vl1 = 0.8 * vl
let vl2 = 0.9 * vl
let vl3 = vl - 0.03
set follow1 = "$&vl1"
set follow2 = "$&vl2"
set follow3 = "$&vl3"
foreach vset $follow1 $follow2 $follow3
  alter vc dc = $vset
  alter vtri_break acmag = 1
  ac dec 20 1 1e10
  wrdata ctrl_buffer_{$vset}_v.txt v(vtri) v(vtri_sense)
  alter vtri_break acmag = 0
  alter itri_inject acmag = 1
  ac dec 20 1 1e10
  wrdata ctrl_buffer_{$vset}_i.txt i(vtri_break)
  alter itri_inject acmag = 0
end
foreach vset 0 $follow2 $vfull
  alter vc dc = $vset
  alter vlim_break acmag = 1
  ac dec 20 1 1e10
  wrdata ctrl_replica_{$vset}_v.txt v(vlim) v(vlim_sense)
  alter vlim_break acmag = 0
  alter ilim_inject acmag = 1
  ac dec 20 1 1e10
  wrdata ctrl_replica_{$vset}_i.txt i(vlim_break)
  alter ilim_inject acmag = 0
end
.endc
.end
