storvga model: two tones at 9 and 11 MHz, maximum gain, normal mode
.control
pre_osdi $MODEL_OSDI
.endc
.include $MODEL_CARD

.param amp = 0.1m
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
ven bias_en 0 {vdd}
vfast fast 0 0
vmute mute 0 0
vc vctrl 0 0

* amp is each tone's differential peak at the source
bsp sp 0 v = 0.9 + 0.5 * amp * (sin(2 * pi * 9e6 * time) + sin(2 * pi * 11e6 * time))
bsn sn 0 v = 0.9 - 0.5 * amp * (sin(2 * pi * 9e6 * time) + sin(2 * pi * 11e6 * time))
rsp sp inp 500
rsn sn inn 500

nvga inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 vga
clp outp 0 0.5p
cln outn 0 0.5p

.control
set num_threads=1
foreach level $LEVELS
  alterparam amp = $level
  reset
  tran 0.25n 3u
  let source = v(sp) - v(sn)
  let output = v(outp) - v(outn)
  wrdata two_tone_{$level}.txt source output
  echo level: $level
end
.endc
.end
