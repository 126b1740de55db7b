storvga model: fine control sweep at 10 MHz
.control
pre_osdi $MODEL_OSDI
.endc
.include $MODEL_CARD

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

nvga inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 vga
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
op
set vmax = "$&v(vdd)"
set step = 0
repeat 97
  let vv = $step * $vmax / 96
  set vset = "$&vv"
  alter vc dc = $vset
  ac lin 1 10e6 10e6
  let gg = db(v(outp) - v(outn))
  echo sweep: $step $vset $&gg
  let next = $step + 1
  set step = "$&next"
end
.endc
.end
