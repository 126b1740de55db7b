storvga sequencer bench: the core model at its defaults, held awake in normal mode
.control
pre_osdi $MODEL_OSDI
.endc

.model vga storvga_model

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
set cm = "$&out_cm"
ac lin 1 10e6 10e6
let gain = db((v(outp) - v(outn)) / (v(sp) - v(sn)))
echo settled: $cm $&gain
.endc
.end
