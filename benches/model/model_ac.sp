storvga model: awake, control sweep, response and loop corner in each gear
.control
pre_osdi $MODEL_OSDI
.endc
.include $MODEL_CARD

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 {vdd}
vfast1 fast1 0 0
vfast2 fast2 0 0
vfast3 fast3 0 0
vfast4 fast4 0 0
vmute mute 0 0
vc vctrl 0 0

vsp sp 0 dc 0.9 ac 0.5
vsn sn 0 dc 0.9 ac -0.5
rsp sp inp 500
rsn sn inn 500

nvga inp inn outp outn vctrl iref bias_en fast1 fast2 fast3 fast4 mute vdd 0 vga
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
let supply = -i(vdd)
echo point: $&out_cm $&supply $&v(iref)
set vmax = "$&v(vdd)"

* control sweep at 10 MHz
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let vv = $k * $vmax / 24
  set vset = "$&vv"
  alter vc dc = $vset
  ac lin 1 10e6 10e6
  let gg = db(v(outp) - v(outn))
  echo sweep: $k $vset $&gg
end

* maximum gain, whole band
alter vc dc = 0
ac dec 40 100 3e9
let g = db(v(outp) - v(outn))
wrdata response.txt g

* loop corner as the groups drop out, group 1 first; gear 4 is all groups on. The corner is
* taken 3 dB below the largest gain up to 100 MHz, which stays in the passband at every gear.
foreach gear 4 3 2 1 0
  alter vfast1 dc = 0
  alter vfast2 dc = 0
  alter vfast3 dc = 0
  alter vfast4 dc = 0
  if $gear ge 4
    alter vfast1 dc = $vmax
  end
  if $gear ge 3
    alter vfast2 dc = $vmax
  end
  if $gear ge 2
    alter vfast3 dc = $vmax
  end
  if $gear ge 1
    alter vfast4 dc = $vmax
  end
  ac dec 40 100 1e8
  let gl = db(v(outp) - v(outn))
  meas ac glmax max gl
  let gl3 = glmax - 3
  let corner = -1
  meas ac corner when gl=gl3 rise=1
  echo gear: $gear $&corner
end
.endc
.end
