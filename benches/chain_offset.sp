storvga chain_offset: input-referred offset of the open chain, and the offset loop at full correction range
.include $ROOT/spice/storvga_core.spice

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 {vdd}
vfast fast 0 0
vmute mute 0 0
vc vctrl 0 0

* open chain and output stage, offset loop removed
xbias iref bias_en vbn_gm vbp_gm vcp vbn_ref vbp_ref vdd 0 vga_bias
xchain inp inn mute corrp corrn vctrl chp chn vbn_gm vbp_gm vcp vbn_ref vbp_ref bias_en vdd 0 vga_chain
xout chp chn outp outn vbn_ref bias_en vdd 0 vga_outbuf
clp outp 0 0.5p
cln outn 0 0.5p

* the feedback transconductor's tails, so stage 1 carries its usual common-mode current
xtp corrp vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad=1.74 as=2.32 pd=12.3 ps=16.4
xtn corrn vbp_gm vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad=1.74 as=2.32 pd=12.3 ps=16.4
itest 0 corrp dc 0
itestn 0 corrn dc 0

* servo: the source difference that nulls the output
esp sp cm servo 0 0.5
esn sn cm servo 0 -0.5
vcm cm 0 0.9
eservo servo 0 outn outp 1e4
rsp sp inp 500
rsn sn inn 500

* whole core, loop closed, with the full correction range at the source
vrange range 0 28m
ersp rsp rcm range 0 0.5
ersn rsn rcm range 0 -0.5
vrcm rcm 0 0.9
rrsp rsp rinp 500
rrsn rsn rinn 500
xcore rinp rinn routp routn vctrl iref bias_en fast fast fast fast mute vdd 0 storvga_core
crlp routp 0 0.5p
crln routn 0 0.5p

.control
set num_threads=1
op
let chain_vos_mv = -v(servo) * 1e3
echo chain_vos_mv = $&chain_vos_mv
set nulled = "$&chain_vos_mv"

* correction current per side that moves the input-referred offset by one mV
alter itest dc = 2u
alter itestn dc = -2u
op
let moved = -v(servo) * 1e3 - $nulled
let corr_ua_per_mv = 2 / abs(moved)
echo corr_ua_per_mv = $&corr_ua_per_mv

* 28 mV of both signs at the source, 6 sigma of the chain and 2 mV from the mixer:
* residual, share of the transconductor current, integrator margins
foreach sign 28m -28m
  alter vrange dc = $sign
  op
  let res = abs(v(routp) - v(routn)) * 1e3
  let ip = @m.xcore.xdcoc.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]
  let in = @m.xcore.xdcoc.xmf2.msky130_fd_pr__pfet_01v8_lvt[id]
  let share = abs(in - ip) / (in + ip)
  let tail_p = abs(@m.xcore.xdcoc.xmtfp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xdcoc.xmtfp.msky130_fd_pr__pfet_01v8[vdsat])
  let tail_n = abs(@m.xcore.xdcoc.xmtfn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xdcoc.xmtfn.msky130_fd_pr__pfet_01v8[vdsat])
  let low_p = @m.xcore.xdcoc.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xdcoc.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let low_n = @m.xcore.xdcoc.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcore.xdcoc.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let high_p = abs(@m.xcore.xdcoc.xmqp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xdcoc.xmqp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let high_n = abs(@m.xcore.xdcoc.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xdcoc.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail = (tail_p + tail_n - abs(tail_p - tail_n)) / 2
  let low = (low_p + low_n - abs(low_p - low_n)) / 2
  let high = (high_p + high_n - abs(high_p - high_n)) / 2
  let edge = (tail + high - abs(tail - high)) / 2
  let margin = (edge + low - abs(edge - low)) / 2
  echo range: $sign $&res $&share $&v(xcore.xdcoc.intp) $&v(xcore.xdcoc.intn) $&margin
  set res_$sign = "$&res"
  set share_$sign = "$&share"
  set margin_$sign = "$&margin"
end

* worst of the two signs
let res_a = $res_28m
let res_b = $res_-28m
let share_a = $share_28m
let share_b = $share_-28m
let margin_a = $margin_28m
let margin_b = $margin_-28m
let range_res_mv = (res_a + res_b + abs(res_a - res_b)) / 2
let range_share = (share_a + share_b + abs(share_a - share_b)) / 2
let range_margin_v = (margin_a + margin_b - abs(margin_a - margin_b)) / 2
echo range_res_mv = $&range_res_mv
echo range_share = $&range_share
echo range_margin_v = $&range_margin_v
.endc
.end
