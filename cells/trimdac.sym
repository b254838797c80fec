v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 97.5 -72.5 102.5 -67.5 {name=itail dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vrn dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vrnc dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=trim0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=trim1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=trim2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=trim3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=trim4 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=trim5 dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
L 4 80 -70 100 -70 {}
T {itail} 75 -76 0 1 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {vrn} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {vrnc} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {trim0} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {trim1} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {trim2} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {trim3} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {trim4} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {trim5} -75 64 0 0 0.2 0.2 {}
L 4 0 -110 0 -90 {}
T {vdd} -10 -87 0 0 0.2 0.2 {}
L 4 0 90 0 110 {}
T {vss} -10 75 0 0 0.2 0.2 {}
T {@symname} -75 -115 0 0 0.25 0.25 {}
T {@name} -75 95 0 0 0.2 0.2 {}
