* storvga analog core

.subckt storvga_core inp inn outp outn vctrl iref bias_en fast1 fast2 fast3 fast4 mute vdd vss
xbias iref bias_en vbn_gm vbp_gm vcp vbn_ref vbp_ref vdd vss vga_bias
xchain inp inn mute corrp corrn vtri chp chn vbn_gm vbp_gm vcp vbn_ref vbp_ref bias_en vdd vss vga_chain
xout chp chn outp outn vbn_ref bias_en vdd vss vga_outbuf
xdcoc outp outn fast1 fast2 fast3 fast4 bias_en mute corrp corrn cmfb cmfb cms cms vbn_gm vbp_gm vbn_ref vctrl vlim vtri vdd vss vga_dcoc
xctrl vctrl vtri vtri vlim vlim bias_en vbp_gm vcp vbn_ref vbp_ref vdd vss vga_ctrl

* wire estimates
cbias1 vbn_gm vss 100f
cbias2 vbp_gm vss 100f
cbias3 vcp vss 60f
cbias4 vbn_ref vss 80f
cbias5 vbp_ref vss 80f
cout1 outp vss 30f
cout2 outn vss 30f
cchain1 chp vss 20f $ chain to output stage
cchain2 chn vss 20f
ccorr1 corrp vss 30f $ integrator to stage 1 load gates
ccorr2 corrn vss 30f
cvtri vtri vss 50f
.ends storvga_core
