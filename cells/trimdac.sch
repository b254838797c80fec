v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BASE} 200 -180 0 0 0.4 0.4 {layer=4}
T {BIT 0} 700 -180 0 0 0.4 0.4 {layer=4}
T {BIT 1} 1200 -180 0 0 0.4 0.4 {layer=4}
T {BIT 2} 1700 -180 0 0 0.4 0.4 {layer=4}
T {BIT 3} 2200 -180 0 0 0.4 0.4 {layer=4}
T {BIT 4} 2700 -180 0 0 0.4 0.4 {layer=4}
T {BIT 5} 3200 -180 0 0 0.4 0.4 {layer=4}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 430 -24 0 0 0.25 0.25 {layer=8}
T {21 units of 1u/4u and the quarter
unit below set the tail at code 0,
long for matching, one draw each} 430 136 0 0 0.25 0.25 {layer=8}
T {quarter unit, 1u/16u: lifts code 0
1% over the 60 uA floor, so the tail
mirror's 0.1% loss stays above it} 430 536 0 0 0.25 0.25 {layer=8}
T {always-on replica of a bit switch,
2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 430 296 0 0 0.25 0.25 {layer=8}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 930 -24 0 0 0.25 0.25 {layer=8}
T {one 1u/4u unit,
long for matching} 930 136 0 0 0.25 0.25 {layer=8}
T {2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 930 296 0 0 0.25 0.25 {layer=8}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 1430 -24 0 0 0.25 0.25 {layer=8}
T {2 units of 1u/4u, long for
matching, one mismatch draw each} 1430 136 0 0 0.25 0.25 {layer=8}
T {2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 1430 296 0 0 0.25 0.25 {layer=8}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 1930 -24 0 0 0.25 0.25 {layer=8}
T {4 units of 1u/4u, long for
matching, one mismatch draw each} 1930 136 0 0 0.25 0.25 {layer=8}
T {2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 1930 296 0 0 0.25 0.25 {layer=8}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 2430 -24 0 0 0.25 0.25 {layer=8}
T {8 units of 1u/4u, long for
matching, one mismatch draw each} 2430 136 0 0 0.25 0.25 {layer=8}
T {2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 2430 296 0 0 0.25 0.25 {layer=8}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 2930 -24 0 0 0.25 0.25 {layer=8}
T {16 units of 1u/4u, long for
matching, one mismatch draw each} 2930 136 0 0 0.25 0.25 {layer=8}
T {2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 2930 296 0 0 0.25 0.25 {layer=8}
T {cascode on vrnc, 1u per
unit, holds the unit
drains equal} 3430 -24 0 0 0.25 0.25 {layer=8}
T {32 units of 1u/4u, long for
matching, one mismatch draw each} 3430 136 0 0 0.25 0.25 {layer=8}
T {2u per unit at l = 0.45u keeps
the triode drop under 50 mV} 3430 296 0 0 0.25 0.25 {layer=8}
N 320 0 360 0 {lab=vss}
N 320 160 360 160 {lab=vss}
N 320 320 360 320 {lab=vss}
N 320 -80 320 -30 {lab=itail}
N 320 30 320 130 {lab=db}
N 320 190 320 290 {lab=sb}
N 320 350 320 420 {lab=vss}
N 320 560 360 560 {lab=vss}
N 280 560 240 560 {lab=vrn}
N 240 0 280 0 {lab=vrnc}
N 240 160 280 160 {lab=vrn}
N 240 320 280 320 {lab=vdd}
N 820 0 860 0 {lab=vss}
N 820 160 860 160 {lab=vss}
N 820 320 860 320 {lab=vss}
N 820 -80 820 -30 {lab=itail}
N 820 30 820 130 {lab=d0}
N 820 190 820 290 {lab=s0}
N 820 350 820 420 {lab=vss}
N 760 0 780 0 {lab=vrnc}
N 760 160 780 160 {lab=vrn}
N 740 320 780 320 {lab=trim0}
N 1320 0 1360 0 {lab=vss}
N 1320 160 1360 160 {lab=vss}
N 1320 320 1360 320 {lab=vss}
N 1320 -80 1320 -30 {lab=itail}
N 1320 30 1320 130 {lab=d1}
N 1320 190 1320 290 {lab=s1}
N 1320 350 1320 420 {lab=vss}
N 1260 0 1280 0 {lab=vrnc}
N 1260 160 1280 160 {lab=vrn}
N 1240 320 1280 320 {lab=trim1}
N 1820 0 1860 0 {lab=vss}
N 1820 160 1860 160 {lab=vss}
N 1820 320 1860 320 {lab=vss}
N 1820 -80 1820 -30 {lab=itail}
N 1820 30 1820 130 {lab=d2}
N 1820 190 1820 290 {lab=s2}
N 1820 350 1820 420 {lab=vss}
N 1760 0 1780 0 {lab=vrnc}
N 1760 160 1780 160 {lab=vrn}
N 1740 320 1780 320 {lab=trim2}
N 2320 0 2360 0 {lab=vss}
N 2320 160 2360 160 {lab=vss}
N 2320 320 2360 320 {lab=vss}
N 2320 -80 2320 -30 {lab=itail}
N 2320 30 2320 130 {lab=d3}
N 2320 190 2320 290 {lab=s3}
N 2320 350 2320 420 {lab=vss}
N 2260 0 2280 0 {lab=vrnc}
N 2260 160 2280 160 {lab=vrn}
N 2240 320 2280 320 {lab=trim3}
N 2820 0 2860 0 {lab=vss}
N 2820 160 2860 160 {lab=vss}
N 2820 320 2860 320 {lab=vss}
N 2820 -80 2820 -30 {lab=itail}
N 2820 30 2820 130 {lab=d4}
N 2820 190 2820 290 {lab=s4}
N 2820 350 2820 420 {lab=vss}
N 2760 0 2780 0 {lab=vrnc}
N 2760 160 2780 160 {lab=vrn}
N 2740 320 2780 320 {lab=trim4}
N 3320 0 3360 0 {lab=vss}
N 3320 160 3360 160 {lab=vss}
N 3320 320 3360 320 {lab=vss}
N 3320 -80 3320 -30 {lab=itail}
N 3320 30 3320 130 {lab=d5}
N 3320 190 3320 290 {lab=s5}
N 3320 350 3320 420 {lab=vss}
N 3260 0 3280 0 {lab=vrnc}
N 3260 160 3280 160 {lab=vrn}
N 3240 320 3280 320 {lab=trim5}
N 320 -80 820 -80 {lab=itail}
N 820 -80 1320 -80 {lab=itail}
N 1320 -80 1820 -80 {lab=itail}
N 1820 -80 2320 -80 {lab=itail}
N 2320 -80 2820 -80 {lab=itail}
N 2820 -80 3320 -80 {lab=itail}
N 3320 -80 3400 -80 {lab=itail}
N 180 420 320 420 {lab=vss}
N 320 420 820 420 {lab=vss}
N 820 420 1320 420 {lab=vss}
N 1320 420 1820 420 {lab=vss}
N 1820 420 2320 420 {lab=vss}
N 2320 420 2820 420 {lab=vss}
N 2820 420 3320 420 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MCb
l=1u
w=21u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 160 0 0 {name=MUb[20:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=MSb
l=0.45u
w=42u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 360 0 0 1 {name=p1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 160 0 1 {name=p2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 320 0 1 {name=p3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=p4 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 320 260 0 1 {name=p5 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 560 0 0 {name=MUq
l=16u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 530 0 1 {name=p59 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 320 590 0 1 {name=p60 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 360 560 0 1 {name=p61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 560 0 0 {name=p62 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MC0
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MU0
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MS0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 0 0 1 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 160 0 1 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 320 0 1 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=p12 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 820 260 0 1 {name=p13 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 760 0 0 0 {name=p14 sig_type=std_logic lab=vrnc}
C {devices/lab_pin.sym} 760 160 0 0 {name=p15 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=MC1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 160 0 0 {name=MU1[1:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 320 0 0 {name=MS1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 0 0 1 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 160 0 1 {name=p18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 320 0 1 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 100 0 1 {name=p20 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1320 260 0 1 {name=p21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1260 0 0 0 {name=p22 sig_type=std_logic lab=vrnc}
C {devices/lab_pin.sym} 1260 160 0 0 {name=p23 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MC2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 160 0 0 {name=MU2[3:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 320 0 0 {name=MS2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 0 0 1 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 160 0 1 {name=p26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 320 0 1 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=p28 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1820 260 0 1 {name=p29 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1760 0 0 0 {name=p30 sig_type=std_logic lab=vrnc}
C {devices/lab_pin.sym} 1760 160 0 0 {name=p31 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MC3
l=1u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 160 0 0 {name=MU3[7:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 320 0 0 {name=MS3
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 0 0 1 {name=p33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 160 0 1 {name=p34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 320 0 1 {name=p35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 100 0 1 {name=p36 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2320 260 0 1 {name=p37 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2260 0 0 0 {name=p38 sig_type=std_logic lab=vrnc}
C {devices/lab_pin.sym} 2260 160 0 0 {name=p39 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MC4
l=1u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 160 0 0 {name=MU4[15:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=MS4
l=0.45u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 0 0 1 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 160 0 1 {name=p42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2860 320 0 1 {name=p43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 100 0 1 {name=p44 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2820 260 0 1 {name=p45 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 2760 0 0 0 {name=p46 sig_type=std_logic lab=vrnc}
C {devices/lab_pin.sym} 2760 160 0 0 {name=p47 sig_type=std_logic lab=vrn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 0 0 0 {name=MC5
l=1u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 160 0 0 {name=MU5[31:0]
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 320 0 0 {name=MS5
l=0.45u
w=64u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3360 0 0 1 {name=p49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3360 160 0 1 {name=p50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3360 320 0 1 {name=p51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 100 0 1 {name=p52 sig_type=std_logic lab=d5}
C {devices/lab_pin.sym} 3320 260 0 1 {name=p53 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 3260 0 0 0 {name=p54 sig_type=std_logic lab=vrnc}
C {devices/lab_pin.sym} 3260 160 0 0 {name=p55 sig_type=std_logic lab=vrn}
C {devices/iopin.sym} 3400 -80 0 0 {name=p57 lab=itail}
C {devices/ipin.sym} 240 160 0 0 {name=p7 lab=vrn}
C {devices/ipin.sym} 240 0 0 0 {name=p6 lab=vrnc}
C {devices/ipin.sym} 740 320 0 0 {name=p16 lab=trim0}
C {devices/ipin.sym} 1240 320 0 0 {name=p24 lab=trim1}
C {devices/ipin.sym} 1740 320 0 0 {name=p32 lab=trim2}
C {devices/ipin.sym} 2240 320 0 0 {name=p40 lab=trim3}
C {devices/ipin.sym} 2740 320 0 0 {name=p48 lab=trim4}
C {devices/ipin.sym} 3240 320 0 0 {name=p56 lab=trim5}
C {devices/iopin.sym} 240 320 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 180 420 0 1 {name=p58 lab=vss}
