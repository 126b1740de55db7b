v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 40 0 0 {name=p3 lab=mute}
C {iopin.sym} -200 60 0 0 {name=p4 lab=corrp}
C {iopin.sym} -200 80 0 0 {name=p5 lab=corrn}
C {ipin.sym} -200 100 0 0 {name=p6 lab=vtri}
C {opin.sym} -200 120 0 0 {name=p7 lab=chp}
C {opin.sym} -200 140 0 0 {name=p8 lab=chn}
C {ipin.sym} -200 160 0 0 {name=p9 lab=vbn_gm}
C {ipin.sym} -200 180 0 0 {name=p10 lab=vbp_gm}
C {ipin.sym} -200 200 0 0 {name=p11 lab=vcp}
C {ipin.sym} -200 220 0 0 {name=p12 lab=vbn_ref}
C {ipin.sym} -200 240 0 0 {name=p13 lab=vbp_ref}
C {ipin.sym} -200 260 0 0 {name=p14 lab=bias_en}
C {iopin.sym} -200 280 0 0 {name=p15 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=64
L=0.15
nf=16
mult=1
ad=9.28
as=10.44
pd=68.64
ps=77.22
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=lM1_D sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=lM1_G sig_type=std_logic lab=mute}
C {lab_pin.sym} 20 30 2 0 {name=lM1_S sig_type=std_logic lab=inn}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 2 0 {name=lM1_B sig_type=std_logic lab=vss}
T {mute switch, body effect at the 0.9 V common mode leaves little overdrive, so it is wide} 80 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2
W=128
L=0.15
nf=32
mult=1
ad=18.56
as=19.72
pd=137.3
ps=145.9
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 30 2 0 {name=lM2_D sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 0 0 0 {name=lM2_G sig_type=std_logic lab=muteb}
C {lab_pin.sym} 440 -30 2 0 {name=lM2_S sig_type=std_logic lab=inn}
N 440 0 480 0 {lab=vdd}
C {lab_pin.sym} 480 0 2 0 {name=lM2_B sig_type=std_logic lab=vdd}
T {mute switch, p half for the 0.9 V common mode at 1.6 V} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
W=2
L=0.15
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
C {lab_pin.sym} 860 -30 2 0 {name=lM3_D sig_type=std_logic lab=muteb}
C {lab_pin.sym} 820 0 0 0 {name=lM3_G sig_type=std_logic lab=mute}
C {lab_pin.sym} 860 30 2 0 {name=lM3_S sig_type=std_logic lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 2 0 {name=lM3_B sig_type=std_logic lab=vss}
T {mute inverter, drives 128 um of p switch gate} 920 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4
W=4
L=0.15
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
C {lab_pin.sym} 1280 30 2 0 {name=lM4_D sig_type=std_logic lab=muteb}
C {lab_pin.sym} 1240 0 0 0 {name=lM4_G sig_type=std_logic lab=mute}
C {lab_pin.sym} 1280 -30 2 0 {name=lM4_S sig_type=std_logic lab=vdd}
N 1280 0 1320 0 {lab=vdd}
C {lab_pin.sym} 1320 0 2 0 {name=lM4_B sig_type=std_logic lab=vdd}
T {mute inverter} 1340 40 0 0 0.2 0.2 {}
C {vga_stage.sym} 1780 0 0 0 {name=X1 k=1 rlen=11.5 wtri=16 ltri=0.5 nsink=12 mf=1}
C {lab_pin.sym} 1680 -40 0 0 {name=lX1_inp sig_type=std_logic lab=inp}
C {lab_pin.sym} 1680 -20 0 0 {name=lX1_inn sig_type=std_logic lab=inn}
C {lab_pin.sym} 1880 -40 2 0 {name=lX1_outp sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1880 -20 2 0 {name=lX1_outn sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1880 20 2 0 {name=lX1_gp sig_type=std_logic lab=corrp}
C {lab_pin.sym} 1880 40 2 0 {name=lX1_gn sig_type=std_logic lab=corrn}
C {lab_pin.sym} 1680 20 0 0 {name=lX1_vctrl sig_type=std_logic lab=vtri}
C {lab_pin.sym} 1680 40 0 0 {name=lX1_vbn sig_type=std_logic lab=vbn_gm}
C {lab_pin.sym} 1680 60 0 0 {name=lX1_vbp sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 1720 100 0 0 {name=lX1_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1740 100 0 0 {name=lX1_vbr sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 1780 -100 0 0 {name=lX1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=lX1_vss sig_type=std_logic lab=vss}
T {stage 1, full size, sink also takes the 20 uA of each correction pin} 1700 110 0 0 0.2 0.2 {}
C {vga_stage.sym} 2620 0 0 0 {name=X2 k=0.7 rlen=11.5 wtri=17 ltri=0.55 nsink=10 mf=1}
C {lab_pin.sym} 2520 -40 0 0 {name=lX2_inp sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2520 -20 0 0 {name=lX2_inn sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2720 -40 2 0 {name=lX2_outp sig_type=std_logic lab=s2p}
C {lab_pin.sym} 2720 -20 2 0 {name=lX2_outn sig_type=std_logic lab=s2n}
C {lab_pin.sym} 2720 20 2 0 {name=lX2_gp sig_type=std_logic lab=g2p}
C {lab_pin.sym} 2720 40 2 0 {name=lX2_gn sig_type=std_logic lab=g2n}
C {lab_pin.sym} 2520 20 0 0 {name=lX2_vctrl sig_type=std_logic lab=vtri}
C {lab_pin.sym} 2520 40 0 0 {name=lX2_vbn sig_type=std_logic lab=vbn_gm}
C {lab_pin.sym} 2520 60 0 0 {name=lX2_vbp sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 2560 100 0 0 {name=lX2_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2580 100 0 0 {name=lX2_vbr sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 2620 -100 0 0 {name=lX2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 100 0 0 {name=lX2_vss sig_type=std_logic lab=vss}
T {stage 2, 0.7 of stage 1} 2540 110 0 0 0.2 0.2 {}
C {vga_stage.sym} 3460 0 0 0 {name=X3 k=0.5 rlen=11.5 wtri=20.5 ltri=0.6 nsink=10 mf=4}
C {lab_pin.sym} 3360 -40 0 0 {name=lX3_inp sig_type=std_logic lab=s2p}
C {lab_pin.sym} 3360 -20 0 0 {name=lX3_inn sig_type=std_logic lab=s2n}
C {lab_pin.sym} 3560 -40 2 0 {name=lX3_outp sig_type=std_logic lab=s3p}
C {lab_pin.sym} 3560 -20 2 0 {name=lX3_outn sig_type=std_logic lab=s3n}
C {lab_pin.sym} 3560 20 2 0 {name=lX3_gp sig_type=std_logic lab=g3p}
C {lab_pin.sym} 3560 40 2 0 {name=lX3_gn sig_type=std_logic lab=g3n}
C {lab_pin.sym} 3360 20 0 0 {name=lX3_vctrl sig_type=std_logic lab=vtri}
C {lab_pin.sym} 3360 40 0 0 {name=lX3_vbn sig_type=std_logic lab=vbn_gm}
C {lab_pin.sym} 3360 60 0 0 {name=lX3_vbp sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 3400 100 0 0 {name=lX3_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3420 100 0 0 {name=lX3_vbr sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 3460 -100 0 0 {name=lX3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3460 100 0 0 {name=lX3_vss sig_type=std_logic lab=vss}
T {stage 3, 0.5 of stage 1, four follower copies (mf=4): at minimum gain the followers of stages 3 and 4 set most of the output offset} 3380 110 0 0 0.2 0.2 {}
C {vga_stage.sym} 4300 0 0 0 {name=X4 k=0.5 rlen=11.5 wtri=20.5 ltri=0.6 nsink=10 mf=4}
C {lab_pin.sym} 4200 -40 0 0 {name=lX4_inp sig_type=std_logic lab=s3p}
C {lab_pin.sym} 4200 -20 0 0 {name=lX4_inn sig_type=std_logic lab=s3n}
C {lab_pin.sym} 4400 -40 2 0 {name=lX4_outp sig_type=std_logic lab=chp}
C {lab_pin.sym} 4400 -20 2 0 {name=lX4_outn sig_type=std_logic lab=chn}
C {lab_pin.sym} 4400 20 2 0 {name=lX4_gp sig_type=std_logic lab=g4p}
C {lab_pin.sym} 4400 40 2 0 {name=lX4_gn sig_type=std_logic lab=g4n}
C {lab_pin.sym} 4200 20 0 0 {name=lX4_vctrl sig_type=std_logic lab=vtri}
C {lab_pin.sym} 4200 40 0 0 {name=lX4_vbn sig_type=std_logic lab=vbn_gm}
C {lab_pin.sym} 4200 60 0 0 {name=lX4_vbp sig_type=std_logic lab=vbp_gm}
C {lab_pin.sym} 4240 100 0 0 {name=lX4_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 4260 100 0 0 {name=lX4_vbr sig_type=std_logic lab=vbp_ref}
C {lab_pin.sym} 4300 -100 0 0 {name=lX4_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4300 100 0 0 {name=lX4_vss sig_type=std_logic lab=vss}
T {stage 4, as stage 3, drives the output stage} 4220 110 0 0 0.2 0.2 {}
T {triodes 16/0.5 per unit: vlim stays 0.19 V under vdd at ss -40 C 1.6 V with low resistors; the smaller stages run denser load fingers, so their triodes are longer (0.55 and 0.6) and wider to track stage 1 and the replica over process and temperature} 1700 150 0 0 0.2 0.2 {}
