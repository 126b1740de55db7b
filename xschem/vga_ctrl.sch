v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=vctrl}
C {opin.sym} -200 20 0 0 {name=p2 lab=vtri}
C {ipin.sym} -200 40 0 0 {name=p3 lab=vtri_sense}
C {opin.sym} -200 60 0 0 {name=p4 lab=vlim}
C {ipin.sym} -200 80 0 0 {name=p5 lab=vlim_sense}
C {ipin.sym} -200 100 0 0 {name=p6 lab=bias_en}
C {ipin.sym} -200 120 0 0 {name=p7 lab=vbp_gm}
C {ipin.sym} -200 140 0 0 {name=p8 lab=vcp}
C {ipin.sym} -200 160 0 0 {name=p9 lab=vbn_ref}
C {ipin.sym} -200 180 0 0 {name=p10 lab=vbp_ref}
C {iopin.sym} -200 200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p12 lab=vss}
T {vtri_sense and vlim_sense close the two loops outside the cell, so a testbench can break them; the core ties each to its output} -200 260 0 0 0.2 0.2 {}
T {MLA and MLB run 0.42 and 2 source units per finger and the four strings, half a stage unit of element, carry 8 units, so x meets b when gmL (R||Rtri) of a stage unit is 2 - 0.42, about 1.55 to 1.7 over corners once the central difference and the strings are counted} -200 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MLA
W=237.5
L=0.25
nf=19
mult=1
ad=36.25
as=36.25
pd=255.8
ps=255.8
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=lMLA_D sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=lMLA_G sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 2 0 {name=lMLA_S sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 2 0 {name=lMLA_B sig_type=std_logic lab=vss}
T {replica load at 0.42 of the stage load density, nineteen fingers of the stage load (12.5/0.25)} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 0 0 0 {name=MLB
W=200
L=0.25
nf=16
mult=1
ad=29
as=32.62
pd=204.6
ps=230.2
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 -30 2 0 {name=lMLB_D sig_type=std_logic lab=b}
C {lab_pin.sym} 400 0 0 0 {name=lMLB_G sig_type=std_logic lab=b}
C {lab_pin.sym} 440 30 2 0 {name=lMLB_S sig_type=std_logic lab=vss}
N 440 0 480 0 {lab=vss}
C {lab_pin.sym} 480 0 2 0 {name=lMLB_B sig_type=std_logic lab=vss}
T {replica load at twice the stage density, sixteen fingers; b - a spans the load's 1/gm about its own density} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MT0A
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -30 2 0 {name=lMT0A_D sig_type=std_logic lab=x}
C {lab_pin.sym} 820 0 0 0 {name=lMT0A_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 860 30 2 0 {name=lMT0A_S sig_type=std_logic lab=mid0}
N 860 0 900 0 {lab=mid0}
C {lab_pin.sym} 900 0 2 0 {name=lMT0A_B sig_type=std_logic lab=mid0}
T {triode of the stage unit (16/0.5, two fingers), body on its source in an isolated p-well} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MT0B
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 2 0 {name=lMT0B_D sig_type=std_logic lab=mid0}
C {lab_pin.sym} 1240 0 0 0 {name=lMT0B_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 1280 30 2 0 {name=lMT0B_S sig_type=std_logic lab=a}
N 1280 0 1320 0 {lab=a}
C {lab_pin.sym} 1320 0 2 0 {name=lMT0B_B sig_type=std_logic lab=a}
T {as MT0A; two in series halve the drop across each, so the string reads close to the small-signal conductance} 1340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MT1A
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 2 0 {name=lMT1A_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1660 0 0 0 {name=lMT1A_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 1700 30 2 0 {name=lMT1A_S sig_type=std_logic lab=mid1}
N 1700 0 1740 0 {lab=mid1}
C {lab_pin.sym} 1740 0 2 0 {name=lMT1A_B sig_type=std_logic lab=mid1}
T {as MT0A} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT1B
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 2 0 {name=lMT1B_D sig_type=std_logic lab=mid1}
C {lab_pin.sym} 2080 0 0 0 {name=lMT1B_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 2120 30 2 0 {name=lMT1B_S sig_type=std_logic lab=a}
N 2120 0 2160 0 {lab=a}
C {lab_pin.sym} 2160 0 2 0 {name=lMT1B_B sig_type=std_logic lab=a}
T {as MT0B} 2180 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MT2A
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 130 2 0 {name=lMT2A_D sig_type=std_logic lab=x}
C {lab_pin.sym} -20 160 0 0 {name=lMT2A_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 20 190 2 0 {name=lMT2A_S sig_type=std_logic lab=mid2}
N 20 160 60 160 {lab=mid2}
C {lab_pin.sym} 60 160 2 0 {name=lMT2A_B sig_type=std_logic lab=mid2}
T {as MT0A} 80 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MT2B
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 130 2 0 {name=lMT2B_D sig_type=std_logic lab=mid2}
C {lab_pin.sym} 400 160 0 0 {name=lMT2B_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 440 190 2 0 {name=lMT2B_S sig_type=std_logic lab=a}
N 440 160 480 160 {lab=a}
C {lab_pin.sym} 480 160 2 0 {name=lMT2B_B sig_type=std_logic lab=a}
T {as MT0B} 500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=MT3A
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 130 2 0 {name=lMT3A_D sig_type=std_logic lab=x}
C {lab_pin.sym} 820 160 0 0 {name=lMT3A_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 860 190 2 0 {name=lMT3A_S sig_type=std_logic lab=mid3}
N 860 160 900 160 {lab=mid3}
C {lab_pin.sym} 900 160 2 0 {name=lMT3A_B sig_type=std_logic lab=mid3}
T {as MT0A} 920 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MT3B
W=16
L=0.5
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 130 2 0 {name=lMT3B_D sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1240 160 0 0 {name=lMT3B_G sig_type=std_logic lab=vlim_sense}
C {lab_pin.sym} 1280 190 2 0 {name=lMT3B_S sig_type=std_logic lab=a}
N 1280 160 1320 160 {lab=a}
C {lab_pin.sym} 1320 160 2 0 {name=lMT3B_B sig_type=std_logic lab=a}
T {as MT0B} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 160 0 0 {name=MSX
W=80
L=1
nf=8
mult=1
ad=11.6
as=14.5
pd=82.32
ps=102.9
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 190 2 0 {name=lMSX_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1660 160 0 0 {name=lMSX_G sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 1700 130 2 0 {name=lMSX_S sig_type=std_logic lab=vdd}
N 1700 160 1740 160 {lab=vdd}
C {lab_pin.sym} 1740 160 2 0 {name=lMSX_B sig_type=std_logic lab=vdd}
T {element current, eight fingers of the stage load source (10/1)} 1760 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MSB
W=320
L=1
nf=32
mult=1
ad=46.4
as=49.3
pd=329.3
ps=349.9
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 190 2 0 {name=lMSB_D sig_type=std_logic lab=b}
C {lab_pin.sym} 2080 160 0 0 {name=lMSB_G sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 2120 130 2 0 {name=lMSB_S sig_type=std_logic lab=vdd}
N 2120 160 2160 160 {lab=vdd}
C {lab_pin.sym} 2160 160 2 0 {name=lMSB_B sig_type=std_logic lab=vdd}
T {thirty-two fingers of the stage load source into MLB} 2180 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MX
W=8
L=16
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 290 2 0 {name=lMX_D sig_type=std_logic lab=y}
C {lab_pin.sym} -20 320 0 0 {name=lMX_G sig_type=std_logic lab=x}
C {lab_pin.sym} 20 350 2 0 {name=lMX_S sig_type=std_logic lab=vss}
N 20 320 60 320 {lab=vss}
C {lab_pin.sym} 60 320 2 0 {name=lMX_B sig_type=std_logic lab=vss}
T {replica amplifier input, gate at the load level, 128 um2 for 0.7 mV offset} 80 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=MB
W=8
L=16
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 290 2 0 {name=lMB_D sig_type=std_logic lab=m}
C {lab_pin.sym} 400 320 0 0 {name=lMB_G sig_type=std_logic lab=b}
C {lab_pin.sym} 440 350 2 0 {name=lMB_S sig_type=std_logic lab=vss}
N 440 320 480 320 {lab=vss}
C {lab_pin.sym} 480 320 2 0 {name=lMB_B sig_type=std_logic lab=vss}
T {as MX} 500 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 320 0 0 {name=MPM
W=16
L=8
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 350 2 0 {name=lMPM_D sig_type=std_logic lab=m}
C {lab_pin.sym} 820 320 0 0 {name=lMPM_G sig_type=std_logic lab=m}
C {lab_pin.sym} 860 290 2 0 {name=lMPM_S sig_type=std_logic lab=vdd}
N 860 320 900 320 {lab=vdd}
C {lab_pin.sym} 900 320 2 0 {name=lMPM_B sig_type=std_logic lab=vdd}
T {amplifier mirror in strong inversion, so its mismatch reaches the input divided by about four} 920 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 320 0 0 {name=MPY
W=16
L=8
nf=2
mult=1
ad=2.32
as=4.64
pd=16.58
ps=33.16
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 350 2 0 {name=lMPY_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1240 320 0 0 {name=lMPY_G sig_type=std_logic lab=m}
C {lab_pin.sym} 1280 290 2 0 {name=lMPY_S sig_type=std_logic lab=vdd}
N 1280 320 1320 320 {lab=vdd}
C {lab_pin.sym} 1320 320 2 0 {name=lMPY_B sig_type=std_logic lab=vdd}
T {as MPM} 1340 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 320 0 0 {name=MO
W=64
L=2
nf=8
mult=1
ad=9.28
as=11.6
pd=66.32
ps=82.9
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 350 2 0 {name=lMO_D sig_type=std_logic lab=vlim}
C {lab_pin.sym} 1660 320 0 0 {name=lMO_G sig_type=std_logic lab=y}
C {lab_pin.sym} 1700 290 2 0 {name=lMO_S sig_type=std_logic lab=vdd}
N 1700 320 1740 320 {lab=vdd}
C {lab_pin.sym} 1740 320 2 0 {name=lMO_B sig_type=std_logic lab=vdd}
T {second stage in weak inversion so vlim reaches vdd - 0.15 V; its lower Vsg than MPM costs under 1 mV at the input} 1760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 0 {name=MON
W=48
L=16
nf=6
mult=1
ad=6.96
as=9.28
pd=49.74
ps=66.32
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 290 2 0 {name=lMON_D sig_type=std_logic lab=vlim}
C {lab_pin.sym} 2080 320 0 0 {name=lMON_G sig_type=std_logic lab=b}
C {lab_pin.sym} 2120 350 2 0 {name=lMON_S sig_type=std_logic lab=vss}
N 2120 320 2160 320 {lab=vss}
C {lab_pin.sym} 2160 320 2 0 {name=lMON_B sig_type=std_logic lab=vss}
T {second-stage sink, six times MB on b, so the output pole stays well above the crossing with the sense load at vlim_sense counted; both stages keep one current ratio at every corner} 2180 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MT1
W=1
L=2
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 450 2 0 {name=lMT1_D sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 480 0 0 {name=lMT1_G sig_type=std_logic lab=vbn_ref}
C {lab_pin.sym} 20 510 2 0 {name=lMT1_S sig_type=std_logic lab=vss}
N 20 480 60 480 {lab=vss}
C {lab_pin.sym} 60 480 2 0 {name=lMT1_B sig_type=std_logic lab=vss}
T {buffer tail, 2.5 uA} 80 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 480 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 450 2 0 {name=lM1_D sig_type=std_logic lab=f2}
C {lab_pin.sym} 400 480 0 0 {name=lM1_G sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 440 510 2 0 {name=lM1_S sig_type=std_logic lab=t1}
N 440 480 480 480 {lab=vss}
C {lab_pin.sym} 480 480 2 0 {name=lM1_B sig_type=std_logic lab=vss}
T {buffer pair, standard Vt so it stays saturated with vctrl at vdd} 500 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 450 2 0 {name=lM2_D sig_type=std_logic lab=f1}
C {lab_pin.sym} 820 480 0 0 {name=lM2_G sig_type=std_logic lab=vtri_sense}
C {lab_pin.sym} 860 510 2 0 {name=lM2_S sig_type=std_logic lab=t1}
N 860 480 900 480 {lab=vss}
C {lab_pin.sym} 900 480 2 0 {name=lM2_B sig_type=std_logic lab=vss}
T {as M1} 920 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 480 0 0 {name=MF1
W=8
L=2
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 510 2 0 {name=lMF1_D sig_type=std_logic lab=f1}
C {lab_pin.sym} 1240 480 0 0 {name=lMF1_G sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 1280 450 2 0 {name=lMF1_S sig_type=std_logic lab=vdd}
N 1280 480 1320 480 {lab=vdd}
C {lab_pin.sym} 1320 480 2 0 {name=lMF1_B sig_type=std_logic lab=vdd}
T {fold source, 10 uA, 16 um2 so the fold branches match well inside the MK current} 1340 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MF2
W=8
L=2
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 510 2 0 {name=lMF2_D sig_type=std_logic lab=f2}
C {lab_pin.sym} 1660 480 0 0 {name=lMF2_G sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 1700 450 2 0 {name=lMF2_S sig_type=std_logic lab=vdd}
N 1700 480 1740 480 {lab=vdd}
C {lab_pin.sym} 1740 480 2 0 {name=lMF2_B sig_type=std_logic lab=vdd}
T {as MF1} 1760 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 480 0 0 {name=MC1
W=4
L=0.5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2120 510 2 0 {name=lMC1_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 2080 480 0 0 {name=lMC1_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2120 450 2 0 {name=lMC1_S sig_type=std_logic lab=f1}
N 2120 480 2160 480 {lab=f1}
C {lab_pin.sym} 2160 480 2 0 {name=lMC1_B sig_type=std_logic lab=f1}
T {fold cascode at the stage cascode density} 2180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MC2
W=4
L=0.5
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 670 2 0 {name=lMC2_D sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 640 0 0 {name=lMC2_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 610 2 0 {name=lMC2_S sig_type=std_logic lab=f2}
N 20 640 60 640 {lab=f2}
C {lab_pin.sym} 60 640 2 0 {name=lMC2_B sig_type=std_logic lab=f2}
T {as MC1} 80 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=MN1
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 610 2 0 {name=lMN1_D sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 640 0 0 {name=lMN1_G sig_type=std_logic lab=n1}
C {lab_pin.sym} 440 670 2 0 {name=lMN1_S sig_type=std_logic lab=vss}
N 440 640 480 640 {lab=vss}
C {lab_pin.sym} 480 640 2 0 {name=lMN1_B sig_type=std_logic lab=vss}
T {fold mirror, 32 um2 for the same reason} 500 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 640 0 0 {name=MN2
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 610 2 0 {name=lMN2_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 640 0 0 {name=lMN2_G sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 670 2 0 {name=lMN2_S sig_type=std_logic lab=vss}
N 860 640 900 640 {lab=vss}
C {lab_pin.sym} 900 640 2 0 {name=lMN2_B sig_type=std_logic lab=vss}
T {as MN1} 920 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 640 0 0 {name=MK
W=1
L=4
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 670 2 0 {name=lMK_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 1240 640 0 0 {name=lMK_G sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1280 610 2 0 {name=lMK_S sig_type=std_logic lab=vdd}
N 1280 640 1320 640 {lab=vdd}
C {lab_pin.sym} 1320 640 2 0 {name=lMK_B sig_type=std_logic lab=vdd}
T {0.6 uA into o1, so a starved pair at low vctrl leaves vtri at vss} 1340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 640 0 0 {name=MPO
W=80
L=0.35
nf=8
mult=1
ad=11.6
as=14.5
pd=82.32
ps=102.9
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 670 2 0 {name=lMPO_D sig_type=std_logic lab=vtri}
C {lab_pin.sym} 1660 640 0 0 {name=lMPO_G sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 610 2 0 {name=lMPO_S sig_type=std_logic lab=vlim}
N 1700 640 1740 640 {lab=vlim}
C {lab_pin.sym} 1740 640 2 0 {name=lMPO_B sig_type=std_logic lab=vlim}
T {output from the vlim rail, so vtri never passes vlim; fully on it drops under 1 mV} 1760 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MNO
W=2
L=1
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 610 2 0 {name=lMNO_D sig_type=std_logic lab=vtri}
C {lab_pin.sym} 2080 640 0 0 {name=lMNO_G sig_type=std_logic lab=vbn_ref}
C {lab_pin.sym} 2120 670 2 0 {name=lMNO_S sig_type=std_logic lab=vss}
N 2120 640 2160 640 {lab=vss}
C {lab_pin.sym} 2160 640 2 0 {name=lMNO_B sig_type=std_logic lab=vss}
T {output sink, 10 uA, sets how fast vtri falls} 2180 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MI1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 2 0 {name=lMI1_D sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 800 0 0 {name=lMI1_G sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 830 2 0 {name=lMI1_S sig_type=std_logic lab=vss}
N 20 800 60 800 {lab=vss}
C {lab_pin.sym} 60 800 2 0 {name=lMI1_B sig_type=std_logic lab=vss}
T {power-down inverter} 80 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MI2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 830 2 0 {name=lMI2_D sig_type=std_logic lab=pd}
C {lab_pin.sym} 400 800 0 0 {name=lMI2_G sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 440 770 2 0 {name=lMI2_S sig_type=std_logic lab=vdd}
N 440 800 480 800 {lab=vdd}
C {lab_pin.sym} 480 800 2 0 {name=lMI2_B sig_type=std_logic lab=vdd}
T {power-down inverter} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MD1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 770 2 0 {name=lMD1_D sig_type=std_logic lab=vtri}
C {lab_pin.sym} 820 800 0 0 {name=lMD1_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 830 2 0 {name=lMD1_S sig_type=std_logic lab=vss}
N 860 800 900 800 {lab=vss}
C {lab_pin.sym} 900 800 2 0 {name=lMD1_B sig_type=std_logic lab=vss}
T {holds vtri at vss in power-down} 920 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MD2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 770 2 0 {name=lMD2_D sig_type=std_logic lab=vlim}
C {lab_pin.sym} 1240 800 0 0 {name=lMD2_G sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 830 2 0 {name=lMD2_S sig_type=std_logic lab=vss}
N 1280 800 1320 800 {lab=vss}
C {lab_pin.sym} 1320 800 2 0 {name=lMD2_B sig_type=std_logic lab=vss}
T {holds vlim at vss in power-down} 1340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MU1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 830 2 0 {name=lMU1_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1660 800 0 0 {name=lMU1_G sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1700 770 2 0 {name=lMU1_S sig_type=std_logic lab=vdd}
N 1700 800 1740 800 {lab=vdd}
C {lab_pin.sym} 1740 800 2 0 {name=lMU1_B sig_type=std_logic lab=vdd}
T {holds the second stage off in power-down} 1760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 800 0 0 {name=RR0A
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 2100 770 0 0 {name=lRR0A_P sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 830 0 0 {name=lRR0A_M sig_type=std_logic lab=mid0}
C {lab_pin.sym} 2080 800 0 0 {name=lRR0A_B sig_type=std_logic lab=vss}
T {resistor of the stage unit} 2180 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=RR0B
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 0 930 0 0 {name=lRR0B_P sig_type=std_logic lab=mid0}
C {lab_pin.sym} 0 990 0 0 {name=lRR0B_M sig_type=std_logic lab=a}
C {lab_pin.sym} -20 960 0 0 {name=lRR0B_B sig_type=std_logic lab=vss}
T {as RR0A} 80 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 960 0 0 {name=RR1A
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 420 930 0 0 {name=lRR1A_P sig_type=std_logic lab=x}
C {lab_pin.sym} 420 990 0 0 {name=lRR1A_M sig_type=std_logic lab=mid1}
C {lab_pin.sym} 400 960 0 0 {name=lRR1A_B sig_type=std_logic lab=vss}
T {as RR0A} 500 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 960 0 0 {name=RR1B
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 840 930 0 0 {name=lRR1B_P sig_type=std_logic lab=mid1}
C {lab_pin.sym} 840 990 0 0 {name=lRR1B_M sig_type=std_logic lab=a}
C {lab_pin.sym} 820 960 0 0 {name=lRR1B_B sig_type=std_logic lab=vss}
T {as RR0A} 920 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 960 0 0 {name=RR2A
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1260 930 0 0 {name=lRR2A_P sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 990 0 0 {name=lRR2A_M sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1240 960 0 0 {name=lRR2A_B sig_type=std_logic lab=vss}
T {as RR0A} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 960 0 0 {name=RR2B
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 1680 930 0 0 {name=lRR2B_P sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1680 990 0 0 {name=lRR2B_M sig_type=std_logic lab=a}
C {lab_pin.sym} 1660 960 0 0 {name=lRR2B_B sig_type=std_logic lab=vss}
T {as RR0A} 1760 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 960 0 0 {name=RR3A
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 2100 930 0 0 {name=lRR3A_P sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 990 0 0 {name=lRR3A_M sig_type=std_logic lab=mid3}
C {lab_pin.sym} 2080 960 0 0 {name=lRR3A_B sig_type=std_logic lab=vss}
T {as RR0A} 2180 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RR3B
W=1.41
L=11.5
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 0 1090 0 0 {name=lRR3B_P sig_type=std_logic lab=mid3}
C {lab_pin.sym} 0 1150 0 0 {name=lRR3B_M sig_type=std_logic lab=a}
C {lab_pin.sym} -20 1120 0 0 {name=lRR3B_B sig_type=std_logic lab=vss}
T {as RR0A} 80 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1120 0 0 {name=RC
W=0.35
L=20
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 420 1090 0 0 {name=lRC_P sig_type=std_logic lab=yz}
C {lab_pin.sym} 420 1150 0 0 {name=lRC_M sig_type=std_logic lab=vlim}
C {lab_pin.sym} 400 1120 0 0 {name=lRC_B sig_type=std_logic lab=vss}
T {about 19 kohm, nulling resistor of CC, zero near 17 MHz} 500 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1120 0 0 {name=RZ
W=0.35
L=53
mult=1
model=res_high_po
spiceprefix=X
}
C {lab_pin.sym} 840 1090 0 0 {name=lRZ_P sig_type=std_logic lab=o1}
C {lab_pin.sym} 840 1150 0 0 {name=lRZ_M sig_type=std_logic lab=oz}
C {lab_pin.sym} 820 1120 0 0 {name=lRZ_B sig_type=std_logic lab=vss}
T {about 50 kohm, keeps the zero of the smaller CF near the output pole} 920 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1120 0 0 {name=CC
W=16
L=16
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1260 1090 0 0 {name=lCC_c0 sig_type=std_logic lab=y}
C {lab_pin.sym} 1260 1150 0 0 {name=lCC_c1 sig_type=std_logic lab=yz}
T {0.5 pF, so vlim reaches its limit about 0.9 us after en at ss -40 C} 1340 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1120 0 0 {name=CF
W=24
L=24
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1680 1090 0 0 {name=lCF_c0 sig_type=std_logic lab=oz}
C {lab_pin.sym} 1680 1150 0 0 {name=lCF_c1 sig_type=std_logic lab=vtri}
T {1.15 pF across the output stage, so vtri slews about 1 V/us at ss -40 C} 1760 1160 0 0 0.2 0.2 {}
C {capa.sym} 2100 1120 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 2100 1090 0 0 {name=lW1_p sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 1150 0 0 {name=lW1_m sig_type=std_logic lab=vss}
T {wire estimate} 2120 1130 0 0 0.2 0.2 {}
C {capa.sym} 0 1280 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 0 1250 0 0 {name=lW2_p sig_type=std_logic lab=a}
C {lab_pin.sym} 0 1310 0 0 {name=lW2_m sig_type=std_logic lab=vss}
T {wire estimate} 20 1290 0 0 0.2 0.2 {}
C {capa.sym} 420 1280 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 420 1250 0 0 {name=lW3_p sig_type=std_logic lab=b}
C {lab_pin.sym} 420 1310 0 0 {name=lW3_m sig_type=std_logic lab=vss}
T {wire estimate} 440 1290 0 0 0.2 0.2 {}
C {capa.sym} 840 1280 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 840 1250 0 0 {name=lW4_p sig_type=std_logic lab=vlim}
C {lab_pin.sym} 840 1310 0 0 {name=lW4_m sig_type=std_logic lab=vss}
T {wire estimate to the buffer} 860 1290 0 0 0.2 0.2 {}
C {capa.sym} 1260 1280 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1260 1250 0 0 {name=lW5_p sig_type=std_logic lab=o1}
C {lab_pin.sym} 1260 1310 0 0 {name=lW5_m sig_type=std_logic lab=vss}
T {wire estimate} 1280 1290 0 0 0.2 0.2 {}
C {capa.sym} 1680 1280 0 0 {name=C6 m=1 value=60f}
C {lab_pin.sym} 1680 1250 0 0 {name=lW6_p sig_type=std_logic lab=a}
C {lab_pin.sym} 1680 1310 0 0 {name=lW6_m sig_type=std_logic lab=vdd}
T {p-well to deep n-well of the four lower triodes, estimate} 1700 1290 0 0 0.2 0.2 {}
C {capa.sym} 2100 1280 0 0 {name=C7 m=1 value=15f}
C {lab_pin.sym} 2100 1250 0 0 {name=lW7_p sig_type=std_logic lab=mid0}
C {lab_pin.sym} 2100 1310 0 0 {name=lW7_m sig_type=std_logic lab=vdd}
T {p-well to deep n-well, estimate} 2120 1290 0 0 0.2 0.2 {}
C {capa.sym} 0 1440 0 0 {name=C8 m=1 value=15f}
C {lab_pin.sym} 0 1410 0 0 {name=lW8_p sig_type=std_logic lab=mid1}
C {lab_pin.sym} 0 1470 0 0 {name=lW8_m sig_type=std_logic lab=vdd}
T {p-well to deep n-well, estimate} 20 1450 0 0 0.2 0.2 {}
C {capa.sym} 420 1440 0 0 {name=C9 m=1 value=15f}
C {lab_pin.sym} 420 1410 0 0 {name=lW9_p sig_type=std_logic lab=mid2}
C {lab_pin.sym} 420 1470 0 0 {name=lW9_m sig_type=std_logic lab=vdd}
T {p-well to deep n-well, estimate} 440 1450 0 0 0.2 0.2 {}
C {capa.sym} 840 1440 0 0 {name=C10 m=1 value=15f}
C {lab_pin.sym} 840 1410 0 0 {name=lW10_p sig_type=std_logic lab=mid3}
C {lab_pin.sym} 840 1470 0 0 {name=lW10_m sig_type=std_logic lab=vdd}
T {p-well to deep n-well, estimate} 860 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1470 0 0 {name=MD3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1440 2 0 {name=lMD3_D sig_type=std_logic lab=o1}
C {lab_pin.sym} 1240 1470 0 0 {name=lMD3_G sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 1500 2 0 {name=lMD3_S sig_type=std_logic lab=od}
N 1280 1470 1320 1470 {lab=vss}
C {lab_pin.sym} 1320 1470 2 0 {name=lMD3_B sig_type=std_logic lab=vss}
T {with MD4, holds the output gate low while vctrl is above vlim or the cell is powered down; o1 sits there in any case once vtri is clipped at vlim, so it has no slew to make at wake} 1340 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1470 0 0 {name=MD4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 1440 2 0 {name=lMD4_D sig_type=std_logic lab=od}
C {lab_pin.sym} 1660 1470 0 0 {name=lMD4_G sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1700 1500 2 0 {name=lMD4_S sig_type=std_logic lab=vss}
N 1700 1470 1740 1470 {lab=vss}
C {lab_pin.sym} 1740 1470 2 0 {name=lMD4_B sig_type=std_logic lab=vss}
T {at vctrl = 0 the output gate is not preset} 1760 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1470 0 0 {name=MH0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 1500 2 0 {name=lMH0_D sig_type=std_logic lab=hold}
C {lab_pin.sym} 2080 1470 0 0 {name=lMH0_G sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2120 1440 2 0 {name=lMH0_S sig_type=std_logic lab=vdd}
N 2120 1470 2160 1470 {lab=vdd}
C {lab_pin.sym} 2160 1470 2 0 {name=lMH0_B sig_type=std_logic lab=vdd}
T {sets hold high in power-down} 2180 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1630 0 0 {name=MQA
W=1
L=4
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 1600 2 0 {name=lMQA_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1630 0 0 {name=lMQA_G sig_type=std_logic lab=vlim}
C {lab_pin.sym} 440 1660 2 0 {name=lMQA_S sig_type=std_logic lab=tq}
N 440 1630 480 1630 {lab=vss}
C {lab_pin.sym} 480 1630 2 0 {name=lMQA_B sig_type=std_logic lab=vss}
T {compare pair, vlim side, long so its Vgs leaves the mirror diode room with vctrl at vdd at ss -40 C} 500 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1630 0 0 {name=MQB
W=1
L=4
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1600 2 0 {name=lMQB_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 1630 0 0 {name=lMQB_G sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 1660 2 0 {name=lMQB_S sig_type=std_logic lab=tq}
N 860 1630 900 1630 {lab=vss}
C {lab_pin.sym} 900 1630 2 0 {name=lMQB_B sig_type=std_logic lab=vss}
T {compare pair, vctrl side, its current mirrored onto hold} 920 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1630 0 0 {name=MQT
W=1
L=2
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 1600 2 0 {name=lMQT_D sig_type=std_logic lab=tq}
C {lab_pin.sym} 1240 1630 0 0 {name=lMQT_G sig_type=std_logic lab=vbn_ref}
C {lab_pin.sym} 1280 1660 2 0 {name=lMQT_S sig_type=std_logic lab=vss}
N 1280 1630 1320 1630 {lab=vss}
C {lab_pin.sym} 1320 1630 2 0 {name=lMQT_B sig_type=std_logic lab=vss}
T {compare tail, as MT1, 2.5 uA} 1340 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1790 0 0 {name=MQD
W=6
L=1
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 1820 2 0 {name=lMQD_D sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1790 0 0 {name=lMQD_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1760 2 0 {name=lMQD_S sig_type=std_logic lab=vdd}
N 20 1790 60 1790 {lab=vdd}
C {lab_pin.sym} 60 1790 2 0 {name=lMQD_B sig_type=std_logic lab=vdd}
T {compare mirror diode, lvt and wide for a low Vsg} 80 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1790 0 0 {name=MQM
W=8
L=1
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 1820 2 0 {name=lMQM_D sig_type=std_logic lab=hold}
C {lab_pin.sym} 400 1790 0 0 {name=lMQM_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1760 2 0 {name=lMQM_S sig_type=std_logic lab=vdd}
N 440 1790 480 1790 {lab=vdd}
C {lab_pin.sym} 480 1790 2 0 {name=lMQM_B sig_type=std_logic lab=vdd}
T {4/3 of MQD against a whole tail in MQK, so hold rises only once MQB carries three quarters of the tail, well above vlim, and swings rail to rail either side} 500 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1790 0 0 {name=MQK
W=1
L=2
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 1760 2 0 {name=lMQK_D sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1790 0 0 {name=lMQK_G sig_type=std_logic lab=vbn_ref}
C {lab_pin.sym} 860 1820 2 0 {name=lMQK_S sig_type=std_logic lab=vss}
N 860 1790 900 1790 {lab=vss}
C {lab_pin.sym} 900 1790 2 0 {name=lMQK_B sig_type=std_logic lab=vss}
T {sink of hold, as MQT} 920 1830 0 0 0.2 0.2 {}
