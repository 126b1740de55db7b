* sequencer block bench: kit clock gate and output buffers with the co-simulated sequencer

.include fixtures/sequencer.spice

.param ten=2.0337u
.param tdis=4.2137u

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vdd})
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {tdis} {vdd} {tdis+1n} 0)

* clock gate and sequencer
xgate clk en 0 0 vdd vdd clk_gated sky130_fd_sc_hd__and2_1
xseq clk_gated rst_n en seq_bias_en seq_fast1 seq_fast2 seq_fast3 seq_fast4 seq_mute seq_ready vdd 0 storvga_sequencer

* output buffers, loads stand in for the core inputs and their wires
xbias_en seq_bias_en 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_4
xfast1 seq_fast1 0 0 vdd vdd fast1 sky130_fd_sc_hd__buf_2
xfast2 seq_fast2 0 0 vdd vdd fast2 sky130_fd_sc_hd__buf_2
xfast3 seq_fast3 0 0 vdd vdd fast3 sky130_fd_sc_hd__buf_2
xfast4 seq_fast4 0 0 vdd vdd fast4 sky130_fd_sc_hd__buf_2
xmute seq_mute 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2
xready seq_ready 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
cbias_en bias_en 0 400f
cfast1 fast1 0 300f
cfast2 fast2 0 300f
cfast3 fast3 0 300f
cfast4 fast4 0 450f
cmute mute 0 150f
cready ready 0 50f

.save v(vdd) v(clk) v(en) v(rst_n) v(clk_gated) v(bias_en) v(fast1) v(fast2) v(fast3) v(fast4) v(mute) v(ready) i(vdd)

.control
set num_threads=1
tran 0.1n 4.4u

let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let period = 50n

* power-down current over twenty clock periods
let idd = -i(vdd)
meas tran idd_pd avg idd from=0.5u to=1.5u
let idd_pd_ua = idd_pd*1e6

* wake edges after en
meas tran t_en when v(en)=half rise=1
meas tran t_bias when v(bias_en)=half rise=1 td=t_en
meas tran t_mute when v(mute)=half fall=1 td=t_en
meas tran t_fast1 when v(fast1)=half fall=1 td=t_en
meas tran t_fast2 when v(fast2)=half fall=1 td=t_en
meas tran t_fast3 when v(fast3)=half fall=1 td=t_en
meas tran t_fast4 when v(fast4)=half fall=1 td=t_en
meas tran t_ready when v(ready)=half rise=1 td=t_en
let bias_en_rise_ns = (t_bias - t_en)*1e9
let mute_fall_us = (t_mute - t_en)*1e6
let fast1_fall_us = (t_fast1 - t_en)*1e6
let fast2_fall_us = (t_fast2 - t_en)*1e6
let fast3_fall_us = (t_fast3 - t_en)*1e6
let fast4_fall_us = (t_fast4 - t_en)*1e6
let ready_us = (t_ready - t_en)*1e6

* clear on en falling
meas tran t_dis when v(en)=half fall=1
meas tran t_clear when v(bias_en)=half fall=1 td=t_dis
let clear_ns = (t_clear - t_dis)*1e9

* levels that the edges must agree with
let any_fast = v(fast1) + v(fast2) + v(fast3) + v(fast4)
let tbias = t_bias + 5n
let tmuted = t_mute - 5n
let tgear = t_fast1 - 5n
let tnormal = t_fast4 + 5n
let toff = t_dis + 10n
meas tran pd_gated max v(clk_gated) from=0.2u to=$&t_en
meas tran pd_out_bias max v(bias_en) from=0.2u to=$&t_en
meas tran pd_out_fast max any_fast from=0.2u to=$&t_en
meas tran pd_out_mute max v(mute) from=0.2u to=$&t_en
meas tran pd_out_ready max v(ready) from=0.2u to=$&t_en
meas tran on_gated max v(clk_gated) from=$&t_en to=$&t_dis
meas tran mute_held min v(mute) from=$&tbias to=$&tmuted
meas tran fast1_held min v(fast1) from=$&tbias to=$&tgear
meas tran fast2_held min v(fast2) from=$&tbias to=$&tgear
meas tran fast3_held min v(fast3) from=$&tbias to=$&tgear
meas tran fast4_held min v(fast4) from=$&tbias to=$&tgear
meas tran normal_fast max any_fast from=$&tnormal to=$&t_dis
meas tran bias_awake min v(bias_en) from=$&tbias to=$&t_dis
meas tran ready_early max v(ready) from=$&t_en to=$&tnormal
meas tran off_bias max v(bias_en) from=$&toff to=4.4u
meas tran off_fast max any_fast from=$&toff to=4.4u
meas tran off_mute max v(mute) from=$&toff to=4.4u
meas tran off_ready max v(ready) from=$&toff to=4.4u

let errors = 0
if pd_gated > low
  let errors = errors + 1
end
if pd_out_bias > low
  let errors = errors + 1
end
if pd_out_fast > low
  let errors = errors + 1
end
if pd_out_mute > low
  let errors = errors + 1
end
if pd_out_ready > low
  let errors = errors + 1
end
if on_gated < high
  let errors = errors + 1
end
if mute_held < high
  let errors = errors + 1
end
if fast1_held < high or fast2_held < high or fast3_held < high or fast4_held < high
  let errors = errors + 1
end
if normal_fast > low
  let errors = errors + 1
end
if bias_awake < high
  let errors = errors + 1
end
if ready_early > low
  let errors = errors + 1
end
if off_bias > low
  let errors = errors + 1
end
if off_fast > low
  let errors = errors + 1
end
if off_mute > low
  let errors = errors + 1
end
if off_ready > low
  let errors = errors + 1
end

* two to three clock periods of synchronisation, then the table in its order
if bias_en_rise_ns < 2*period*1e9 or bias_en_rise_ns > 3*period*1e9 + 5
  let errors = errors + 1
end
if t_mute < t_bias + period or t_fast1 < t_mute + period
  let errors = errors + 1
end
if t_fast2 < t_fast1 + period or t_fast3 < t_fast2 + period or t_fast4 < t_fast3 + period
  let errors = errors + 1
end
if abs(t_ready - t_fast4 - 2*period) > 2n
  let errors = errors + 1
end

* every edge on a clock edge after bias_en
let steps = vector(6)
let steps[0] = (t_mute - t_bias)/period
let steps[1] = (t_fast1 - t_bias)/period
let steps[2] = (t_fast2 - t_bias)/period
let steps[3] = (t_fast3 - t_bias)/period
let steps[4] = (t_fast4 - t_bias)/period
let steps[5] = (t_ready - t_bias)/period
let off_grid = vecmax(abs(steps - floor(steps + 0.5)))
if off_grid > 0.04
  let errors = errors + 1
end
if clear_ns < 0 or clear_ns > 5
  let errors = errors + 1
end
if idd_pd_ua <= 0
  let errors = errors + 1
end

let seq_errors = errors
print ready_us mute_fall_us fast1_fall_us fast2_fall_us fast3_fall_us fast4_fall_us bias_en_rise_ns clear_ns idd_pd_ua seq_errors
.endc
.end
