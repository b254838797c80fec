v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the trimmed current,
same unit as every itail copy} 270 -24 0 1 0.25 0.25 {layer=8}
T {loop probe for the stability bench,
zero in operation: Vlpb breaks the
vbn-vbpc loop, Ilpb injects on the
MBc side} 600 310 0 0 0.25 0.25 {layer=8}
T {1:1 copy of itail,
long for mirror matching} 1030 -24 0 0 0.25 0.25 {layer=8}
T {cascode on vbpc,
same as the OTA cascode} 1030 136 0 0 0.25 0.25 {layer=8}
T {a quarter of the OTA tail,
so every tail carries 4 x itail} 1030 296 0 0 0.25 0.25 {layer=8}
T {1:1 copy of itail,
long for mirror matching} 1530 -24 0 0 0.25 0.25 {layer=8}
T {cascode on vbpc,
same as the OTA cascode} 1530 136 0 0 0.25 0.25 {layer=8}
T {3u keeps this stack in strong
inversion so vbnc tracks the copies} 1530 296 0 0 0.25 0.25 {layer=8}
T {a quarter of MNCB, leaves the
OTA NMOS copies their Vds margin} 1530 456 0 0 0.25 0.25 {layer=8}
T {1:1 copy of itail,
long for mirror matching} 2030 -24 0 0 0.25 0.25 {layer=8}
T {cascode on vbpc,
same as the OTA cascode} 2030 136 0 0 0.25 0.25 {layer=8}
T {strong inversion at itail lifts
vrnc clear of the DAC unit
and switch drops} 2030 296 0 0 0.25 0.25 {layer=8}
T {a third of the OTA copy in W/L,
leaves the copies their Vsd margin} 2530 -24 0 0 0.25 0.25 {layer=8}
T {same as the OTA PMOS cascode,
24u at itail} 2530 136 0 0 0.25 0.25 {layer=8}
T {same as MNB, sinks itail
from the vbpc stack} 2530 296 0 0 0.25 0.25 {layer=8}
T {TRIMMED CURRENT} 80 -200 0 0 0.4 0.4 {layer=4}
T {TAIL GATE LINE} 820 -200 0 0 0.4 0.4 {layer=4}
T {NMOS CASCODE GATE LINE} 1320 -200 0 0 0.4 0.4 {layer=4}
T {DAC CASCODE GATE LINE} 1820 -200 0 0 0.4 0.4 {layer=4}
T {PMOS CASCODE GATE LINE} 2320 -200 0 0 0.4 0.4 {layer=4}
T {pulls vbpc down until vbn
is up, small and long} 270 1136 0 1 0.25 0.25 {layer=8}
T {weak pull-up, draws little
current once MS3 is on} 930 976 0 0 0.25 0.25 {layer=8}
T {turns the start-up off once
vbn is up, overrides MS4} 930 1136 0 0 0.25 0.25 {layer=8}
T {pulls itail down until vbn
is up, small and long} 1370 1136 0 0 0.25 0.25 {layer=8}
T {one reference unit, small
and long to draw little current} 1150 1296 0 1 0.25 0.25 {layer=8}
T {14 units at iref = 10 uA give
0.71 uA per DAC unit, so the
21-unit base sets the 60 uA tail} 1850 1296 0 0 0.25 0.25 {layer=8}
T {replica of the DAC switches,
2u per unit for 14 units} 1850 1456 0 0 0.25 0.25 {layer=8}
T {about 10 kOhm in series with
the DAC gate line, no DC current} 2270 1180 0 0 0.25 0.25 {layer=8}
T {1:1 copy of itail,
long for mirror matching} 2930 976 0 0 0.25 0.25 {layer=8}
T {cascode on vbpc,
same as the OTA cascode} 2930 1136 0 0 0.25 0.25 {layer=8}
T {replica of one pair device at
itail, vcm is its gate} 2930 1296 0 0 0.25 0.25 {layer=8}
T {triode under MV1, holds the
replica tail 0.2 V beyond vdsat} 2930 1456 0 0 0.25 0.25 {layer=8}
T {about 110 kOhm, with CV
filters vcm noise to below
0.7 nV/rtHz at 10 MHz} 3510 1230 0 0 0.25 0.25 {layer=8}
T {80u x 80u, about 9.6 pF,
with RV filters vcm noise} 3510 1376 0 0 0.25 0.25 {layer=8}
T {START-UP} 80 800 0 0 0.4 0.4 {layer=4}
T {REFERENCE} 1640 800 0 0 0.4 0.4 {layer=4}
T {COMMON MODE} 2720 800 0 0 0.4 0.4 {layer=4}
N 340 0 380 0 {lab=vdd}
N 380 -100 380 -30 {lab=vdd}
N 380 30 380 60 {lab=itail}
N 380 60 380 120 {lab=itail}
N 320 120 380 120 {lab=itail}
N 420 0 440 0 {lab=itail}
N 440 0 440 60 {lab=itail}
N 380 60 440 60 {lab=itail}
N 920 0 960 0 {lab=vdd}
N 920 160 960 160 {lab=vdd}
N 920 320 960 320 {lab=vss}
N 920 -100 920 -30 {lab=vdd}
N 920 30 920 130 {lab=pb}
N 920 190 920 220 {lab=vbn}
N 920 220 920 260 {lab=vbn}
N 920 260 920 290 {lab=vbn}
N 920 350 920 580 {lab=vss}
N 920 220 980 220 {lab=vbn}
N 860 320 880 320 {lab=vbn}
N 860 260 860 320 {lab=vbn}
N 860 260 920 260 {lab=vbn}
N 800 160 880 160 {lab=vbpcb}
N 720 160 800 160 {lab=vbpcb}
N 800 160 800 190 {lab=vbpcb}
N 800 250 800 270 {lab=vbpc}
N 720 160 720 190 {lab=vbpcb}
N 720 250 720 270 {lab=vss}
N 1420 0 1460 0 {lab=vdd}
N 1420 160 1460 160 {lab=vdd}
N 1420 320 1460 320 {lab=vss}
N 1420 480 1460 480 {lab=vss}
N 1420 -100 1420 -30 {lab=vdd}
N 1420 30 1420 130 {lab=pc}
N 1420 190 1420 220 {lab=vbnc}
N 1420 220 1420 240 {lab=vbnc}
N 1420 240 1420 290 {lab=vbnc}
N 1420 350 1420 450 {lab=na}
N 1420 510 1420 580 {lab=vss}
N 1420 220 1480 220 {lab=vbnc}
N 1360 160 1380 160 {lab=vbpc}
N 1360 320 1380 320 {lab=vbnc}
N 1360 240 1360 320 {lab=vbnc}
N 1360 240 1420 240 {lab=vbnc}
N 1360 480 1380 480 {lab=vbnc}
N 1360 320 1360 480 {lab=vbnc}
N 1920 0 1960 0 {lab=vdd}
N 1920 160 1960 160 {lab=vdd}
N 1920 320 1960 320 {lab=vss}
N 1920 -100 1920 -30 {lab=vdd}
N 1920 30 1920 130 {lab=pd}
N 1920 190 1920 220 {lab=vrnc}
N 1920 220 1920 260 {lab=vrnc}
N 1920 260 1920 290 {lab=vrnc}
N 1920 350 1920 580 {lab=vss}
N 1920 220 1980 220 {lab=vrnc}
N 1860 160 1880 160 {lab=vbpc}
N 1860 320 1880 320 {lab=vrnc}
N 1860 260 1860 320 {lab=vrnc}
N 1860 260 1920 260 {lab=vrnc}
N 860 0 880 0 {lab=itail}
N 860 0 860 60 {lab=itail}
N 1360 0 1380 0 {lab=itail}
N 1360 0 1360 60 {lab=itail}
N 1860 0 1880 0 {lab=itail}
N 1860 0 1860 60 {lab=itail}
N 440 60 860 60 {lab=itail}
N 860 60 1360 60 {lab=itail}
N 1360 60 1860 60 {lab=itail}
N 2420 0 2460 0 {lab=vdd}
N 2420 160 2460 160 {lab=vdd}
N 2420 320 2460 320 {lab=vss}
N 2420 -100 2420 -30 {lab=vdd}
N 2420 30 2420 130 {lab=pa}
N 2420 190 2420 220 {lab=vbpc}
N 2420 220 2420 240 {lab=vbpc}
N 2420 240 2420 290 {lab=vbpc}
N 2420 350 2420 580 {lab=vss}
N 2420 220 2480 220 {lab=vbpc}
N 2360 0 2380 0 {lab=vbpc}
N 2360 0 2360 160 {lab=vbpc}
N 2360 160 2380 160 {lab=vbpc}
N 2360 160 2360 240 {lab=vbpc}
N 2360 240 2420 240 {lab=vbpc}
N 2360 320 2380 320 {lab=vbn}
N 300 -100 380 -100 {lab=vdd}
N 380 -100 920 -100 {lab=vdd}
N 920 -100 1420 -100 {lab=vdd}
N 1420 -100 1920 -100 {lab=vdd}
N 1920 -100 2420 -100 {lab=vdd}
N 300 580 920 580 {lab=vss}
N 920 580 1420 580 {lab=vss}
N 1420 580 1920 580 {lab=vss}
N 1920 580 2420 580 {lab=vss}
N 340 1160 380 1160 {lab=vss}
N 380 1090 380 1130 {lab=vbpc}
N 380 1190 380 1240 {lab=s1}
N 820 1000 860 1000 {lab=vdd}
N 820 1160 860 1160 {lab=vss}
N 760 1000 780 1000 {lab=vss}
N 760 1160 780 1160 {lab=vbn}
N 820 900 820 970 {lab=vdd}
N 820 1030 820 1070 {lab=sense}
N 820 1070 820 1100 {lab=sense}
N 820 1100 820 1130 {lab=sense}
N 820 1190 820 1210 {lab=vss}
N 420 1160 440 1160 {lab=sense}
N 440 1070 440 1160 {lab=sense}
N 440 1070 820 1070 {lab=sense}
N 1260 1160 1300 1160 {lab=vss}
N 1220 1320 1260 1320 {lab=vss}
N 820 1100 1200 1100 {lab=sense}
N 1200 1100 1200 1160 {lab=sense}
N 1200 1160 1220 1160 {lab=sense}
N 1260 1090 1260 1130 {lab=itail}
N 1260 1190 1260 1240 {lab=s1}
N 1260 1240 1260 1290 {lab=s1}
N 1260 1350 1260 1580 {lab=vss}
N 380 1240 1260 1240 {lab=s1}
N 1740 1320 1780 1320 {lab=vss}
N 1740 1480 1780 1480 {lab=vss}
N 1680 1480 1700 1480 {lab=vdd}
N 1650 1320 1700 1320 {lab=iref}
N 1650 1260 1650 1320 {lab=iref}
N 1650 1260 1740 1260 {lab=iref}
N 1300 1320 1650 1320 {lab=iref}
N 1740 1090 1740 1160 {lab=iref}
N 1740 1160 1740 1260 {lab=iref}
N 1740 1260 1740 1290 {lab=iref}
N 1680 1090 1740 1090 {lab=iref}
N 1740 1350 1740 1450 {lab=sr}
N 1740 1510 1740 1580 {lab=vss}
N 1740 1160 2140 1160 {lab=iref}
N 2140 1160 2140 1190 {lab=iref}
N 2140 1250 2140 1300 {lab=vrn}
N 2140 1300 2200 1300 {lab=vrn}
N 2820 1000 2860 1000 {lab=vdd}
N 2820 1160 2860 1160 {lab=vdd}
N 2820 1320 2860 1320 {lab=vss}
N 2820 1480 2860 1480 {lab=vss}
N 2760 1000 2780 1000 {lab=itail}
N 2760 1160 2780 1160 {lab=vbpc}
N 2820 900 2820 970 {lab=vdd}
N 2820 1030 2820 1130 {lab=pv}
N 2820 1190 2820 1220 {lab=vraw}
N 2820 1220 2820 1260 {lab=vraw}
N 2820 1260 2820 1290 {lab=vraw}
N 2820 1350 2820 1420 {lab=vmid}
N 2820 1420 2820 1450 {lab=vmid}
N 2820 1510 2820 1580 {lab=vss}
N 2760 1320 2780 1320 {lab=vraw}
N 2760 1260 2760 1320 {lab=vraw}
N 2760 1260 2820 1260 {lab=vraw}
N 2740 1480 2780 1480 {lab=vraw}
N 2740 1320 2740 1480 {lab=vraw}
N 2740 1320 2760 1320 {lab=vraw}
N 2820 1220 3380 1220 {lab=vraw}
N 3380 1220 3380 1250 {lab=vraw}
N 3380 1310 3380 1350 {lab=vcm}
N 3380 1350 3380 1380 {lab=vcm}
N 3380 1350 3440 1350 {lab=vcm}
N 3380 1440 3380 1580 {lab=vss}
N 740 900 820 900 {lab=vdd}
N 820 900 2820 900 {lab=vdd}
N 1180 1580 1260 1580 {lab=vss}
N 1260 1580 1740 1580 {lab=vss}
N 1740 1580 2820 1580 {lab=vss}
N 2820 1580 3380 1580 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 1 {name=MI
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 0 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MB
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 160 0 0 {name=MBc
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 320 0 0 {name=MNB
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 0 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 160 0 1 {name=p4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 320 0 1 {name=p5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=p6 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 840 160 0 0 {name=p8 sig_type=std_logic lab=vbpcb}
C {devices/vsource.sym} 800 220 2 0 {name=Vlpb
value=0
}
C {devices/isource.sym} 720 220 2 0 {name=Ilpb
value=0
}
C {devices/lab_pin.sym} 800 270 0 0 {name=p9 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 720 270 0 0 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MC
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MCc
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MNCB
l=1u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 480 0 0 {name=MNCA
l=1u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 0 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 160 0 1 {name=p12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 320 0 1 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 480 0 1 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=p15 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1420 420 0 1 {name=p16 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1360 160 0 0 {name=p18 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MD
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 160 0 0 {name=MDc
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 320 0 0 {name=MND
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 0 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 160 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 320 0 1 {name=p21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 100 0 1 {name=p22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1860 160 0 0 {name=p24 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPA
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 160 0 0 {name=MPB
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 320 0 0 {name=MNP
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 0 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 160 0 1 {name=p26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2460 320 0 1 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 100 0 1 {name=p28 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 2360 320 0 0 {name=p30 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1160 0 1 {name=MS5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1160 0 0 {name=p33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1090 0 0 {name=p34 sig_type=std_logic lab=vbpc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MS4
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1160 0 0 {name=MS3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1000 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1160 0 1 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1000 0 0 {name=p37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1160 0 0 {name=p38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 1085 0 1 {name=p39 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 820 1210 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1160 0 0 {name=MS2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1320 0 1 {name=MS1
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1160 0 1 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=p42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1090 0 1 {name=p43 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 1260 1240 0 1 {name=p44 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1320 0 0 {name=MR[13:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1480 0 0 {name=MRs
l=0.45u
w=28u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1320 0 1 {name=p45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1480 0 1 {name=p46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1480 0 0 {name=p47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 1420 0 1 {name=p49 sig_type=std_logic lab=sr}
C {sg13g2_pr/rppd.sym} 2140 1220 0 0 {name=RN
w=1u
l=40u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1000 0 0 {name=MV
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1160 0 0 {name=MVc
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1320 0 0 {name=MV1
l=0.5u
w=26u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1480 0 0 {name=MV2
l=2u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 1000 0 1 {name=p51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 1160 0 1 {name=p52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 1320 0 1 {name=p53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 1480 0 1 {name=p54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2760 1000 0 0 {name=p55 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 2760 1160 0 0 {name=p56 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2820 1100 0 1 {name=p57 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 2820 1410 0 1 {name=p58 sig_type=std_logic lab=vmid}
C {sg13g2_pr/rhigh.sym} 3380 1280 0 0 {name=RV
w=0.5u
l=37u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3380 1410 0 0 {name=CV
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
C {devices/lab_wire.sym} 3080 1220 0 1 {name=p59 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 740 900 0 0 {name=p61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1580 0 0 {name=p62 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 1680 1090 0 1 {name=p48 lab=iref}
C {devices/iopin.sym} 320 120 0 1 {name=p2 lab=itail}
C {devices/opin.sym} 2200 1300 0 0 {name=p50 lab=vrn}
C {devices/opin.sym} 1980 220 0 0 {name=p23 lab=vrnc}
C {devices/opin.sym} 980 220 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} 1480 220 0 0 {name=p17 lab=vbnc}
C {devices/opin.sym} 2480 220 0 0 {name=p29 lab=vbpc}
C {devices/opin.sym} 3440 1350 0 0 {name=p60 lab=vcm}
C {devices/iopin.sym} 300 -100 0 1 {name=p31 lab=vdd}
C {devices/iopin.sym} 300 580 0 1 {name=p32 lab=vss}
