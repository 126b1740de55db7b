v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 80 0 0 {name=p5 lab=gp}
C {iopin.sym} -200 100 0 0 {name=p6 lab=gn}
C {ipin.sym} -200 120 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -200 140 0 0 {name=p8 lab=vbn}
C {ipin.sym} -200 160 0 0 {name=p9 lab=vbp}
C {ipin.sym} -200 180 0 0 {name=p10 lab=vcp}
C {ipin.sym} -200 200 0 0 {name=p11 lab=vbr}
C {iopin.sym} -200 220 0 0 {name=p12 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W="'40*k'"
L=0.15
nf=8
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.625*(40*k)*0.29'"
pd="'8*((40*k)/8+0.29)'"
ps="'10*((40*k)/8+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=lM1_D sig_type=std_logic lab=fp}
C {lab_pin.sym} -20 0 0 0 {name=lM1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 2 0 {name=lM1_S sig_type=std_logic lab=tail}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 2 0 {name=lM1_B sig_type=std_logic lab=vss}
T {gm1 about 2.3 mS at 100 uA (k=1), wide so the tail keeps Vdsat + 0.1 V at ss -40 C} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=M2
W="'40*k'"
L=0.15
nf=8
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.625*(40*k)*0.29'"
pd="'8*((40*k)/8+0.29)'"
ps="'10*((40*k)/8+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 -30 2 0 {name=lM2_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 0 0 0 {name=lM2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 2 0 {name=lM2_S sig_type=std_logic lab=tail}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=lM2_B sig_type=std_logic lab=vss}
T {as M1, common-centroid partner} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
W="'40*k'"
L=1
nf=4
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.75*(40*k)*0.29'"
pd="'4*((40*k)/4+0.29)'"
ps="'6*((40*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -30 2 0 {name=lM3_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=lM3_G sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 2 0 {name=lM3_S sig_type=std_logic lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 2 0 {name=lM3_B sig_type=std_logic lab=vss}
T {tail, 20 constant-gm units} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4
W="'80*k'"
L=1
nf=8
mult=1
ad="'0.5*(80*k)*0.29'"
as="'0.625*(80*k)*0.29'"
pd="'8*((80*k)/8+0.29)'"
ps="'10*((80*k)/8+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 30 2 0 {name=lM4_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 1240 0 0 0 {name=lM4_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -30 2 0 {name=lM4_S sig_type=std_logic lab=vdd}
N 1280 0 1320 0 {lab=vdd}
C {lab_pin.sym} 1320 0 2 0 {name=lM4_B sig_type=std_logic lab=vdd}
T {fold source, 20 units, so the cascode keeps current with the whole tail on one side} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5
W="'80*k'"
L=1
nf=8
mult=1
ad="'0.5*(80*k)*0.29'"
as="'0.625*(80*k)*0.29'"
pd="'8*((80*k)/8+0.29)'"
ps="'10*((80*k)/8+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 30 2 0 {name=lM5_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 1660 0 0 0 {name=lM5_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -30 2 0 {name=lM5_S sig_type=std_logic lab=vdd}
N 1700 0 1740 0 {lab=vdd}
C {lab_pin.sym} 1740 0 2 0 {name=lM5_B sig_type=std_logic lab=vdd}
T {fold source, as M4} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M6
W="'40*k'"
L=0.5
nf=4
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.75*(40*k)*0.29'"
pd="'4*((40*k)/4+0.29)'"
ps="'6*((40*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 30 2 0 {name=lM6_D sig_type=std_logic lab=gn}
C {lab_pin.sym} 2080 0 0 0 {name=lM6_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 -30 2 0 {name=lM6_S sig_type=std_logic lab=fn}
N 2120 0 2160 0 {lab=fn}
C {lab_pin.sym} 2160 0 2 0 {name=lM6_B sig_type=std_logic lab=fn}
T {fold cascode, 100 uA at the vcp current density} 2180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=M7
W="'40*k'"
L=0.5
nf=4
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.75*(40*k)*0.29'"
pd="'4*((40*k)/4+0.29)'"
ps="'6*((40*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 190 2 0 {name=lM7_D sig_type=std_logic lab=gp}
C {lab_pin.sym} -20 160 0 0 {name=lM7_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 130 2 0 {name=lM7_S sig_type=std_logic lab=fp}
N 20 160 60 160 {lab=fp}
C {lab_pin.sym} 60 160 2 0 {name=lM7_B sig_type=std_logic lab=fp}
T {fold cascode, as M6} 80 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=M8
W="'2*nsink*k'"
L=1
nf=1
mult=1
ad="'1*(2*nsink*k)*0.29'"
as="'1*(2*nsink*k)*0.29'"
pd="'2*((2*nsink*k)/1+0.29)'"
ps="'2*((2*nsink*k)/1+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 130 2 0 {name=lM8_D sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 160 0 0 {name=lM8_G sig_type=std_logic lab=sink}
C {lab_pin.sym} 440 190 2 0 {name=lM8_S sig_type=std_logic lab=vss}
N 440 160 480 160 {lab=vss}
C {lab_pin.sym} 480 160 2 0 {name=lM8_B sig_type=std_logic lab=vss}
T {sink, set by the element loop so that R carries no DC current} 500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=M9
W="'2*nsink*k'"
L=1
nf=1
mult=1
ad="'1*(2*nsink*k)*0.29'"
as="'1*(2*nsink*k)*0.29'"
pd="'2*((2*nsink*k)/1+0.29)'"
ps="'2*((2*nsink*k)/1+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 130 2 0 {name=lM9_D sig_type=std_logic lab=gp}
C {lab_pin.sym} 820 160 0 0 {name=lM9_G sig_type=std_logic lab=sink}
C {lab_pin.sym} 860 190 2 0 {name=lM9_S sig_type=std_logic lab=vss}
N 860 160 900 160 {lab=vss}
C {lab_pin.sym} 900 160 2 0 {name=lM9_B sig_type=std_logic lab=vss}
T {sink, as M8} 920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 160 0 0 {name=M10
W="'50*k'"
L=0.25
nf=4
mult=1
ad="'0.5*(50*k)*0.29'"
as="'0.75*(50*k)*0.29'"
pd="'4*((50*k)/4+0.29)'"
ps="'6*((50*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1280 130 2 0 {name=lM10_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 1240 160 0 0 {name=lM10_G sig_type=std_logic lab=gn}
C {lab_pin.sym} 1280 190 2 0 {name=lM10_S sig_type=std_logic lab=vss}
N 1280 160 1320 160 {lab=vss}
C {lab_pin.sym} 1320 160 2 0 {name=lM10_B sig_type=std_logic lab=vss}
T {load, gmL about 2 mS, L=0.25 for output resistance, low Vgs for shifter headroom} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 160 0 0 {name=M11
W="'50*k'"
L=0.25
nf=4
mult=1
ad="'0.5*(50*k)*0.29'"
as="'0.75*(50*k)*0.29'"
pd="'4*((50*k)/4+0.29)'"
ps="'6*((50*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 130 2 0 {name=lM11_D sig_type=std_logic lab=dp}
C {lab_pin.sym} 1660 160 0 0 {name=lM11_G sig_type=std_logic lab=gp}
C {lab_pin.sym} 1700 190 2 0 {name=lM11_S sig_type=std_logic lab=vss}
N 1700 160 1740 160 {lab=vss}
C {lab_pin.sym} 1740 160 2 0 {name=lM11_B sig_type=std_logic lab=vss}
T {load, as M10} 1760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=M12
W="'40*k'"
L=1
nf=4
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.75*(40*k)*0.29'"
pd="'4*((40*k)/4+0.29)'"
ps="'6*((40*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 190 2 0 {name=lM12_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 160 0 0 {name=lM12_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 130 2 0 {name=lM12_S sig_type=std_logic lab=vdd}
N 2120 160 2160 160 {lab=vdd}
C {lab_pin.sym} 2160 160 2 0 {name=lM12_B sig_type=std_logic lab=vdd}
T {load source, 10 units} 2180 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M13
W="'40*k'"
L=1
nf=4
mult=1
ad="'0.5*(40*k)*0.29'"
as="'0.75*(40*k)*0.29'"
pd="'4*((40*k)/4+0.29)'"
ps="'6*((40*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 350 2 0 {name=lM13_D sig_type=std_logic lab=dp}
C {lab_pin.sym} -20 320 0 0 {name=lM13_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 290 2 0 {name=lM13_S sig_type=std_logic lab=vdd}
N 20 320 60 320 {lab=vdd}
C {lab_pin.sym} 60 320 2 0 {name=lM13_B sig_type=std_logic lab=vdd}
T {load source, as M12} 80 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 320 0 0 {name=R1
W=1.41
L="'rlen/k'"
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 0 {name=lR1_P sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 350 0 0 {name=lR1_M sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 320 0 0 {name=lR1_B sig_type=std_logic lab=vss}
T {top gain, about 2.7 kohm at k=1} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 320 0 0 {name=R2
W=1.41
L="'rlen/k'"
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 840 290 0 0 {name=lR2_P sig_type=std_logic lab=dp}
C {lab_pin.sym} 840 350 0 0 {name=lR2_M sig_type=std_logic lab=gp}
C {lab_pin.sym} 820 320 0 0 {name=lR2_B sig_type=std_logic lab=vss}
T {as R1} 920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 320 0 0 {name=M14
W="'wtri*k'"
L="'ltri'"
nf=4
mult=1
ad="'0.5*(wtri*k)*0.29'"
as="'0.75*(wtri*k)*0.29'"
pd="'4*((wtri*k)/4+0.29)'"
ps="'6*((wtri*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 290 2 0 {name=lM14_D sig_type=std_logic lab=dn}
C {lab_pin.sym} 1240 320 0 0 {name=lM14_G sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 350 2 0 {name=lM14_S sig_type=std_logic lab=gn}
N 1280 320 1320 320 {lab=gn}
C {lab_pin.sym} 1320 320 2 0 {name=lM14_B sig_type=std_logic lab=gn}
T {triode in an isolated p-well on its source, so no body effect eats the overdrive at ss -40 C; four short fingers, so its deep n-well keeps clear of the pmos wells beside the load} 1340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=M15
W="'wtri*k'"
L="'ltri'"
nf=4
mult=1
ad="'0.5*(wtri*k)*0.29'"
as="'0.75*(wtri*k)*0.29'"
pd="'4*((wtri*k)/4+0.29)'"
ps="'6*((wtri*k)/4+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 290 2 0 {name=lM15_D sig_type=std_logic lab=dp}
C {lab_pin.sym} 1660 320 0 0 {name=lM15_G sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1700 350 2 0 {name=lM15_S sig_type=std_logic lab=gp}
N 1700 320 1740 320 {lab=gp}
C {lab_pin.sym} 1740 320 2 0 {name=lM15_B sig_type=std_logic lab=gp}
T {triode, as M14} 1760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=M16
W="'16*k*mf'"
L=0.35
nf="'2*mf'"
mult=1
ad="'0.5*(16*k*mf)*0.29'"
as="'(mf+1)/(2*mf)*(16*k*mf)*0.29'"
pd="'2*mf*(8*k+0.29)'"
ps="'2*(mf+1)*(8*k+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 350 2 0 {name=lM16_D sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 320 0 0 {name=lM16_G sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 290 2 0 {name=lM16_S sig_type=std_logic lab=outn}
N 2120 320 2160 320 {lab=outn}
C {lab_pin.sym} 2160 320 2 0 {name=lM16_B sig_type=std_logic lab=outn}
T {level shifter, well on its source, lifts about 0.45 V; mf copies of a 16 um unit at k=1, because at minimum gain its Vt mismatch reaches the output almost undivided} 2180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M17
W="'16*k*mf'"
L=0.35
nf="'2*mf'"
mult=1
ad="'0.5*(16*k*mf)*0.29'"
as="'(mf+1)/(2*mf)*(16*k*mf)*0.29'"
pd="'2*mf*(8*k+0.29)'"
ps="'2*(mf+1)*(8*k+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 510 2 0 {name=lM17_D sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=lM17_G sig_type=std_logic lab=dp}
C {lab_pin.sym} 20 450 2 0 {name=lM17_S sig_type=std_logic lab=outp}
N 20 480 60 480 {lab=outp}
C {lab_pin.sym} 60 480 2 0 {name=lM17_B sig_type=std_logic lab=outp}
T {level shifter, as M16} 80 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=M18
W="'20*k*mf'"
L=1
nf="'2*mf'"
mult=1
ad="'0.5*(20*k*mf)*0.29'"
as="'(mf+1)/(2*mf)*(20*k*mf)*0.29'"
pd="'2*mf*(10*k+0.29)'"
ps="'2*(mf+1)*(10*k+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 510 2 0 {name=lM18_D sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 480 0 0 {name=lM18_G sig_type=std_logic lab=vbr}
C {lab_pin.sym} 440 450 2 0 {name=lM18_S sig_type=std_logic lab=vdd}
N 440 480 480 480 {lab=vdd}
C {lab_pin.sym} 480 480 2 0 {name=lM18_B sig_type=std_logic lab=vdd}
T {shifter source, 5 reference units per copy, so that every follower copy runs at one current density and lifts the same} 500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=M19
W="'20*k*mf'"
L=1
nf="'2*mf'"
mult=1
ad="'0.5*(20*k*mf)*0.29'"
as="'(mf+1)/(2*mf)*(20*k*mf)*0.29'"
pd="'2*mf*(10*k+0.29)'"
ps="'2*(mf+1)*(10*k+0.29)'"
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 510 2 0 {name=lM19_D sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 480 0 0 {name=lM19_G sig_type=std_logic lab=vbr}
C {lab_pin.sym} 860 450 2 0 {name=lM19_S sig_type=std_logic lab=vdd}
N 860 480 900 480 {lab=vdd}
C {lab_pin.sym} 900 480 2 0 {name=lM19_B sig_type=std_logic lab=vdd}
T {shifter source, as M18} 920 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 480 0 0 {name=R3
W=0.69
L=46
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1260 450 0 0 {name=lR3_P sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 510 0 0 {name=lR3_M sig_type=std_logic lab=gcm}
C {lab_pin.sym} 1240 480 0 0 {name=lR3_B sig_type=std_logic lab=vss}
T {averages the load gates, 20 kohm keeps the amplifier gates off the fast node} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 480 0 0 {name=R4
W=0.69
L=46
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1680 450 0 0 {name=lR4_P sig_type=std_logic lab=gn}
C {lab_pin.sym} 1680 510 0 0 {name=lR4_M sig_type=std_logic lab=gcm}
C {lab_pin.sym} 1660 480 0 0 {name=lR4_B sig_type=std_logic lab=vss}
T {as R3} 1760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 480 0 0 {name=R5
W=0.69
L=46
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 2100 450 0 0 {name=lR5_P sig_type=std_logic lab=dp}
C {lab_pin.sym} 2100 510 0 0 {name=lR5_M sig_type=std_logic lab=dcm}
C {lab_pin.sym} 2080 480 0 0 {name=lR5_B sig_type=std_logic lab=vss}
T {averages the load drains, as R3} 2180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R6
W=0.69
L=46
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 0 610 0 0 {name=lR6_P sig_type=std_logic lab=dn}
C {lab_pin.sym} 0 670 0 0 {name=lR6_M sig_type=std_logic lab=dcm}
C {lab_pin.sym} -20 640 0 0 {name=lR6_B sig_type=std_logic lab=vss}
T {as R5} 80 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 640 0 0 {name=M20
W=10
L=5
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 670 2 0 {name=lM20_D sig_type=std_logic lab=sense}
C {lab_pin.sym} 400 640 0 0 {name=lM20_G sig_type=std_logic lab=gcm}
C {lab_pin.sym} 440 610 2 0 {name=lM20_S sig_type=std_logic lab=share}
N 440 640 480 640 {lab=share}
C {lab_pin.sym} 480 640 2 0 {name=lM20_B sig_type=std_logic lab=share}
T {element loop input, 50 um2 for about 1.5 mV of offset} 500 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 640 0 0 {name=M21
W=10
L=5
nf=1
mult=1
ad=2.9
as=2.9
pd=20.58
ps=20.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 860 670 2 0 {name=lM21_D sig_type=std_logic lab=sink}
C {lab_pin.sym} 820 640 0 0 {name=lM21_G sig_type=std_logic lab=dcm}
C {lab_pin.sym} 860 610 2 0 {name=lM21_S sig_type=std_logic lab=share}
N 860 640 900 640 {lab=share}
C {lab_pin.sym} 900 640 2 0 {name=lM21_B sig_type=std_logic lab=share}
T {element loop input, as M20} 920 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 640 0 0 {name=M24
W=4
L=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 610 2 0 {name=lM24_D sig_type=std_logic lab=sense}
C {lab_pin.sym} 1240 640 0 0 {name=lM24_G sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 670 2 0 {name=lM24_S sig_type=std_logic lab=vss}
N 1280 640 1320 640 {lab=vss}
C {lab_pin.sym} 1320 640 2 0 {name=lM24_B sig_type=std_logic lab=vss}
T {element loop mirror, long for matching} 1340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 640 0 0 {name=M25
W=4
L=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 610 2 0 {name=lM25_D sig_type=std_logic lab=sink}
C {lab_pin.sym} 1660 640 0 0 {name=lM25_G sig_type=std_logic lab=sense}
C {lab_pin.sym} 1700 670 2 0 {name=lM25_S sig_type=std_logic lab=vss}
N 1700 640 1740 640 {lab=vss}
C {lab_pin.sym} 1740 640 2 0 {name=lM25_B sig_type=std_logic lab=vss}
T {element loop mirror, its output drives the sinks} 1760 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=M26
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 670 2 0 {name=lM26_D sig_type=std_logic lab=share}
C {lab_pin.sym} 2080 640 0 0 {name=lM26_G sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 610 2 0 {name=lM26_S sig_type=std_logic lab=vdd}
N 2120 640 2160 640 {lab=vdd}
C {lab_pin.sym} 2160 640 2 0 {name=lM26_B sig_type=std_logic lab=vdd}
T {element loop tail, one unit} 2180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C1
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 0 770 0 0 {name=lC1_c0 sig_type=std_logic lab=sink}
C {lab_pin.sym} 0 830 0 0 {name=lC1_c1 sig_type=std_logic lab=vss}
T {1 pF makes the element loop dominant at its own node, well below the averaging poles} 80 840 0 0 0.2 0.2 {}
