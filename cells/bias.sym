v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=iref dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=itail dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=vrn dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=vrnc dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=out}
B 5 97.5 7.5 102.5 12.5 {name=vbnc dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vbpc dir=out}
B 5 97.5 47.5 102.5 52.5 {name=vbpair dir=out}
B 5 97.5 67.5 102.5 72.5 {name=vcm dir=out}
B 5 97.5 87.5 102.5 92.5 {name=n1 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=track dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=pd dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {iref} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {itail} -75 -36 0 0 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {vrn} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {vrnc} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {vbn} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {vbnc} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {vbpc} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {vbpair} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {vcm} 75 64 0 1 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} -10 -67 0 0 0.2 0.2 {}
L 4 80 90 100 90 {}
T {n1} 75 84 0 1 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {track} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {pd} -75 44 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
T {vss} -10 95 0 0 0.2 0.2 {}
T {@symname} -75 -95 0 0 0.25 0.25 {}
T {@name} -75 115 0 0 0.2 0.2 {}
