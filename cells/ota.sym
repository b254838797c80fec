v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outx dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vbnc dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vbpc dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=vbpair dir=in}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {out} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {outx} 75 -26 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
T {vdd} -10 -57 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} -10 65 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {vbn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vbnc} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {vbpc} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {vbpair} -75 54 0 0 0.2 0.2 {}
T {@symname} -75 -85 0 0 0.25 0.25 {}
T {@name} -75 85 0 0 0.2 0.2 {}
