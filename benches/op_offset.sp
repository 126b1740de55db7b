storvga op_offset: residual output offset with mismatch, loop closed
.include $ROOT/benches/fixtures/awake.spice
.include $ROOT/spice/storvga_core.spice

vsp sp 0 0.9
vsn sn 0 0.9

xdut inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 storvga_core

.control
set num_threads=1
op
let vos_mv = (v(outp) - v(outn)) * 1e3
echo vos_mv = $&vos_mv
let int_diff_v = v(xdut.xdcoc.intp) - v(xdut.xdcoc.intn)
let ip = @m.xdut.xdcoc.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]
let in = @m.xdut.xdcoc.xmf2.msky130_fd_pr__pfet_01v8_lvt[id]
let corr_share = (in - ip) / (in + ip)
echo int_diff_v = $&int_diff_v
echo corr_share = $&corr_share
set vos_normal = "$&vos_mv"
set vfull = "$&v(vdd)"

* same instance with the fast-settle copies on
alter vfast dc = $vfull
op
let vos_fast_mv = (v(outp) - v(outn)) * 1e3
let mode_step_mv = $vos_normal - vos_fast_mv
echo vos_fast_mv = $&vos_fast_mv
echo mode_step_mv = $&mode_step_mv
.endc
.end
