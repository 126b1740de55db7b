* storvga analog core

.subckt storvga_core inp inn outp outn vctrl iref bias_en fast mute vdd vss
xbias iref bias_en vbn_gm vbp_gm vcp vbn_ref vbp_ref vdd vss vga_bias
xchain inp inn mute corrp corrn vtri chp chn vbn_gm vbp_gm vcp vbn_ref vbp_ref bias_en vdd vss vga_chain
xout chp chn outp outn vbn_ref bias_en vdd vss vga_outbuf
xdcoc outp outn fast bias_en corrp corrn cmfb cmfb vbn_ref vbp_ref vdd vss vga_dcoc
xctrl vctrl vtri vtri vlim vlim bias_en vbp_gm vcp vbn_ref vbp_ref vdd vss vga_ctrl

* wire estimates
cbias1 vbn_gm vss 100f
cbias2 vbp_gm vss 100f
cbias3 vcp vss 60f
cbias4 vbn_ref vss 80f
cbias5 vbp_ref vss 80f
cout1 outp vss 30f
cout2 outn vss 30f
cvtri vtri vss 50f
.ends storvga_core
