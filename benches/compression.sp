storvga compression: output 1 dB compression at maximum gain, stepped 10 MHz tone
.include $ROOT/benches/fixtures/awake.spice
.include $ROOT/spice/storvga_core.spice

* tone amplitude steps every 300 ns, differential peak at the source
vamp amp 0 pwl(0 0.25m 300n 0.25m 300.1n 0.5m 600n 0.5m 600.1n 1m 900n 1m 900.1n 1.5m
+ 1200n 1.5m 1200.1n 2m 1500n 2m 1500.1n 2.5m 1800n 2.5m 1800.1n 3m 2100n 3m 2100.1n 4m
+ 2400n 4m 2400.1n 5m 2700n 5m 2700.1n 6.5m 3000n 6.5m 3000.1n 8m 3300n 8m)
bsp sp 0 v = 0.9 + 0.5 * v(amp) * sin(2 * pi * 10e6 * time)
bsn sn 0 v = 0.9 - 0.5 * v(amp) * sin(2 * pi * 10e6 * time)

xdut inp inn outp outn vctrl iref bias_en fast fast fast fast mute vdd 0 storvga_core

.control
set num_threads=1
tran 0.2n 3.3u
wrdata compression.txt v(sp)-v(sn) v(outp)-v(outn)
.endc
.end
