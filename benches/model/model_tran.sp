storvga model: power-down, release with the fast groups on, then a stepped 10 MHz tone in normal mode
.control
pre_osdi $MODEL_OSDI
.endc
.include $MODEL_CARD

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 pwl(0 0 300n 0 301n {vdd})
vfast fast 0 pwl(0 0 300n 0 301n {vdd} 1300n {vdd} 1301n 0)
vmute mute 0 0
vc vctrl 0 0

* tone amplitude steps every 250 ns from 1.8 us, differential peak at the source
vamp amp 0 pwl(0 0.25m 2050n 0.25m 2050.1n 0.5m 2300n 0.5m 2300.1n 1m 2550n 1m 2550.1n 2m
+ 2800n 2m 2800.1n 3m 3050n 3m 3050.1n 4m 3300n 4m 3300.1n 5m 3550n 5m 3550.1n 6.5m
+ 3800n 6.5m 3800.1n 8m 4050n 8m)
vgate tone 0 pwl(0 0 1800n 0 1801n 1)
bsp sp 0 v = 0.9 + 0.5 * v(tone) * v(amp) * sin(2 * pi * 10e6 * time)
bsn sn 0 v = 0.9 - 0.5 * v(tone) * v(amp) * sin(2 * pi * 10e6 * time)
rsp sp inp 500
rsn sn inn 500

nvga inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 vga
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
save outp outn sp sn vdd#branch
tran 1n 4.05u
let source = v(sp) - v(sn)
let supply = -i(vdd)
wrdata transient.txt v(outp) v(outn) source supply
.endc
.end
