v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname k=@k rlen=@rlen wtri=@wtri ltri=@ltri nsink=@nsink mf=@mf"
template="name=x1 k=1 rlen=11.5 wtri=3 ltri=0.5 nsink=10 mf=1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=gp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=gn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vctrl dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=vcp dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=vbr dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -60 80 -60 100 {}
L 4 -40 80 -40 100 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
T {inp} -75 -45 0 0 0.15 0.15 {}
T {inn} -75 -25 0 0 0.15 0.15 {}
T {vctrl} -75 15 0 0 0.15 0.15 {}
T {vbn} -75 35 0 0 0.15 0.15 {}
T {vbp} -75 55 0 0 0.15 0.15 {}
T {outp} 75 -45 0 1 0.15 0.15 {}
T {outn} 75 -25 0 1 0.15 0.15 {}
T {gp} 75 15 0 1 0.15 0.15 {}
T {gn} 75 35 0 1 0.15 0.15 {}
