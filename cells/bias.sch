v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MODE LOGIC} 80 1740 0 0 0.4 0.4 {layer=4}
T {pdb} 160 1876 0 0 0.25 0.25 {layer=8}
T {refoff = not (track and pdb)} 580 1876 0 0 0.25 0.25 {layer=8}
T {refon} 1420 1876 0 0 0.25 0.25 {layer=8}
T {trackb} 1840 1876 0 0 0.25 0.25 {layer=8}
T {IREF STEERING} 2600 1740 0 0 0.4 0.4 {layer=4}
T {passes the iref pin in iref mode} 2680 1876 0 0 0.25 0.25 {layer=8}
T {sinks the iref pin in track mode} 3100 1876 0 0 0.25 0.25 {layer=8}
T {holds ir, the DAC and the
start-up off in pd} 3520 1876 0 0 0.25 0.25 {layer=8}
T {CONSTANT-GM REFERENCE} 80 2340 0 0 0.4 0.4 {layer=4}
T {twice MP2, so MG1 runs at
twice the current of MG2} 160 2476 0 0 0.25 0.25 {layer=8}
T {mirror diode, long for
matching} 580 2476 0 0 0.25 0.25 {layer=8}
T {2/3 of MG1 into ir, 10 uA
at tt and 27 C} 1000 2476 0 0 0.25 0.25 {layer=8}
T {feeds the cascode gate} 1420 2476 0 0 0.25 0.25 {layer=8}
T {cascodes hold MG1 and MG2 at
equal drain voltage, so no
DIBL term enters I R} 160 2676 0 0 0.25 0.25 {layer=8}
T {a quarter of one pair device,
at the pair's density at code 21} 160 2876 0 0 0.25 0.25 {layer=8}
T {8 times MG1 at half its
current, ln 16 in I R} 580 2876 0 0 0.25 0.25 {layer=8}
T {sets gm of MG1 to 1/R times
a fixed factor, 14.1 kOhm} 580 3036 0 0 0.25 0.25 {layer=8}
T {0.19 kOhm at the shortest length,
sets the TC of RG1 + RG2 near
+130 ppm/K, which holds f0 at one code} 580 3196 0 0 0.25 0.25 {layer=8}
T {cascode gate about 0.35 V
above tn} 1420 2676 0 0 0.25 0.25 {layer=8}
T {0.6 pF, dominant pole on tp
keeps the loop gain low at
every frequency} 1820 2516 0 0 0.25 0.25 {layer=8}
T {REFERENCE START-UP} 2600 2340 0 0 0.4 0.4 {layer=4}
T {weak pull-up, off while the
reference is disabled} 2680 2476 0 0 0.25 0.25 {layer=8}
T {pulls tp down until vct is up} 3100 2476 0 0 0.25 0.25 {layer=8}
T {ends the start-up once vct is up} 2680 2676 0 0 0.25 0.25 {layer=8}
T {holds the start-up off} 3100 2676 0 0 0.25 0.25 {layer=8}
T {tp to vdd while disabled} 3520 2476 0 0 0.25 0.25 {layer=8}
T {tn to vss while disabled} 3520 2676 0 0 0.25 0.25 {layer=8}
T {POWER-DOWN} 80 3340 0 0 0.4 0.4 {layer=4}
T {tail line off} 160 3476 0 0 0.25 0.25 {layer=8}
T {NMOS cascode line off} 580 3476 0 0 0.25 0.25 {layer=8}
T {PMOS cascode line off} 1000 3476 0 0 0.25 0.25 {layer=8}
T {vcm off} 1420 3476 0 0 0.25 0.25 {layer=8}
T {itail copies off} 1840 3476 0 0 0.25 0.25 {layer=8}
T {holds the bias start-up off} 2260 3476 0 0 0.25 0.25 {layer=8}
T {holds n1 near vss, so ambient
light can't pull it below
ground, about 0.5 kOhm} 2680 3476 0 0 0.25 0.25 {layer=8}
T {diode for the trimmed current,
same unit as every itail copy} 270 -24 0 1 0.25 0.25 {layer=8}
T {cascode on vbpc, holds MI at
the copies' drain voltage} 270 136 0 1 0.25 0.25 {layer=8}
T {1:1 copy of itail,
long for mirror matching} 1030 -24 0 0 0.25 0.25 {layer=8}
T {cascode on vbpc,
same as the OTA cascode} 1030 136 0 0 0.25 0.25 {layer=8}
T {half a pair device on vraw, the pair's density,
holds MNB at the tails' drain} 1030 296 0 0 0.25 0.25 {layer=8}
T {a quarter of the OTA tail,
so every tail carries 4 x itail} 1030 456 0 0 0.25 0.25 {layer=8}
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
T {replica of the DAC base cascode,
at a unit's density} 2030 296 0 0 0.25 0.25 {layer=8}
T {21 reference units: the DAC units
sit at the reference's drain voltage;
the base's quarter unit, left out,
moves the tails by under 0.01%} 2030 456 0 0 0.25 0.25 {layer=8}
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
current once MS3 is on, off in pd} 930 976 0 0 0.25 0.25 {layer=8}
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
T {two sections of about 55 kOhm,
with CVM and CV they filter vcm
noise and the ripple on vraw at 10 MHz} 3700 1230 0 0 0.25 0.25 {layer=8}
T {40u x 40u, about 2.4 pF,
second pole of the filter} 3130 1376 0 0 0.25 0.25 {layer=8}
T {80u x 80u, about 9.6 pF} 3700 1496 0 0 0.25 0.25 {layer=8}
T {START-UP} 80 800 0 0 0.4 0.4 {layer=4}
T {REFERENCE} 1640 800 0 0 0.4 0.4 {layer=4}
T {COMMON MODE} 2720 800 0 0 0.4 0.4 {layer=4}
T {PAIR CASCODE GATE LINE} 2820 -200 0 0 0.4 0.4 {layer=4}
T {1:1 copy of itail,
long for mirror matching} 3030 -24 0 0 0.25 0.25 {layer=8}
T {cascode on vbpc,
same as the OTA cascode} 3030 136 0 0 0.25 0.25 {layer=8}
T {replica of the pair cascode at
half its width and current} 3030 296 0 0 0.25 0.25 {layer=8}
T {holds the pair replica drain
about 0.15 V beyond saturation} 3030 456 0 0 0.25 0.25 {layer=8}
T {replica of the vcm tail device MV2,
sits at the pair's tail voltage} 3030 616 0 0 0.25 0.25 {layer=8}
T {about 2.4 pF, holds the line
against the cascodes' overlap} 3260 366 0 0 0.25 0.25 {layer=8}
T {pair cascode line off} 3000 3476 0 0 0.25 0.25 {layer=8}
N 340 0 380 0 {lab=vdd}
N 380 -100 380 -30 {lab=vdd}
N 380 30 380 130 {lab=pi}
N 380 190 380 240 {lab=itail}
N 320 240 380 240 {lab=itail}
N 420 0 440 0 {lab=itail}
N 440 0 440 60 {lab=itail}
N 340 160 380 160 {lab=vdd}
N 420 160 480 160 {lab=vbpc}
N 920 0 960 0 {lab=vdd}
N 920 160 960 160 {lab=vdd}
N 920 320 960 320 {lab=vss}
N 920 -100 920 -30 {lab=vdd}
N 920 30 920 130 {lab=pb}
N 920 190 920 220 {lab=vbn}
N 920 220 920 260 {lab=vbn}
N 920 260 920 290 {lab=vbn}
N 920 350 920 450 {lab=nb}
N 920 510 920 580 {lab=vss}
N 920 480 960 480 {lab=vss}
N 920 220 980 220 {lab=vbn}
N 860 320 880 320 {lab=vraw}
N 840 260 840 480 {lab=vbn}
N 840 480 880 480 {lab=vbn}
N 840 260 920 260 {lab=vbn}
N 800 160 880 160 {lab=vbpc}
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
N 1920 30 1920 130 {lab=pdc}
N 1920 190 1920 220 {lab=vrnc}
N 1920 220 1920 260 {lab=vrnc}
N 1920 260 1920 290 {lab=vrnc}
N 1920 350 1920 450 {lab=ndx}
N 1920 510 1920 580 {lab=vss}
N 1920 480 1960 480 {lab=vss}
N 1860 420 1920 420 {lab=ndx}
N 1860 420 1860 480 {lab=ndx}
N 1860 480 1880 480 {lab=ndx}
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
N 760 1000 780 1000 {lab=pd}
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
N 1650 1320 1700 1320 {lab=ir}
N 1650 1260 1650 1320 {lab=ir}
N 1650 1260 1740 1260 {lab=ir}
N 1300 1320 1650 1320 {lab=ir}
N 1740 1090 1740 1160 {lab=ir}
N 1740 1160 1740 1260 {lab=ir}
N 1740 1260 1740 1290 {lab=ir}
N 1680 1090 1740 1090 {lab=ir}
N 1740 1350 1740 1450 {lab=sr}
N 1740 1510 1740 1580 {lab=vss}
N 1740 1160 2140 1160 {lab=ir}
N 2140 1160 2140 1190 {lab=ir}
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
N 3380 1310 3380 1350 {lab=vfilt}
N 3380 1350 3380 1380 {lab=vfilt}
N 3380 1350 3620 1350 {lab=vfilt}
N 3620 1410 3620 1480 {lab=vcm}
N 3620 1440 3680 1440 {lab=vcm}
N 3620 1540 3620 1580 {lab=vss}
N 3380 1580 3620 1580 {lab=vss}
N 3380 1440 3380 1580 {lab=vss}
N 740 900 820 900 {lab=vdd}
N 820 900 2820 900 {lab=vdd}
N 1180 1580 1260 1580 {lab=vss}
N 1260 1580 1740 1580 {lab=vss}
N 1740 1580 2820 1580 {lab=vss}
N 2820 1580 3380 1580 {lab=vss}
N 2920 -100 2920 -30 {lab=vdd}
N 2920 0 2960 0 {lab=vdd}
N 2860 0 2880 0 {lab=itail}
N 2920 30 2920 130 {lab=pk}
N 2920 160 2960 160 {lab=vdd}
N 2860 160 2880 160 {lab=vbpc}
N 2920 190 2920 290 {lab=vbpair}
N 2920 220 2980 220 {lab=vbpair}
N 2860 240 2920 240 {lab=vbpair}
N 2860 240 2860 320 {lab=vbpair}
N 2860 320 2880 320 {lab=vbpair}
N 2920 320 2960 320 {lab=vss}
N 2920 350 2920 450 {lab=ka}
N 2860 320 2860 480 {lab=vbpair}
N 2860 480 2880 480 {lab=vbpair}
N 2920 480 2960 480 {lab=vss}
N 2920 510 2920 610 {lab=kt}
N 2860 640 2880 640 {lab=vraw}
N 2920 640 2960 640 {lab=vss}
N 2920 670 2920 700 {lab=vss}
N 3200 300 3200 370 {lab=vbpair}
N 3200 430 3200 500 {lab=vss}
N 3060 3470 3060 3450 {lab=vbpair}
N 3060 3530 3060 3550 {lab=vss}
N 3020 3500 3000 3500 {lab=pd}
N 3060 3500 3080 3500 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 1 {name=MI
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 1 {name=MIc
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 0 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 160 0 0 {name=p403 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 160 0 1 {name=p404 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 440 60 0 1 {name=p405 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 380 100 0 0 {name=p406 sig_type=std_logic lab=pi}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 900 320 0 0 {name=MNBc
l=0.5u
w=26u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 480 0 0 {name=MNB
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
C {devices/lab_pin.sym} 960 480 0 1 {name=p400 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 320 0 0 {name=p401 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 920 420 0 1 {name=p402 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 100 0 1 {name=p6 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 800 160 0 0 {name=p8 sig_type=std_logic lab=vbpc}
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
l=1u
w=21u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 480 0 0 {name=MNDu
l=4u
w=21u
ng=21
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 0 0 1 {name=p19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 160 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1960 320 0 1 {name=p21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 480 0 1 {name=p411 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 400 0 1 {name=p412 sig_type=std_logic lab=ndx}
C {devices/lab_pin.sym} 1920 100 0 1 {name=p22 sig_type=std_logic lab=pdc}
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
C {devices/lab_pin.sym} 760 1000 0 0 {name=p37 sig_type=std_logic lab=pd}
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
C {sg13g2_pr/rhigh.sym} 3380 1280 0 0 {name=RV1
w=0.5u
l=18.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3380 1410 0 0 {name=CVM
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {devices/lab_wire.sym} 3080 1220 0 1 {name=p59 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 740 900 0 0 {name=p61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1580 0 0 {name=p62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 1090 0 0 {name=p48 sig_type=std_logic lab=ir}
C {devices/iopin.sym} 320 240 0 1 {name=p2 lab=itail}
C {devices/opin.sym} 2200 1300 0 0 {name=p50 lab=vrn}
C {devices/opin.sym} 1980 220 0 0 {name=p23 lab=vrnc}
C {devices/opin.sym} 980 220 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} 1480 220 0 0 {name=p17 lab=vbnc}
C {devices/opin.sym} 2480 220 0 0 {name=p29 lab=vbpc}
C {devices/opin.sym} 3680 1440 0 0 {name=p60 lab=vcm}
C {devices/iopin.sym} 300 -100 0 1 {name=p31 lab=vdd}
C {devices/iopin.sym} 300 580 0 1 {name=p32 lab=vss}
N 100 1800 140 1800 {lab=track}
N 300 1800 340 1800 {lab=pd}
N 120 1870 120 1850 {lab=vdd}
N 120 1930 120 1950 {lab=pdb}
N 80 1900 60 1900 {lab=pd}
N 120 1900 140 1900 {lab=vdd}
N 120 2030 120 2010 {lab=pdb}
N 120 2090 120 2110 {lab=vss}
N 80 2060 60 2060 {lab=pd}
N 120 2060 140 2060 {lab=vss}
N 540 1870 540 1850 {lab=vdd}
N 540 1930 540 1950 {lab=refoff}
N 500 1900 480 1900 {lab=track}
N 540 1900 560 1900 {lab=vdd}
N 960 1870 960 1850 {lab=vdd}
N 960 1930 960 1950 {lab=refoff}
N 920 1900 900 1900 {lab=pdb}
N 960 1900 980 1900 {lab=vdd}
N 540 2030 540 2010 {lab=refoff}
N 540 2090 540 2110 {lab=nx}
N 500 2060 480 2060 {lab=track}
N 540 2060 560 2060 {lab=vss}
N 540 2190 540 2170 {lab=nx}
N 540 2250 540 2270 {lab=vss}
N 500 2220 480 2220 {lab=pdb}
N 540 2220 560 2220 {lab=vss}
N 1380 1870 1380 1850 {lab=vdd}
N 1380 1930 1380 1950 {lab=refon}
N 1340 1900 1320 1900 {lab=refoff}
N 1380 1900 1400 1900 {lab=vdd}
N 1380 2030 1380 2010 {lab=refon}
N 1380 2090 1380 2110 {lab=vss}
N 1340 2060 1320 2060 {lab=refoff}
N 1380 2060 1400 2060 {lab=vss}
N 1800 1870 1800 1850 {lab=vdd}
N 1800 1930 1800 1950 {lab=trackb}
N 1760 1900 1740 1900 {lab=track}
N 1800 1900 1820 1900 {lab=vdd}
N 1800 2030 1800 2010 {lab=trackb}
N 1800 2090 1800 2110 {lab=vss}
N 1760 2060 1740 2060 {lab=track}
N 1800 2060 1820 2060 {lab=vss}
N 2520 1800 2560 1800 {lab=iref}
N 2640 1870 2640 1850 {lab=iref}
N 2640 1930 2640 1950 {lab=ir}
N 2600 1900 2580 1900 {lab=trackb}
N 2640 1900 2660 1900 {lab=vss}
N 3060 1870 3060 1850 {lab=iref}
N 3060 1930 3060 1950 {lab=vss}
N 3020 1900 3000 1900 {lab=track}
N 3060 1900 3080 1900 {lab=vss}
N 3480 1870 3480 1850 {lab=ir}
N 3480 1930 3480 1950 {lab=vss}
N 3440 1900 3420 1900 {lab=pd}
N 3480 1900 3500 1900 {lab=vss}
N 120 2470 120 2450 {lab=vdd}
N 120 2530 120 2550 {lab=tn}
N 80 2500 60 2500 {lab=tp}
N 120 2500 140 2500 {lab=vdd}
N 540 2470 540 2450 {lab=vdd}
N 540 2530 540 2550 {lab=tp}
N 500 2500 480 2500 {lab=tp}
N 540 2500 560 2500 {lab=vdd}
N 960 2470 960 2450 {lab=vdd}
N 960 2530 960 2550 {lab=ir}
N 920 2500 900 2500 {lab=tp}
N 960 2500 980 2500 {lab=vdd}
N 1380 2470 1380 2450 {lab=vdd}
N 1380 2530 1380 2550 {lab=vct}
N 1340 2500 1320 2500 {lab=tp}
N 1380 2500 1400 2500 {lab=vdd}
N 120 2670 120 2650 {lab=tn}
N 120 2730 120 2750 {lab=tg1}
N 80 2700 60 2700 {lab=vct}
N 120 2700 140 2700 {lab=vss}
N 120 2870 120 2850 {lab=tg1}
N 120 2930 120 2950 {lab=vss}
N 80 2900 60 2900 {lab=tn}
N 120 2900 140 2900 {lab=vss}
N 540 2670 540 2650 {lab=tp}
N 540 2730 540 2750 {lab=tg2}
N 500 2700 480 2700 {lab=vct}
N 540 2700 560 2700 {lab=vss}
N 540 2870 540 2850 {lab=tg2}
N 540 2930 540 2950 {lab=tr}
N 500 2900 480 2900 {lab=tn}
N 540 2900 560 2900 {lab=vss}
N 540 3030 540 3010 {lab=tr}
N 540 3090 540 3110 {lab=tx}
N 540 3190 540 3170 {lab=tx}
N 540 3250 540 3270 {lab=vss}
N 1380 2670 1380 2650 {lab=vct}
N 1380 2730 1380 2750 {lab=vss}
N 1340 2700 1320 2700 {lab=vct}
N 1380 2700 1400 2700 {lab=vss}
N 1780 2510 1780 2490 {lab=tp}
N 1780 2570 1780 2590 {lab=vdd}
N 2640 2470 2640 2450 {lab=vdd}
N 2640 2530 2640 2550 {lab=tsu}
N 2600 2500 2580 2500 {lab=refoff}
N 2640 2500 2660 2500 {lab=vdd}
N 3060 2470 3060 2450 {lab=tp}
N 3060 2530 3060 2550 {lab=vss}
N 3020 2500 3000 2500 {lab=tsu}
N 3060 2500 3080 2500 {lab=vss}
N 2640 2670 2640 2650 {lab=tsu}
N 2640 2730 2640 2750 {lab=vss}
N 2600 2700 2580 2700 {lab=vct}
N 2640 2700 2660 2700 {lab=vss}
N 3060 2670 3060 2650 {lab=tsu}
N 3060 2730 3060 2750 {lab=vss}
N 3020 2700 3000 2700 {lab=refoff}
N 3060 2700 3080 2700 {lab=vss}
N 3480 2470 3480 2450 {lab=vdd}
N 3480 2530 3480 2550 {lab=tp}
N 3440 2500 3420 2500 {lab=refon}
N 3480 2500 3500 2500 {lab=vdd}
N 3480 2670 3480 2650 {lab=tn}
N 3480 2730 3480 2750 {lab=vss}
N 3440 2700 3420 2700 {lab=refoff}
N 3480 2700 3500 2700 {lab=vss}
N 100 3400 140 3400 {lab=n1}
N 120 3470 120 3450 {lab=vbn}
N 120 3530 120 3550 {lab=vss}
N 80 3500 60 3500 {lab=pd}
N 120 3500 140 3500 {lab=vss}
N 540 3470 540 3450 {lab=vbnc}
N 540 3530 540 3550 {lab=vss}
N 500 3500 480 3500 {lab=pd}
N 540 3500 560 3500 {lab=vss}
N 960 3470 960 3450 {lab=vdd}
N 960 3530 960 3550 {lab=vbpc}
N 920 3500 900 3500 {lab=pdb}
N 960 3500 980 3500 {lab=vdd}
N 1380 3470 1380 3450 {lab=vcm}
N 1380 3530 1380 3550 {lab=vss}
N 1340 3500 1320 3500 {lab=pd}
N 1380 3500 1400 3500 {lab=vss}
N 1800 3470 1800 3450 {lab=vdd}
N 1800 3530 1800 3550 {lab=itail}
N 1760 3500 1740 3500 {lab=pdb}
N 1800 3500 1820 3500 {lab=vdd}
N 2220 3470 2220 3450 {lab=sense}
N 2220 3530 2220 3550 {lab=vss}
N 2180 3500 2160 3500 {lab=pd}
N 2220 3500 2240 3500 {lab=vss}
N 2640 3470 2640 3450 {lab=n1}
N 2640 3530 2640 3550 {lab=vss}
N 2600 3500 2580 3500 {lab=pd}
N 2640 3500 2660 3500 {lab=vss}
C {devices/ipin.sym} 100 1800 0 1 {name=p101 lab=track}
C {devices/lab_pin.sym} 140 1800 0 1 {name=p102 sig_type=std_logic lab=track}
C {devices/ipin.sym} 300 1800 0 1 {name=p103 lab=pd}
C {devices/lab_pin.sym} 340 1800 0 1 {name=p104 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1900 0 0 {name=MLP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 1850 0 1 {name=p105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1950 0 1 {name=p106 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 60 1900 0 0 {name=p107 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 140 1900 0 1 {name=p108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2060 0 0 {name=MLN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2010 0 1 {name=p109 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 120 2110 0 1 {name=p110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2060 0 0 {name=p111 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 140 2060 0 1 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1900 0 0 {name=MLP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1850 0 1 {name=p113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1950 0 1 {name=p114 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 480 1900 0 0 {name=p115 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 560 1900 0 1 {name=p116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 1900 0 0 {name=MLP3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 1850 0 1 {name=p117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 1950 0 1 {name=p118 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 900 1900 0 0 {name=p119 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 980 1900 0 1 {name=p120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2060 0 0 {name=MLN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2010 0 1 {name=p121 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 540 2110 0 1 {name=p122 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 480 2060 0 0 {name=p123 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 560 2060 0 1 {name=p124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2220 0 0 {name=MLN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2170 0 1 {name=p125 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 540 2270 0 1 {name=p126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 2220 0 0 {name=p127 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 560 2220 0 1 {name=p128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1900 0 0 {name=MLP4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1850 0 1 {name=p129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1950 0 1 {name=p130 sig_type=std_logic lab=refon}
C {devices/lab_pin.sym} 1320 1900 0 0 {name=p131 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 1400 1900 0 1 {name=p132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2060 0 0 {name=MLN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2010 0 1 {name=p133 sig_type=std_logic lab=refon}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=p134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 2060 0 0 {name=p135 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 1400 2060 0 1 {name=p136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1900 0 0 {name=MLP5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 1850 0 1 {name=p137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1950 0 1 {name=p138 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 1740 1900 0 0 {name=p139 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1820 1900 0 1 {name=p140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 2060 0 0 {name=MLN5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 2010 0 1 {name=p141 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=p142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 2060 0 0 {name=p143 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 1820 2060 0 1 {name=p144 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 2520 1800 0 1 {name=p145 lab=iref}
C {devices/lab_pin.sym} 2560 1800 0 1 {name=p146 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 1900 0 0 {name=MIP
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 1850 0 1 {name=p147 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2640 1950 0 1 {name=p148 sig_type=std_logic lab=ir}
C {devices/lab_pin.sym} 2580 1900 0 0 {name=p149 sig_type=std_logic lab=trackb}
C {devices/lab_pin.sym} 2660 1900 0 1 {name=p150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 1900 0 0 {name=MIT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 1850 0 1 {name=p151 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 3060 1950 0 1 {name=p152 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 1900 0 0 {name=p153 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 3080 1900 0 1 {name=p154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 1900 0 0 {name=MIH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 1850 0 1 {name=p155 sig_type=std_logic lab=ir}
C {devices/lab_pin.sym} 3480 1950 0 1 {name=p156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 1900 0 0 {name=p157 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3500 1900 0 1 {name=p158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2500 0 0 {name=MP1
l=2u
w=12u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2450 0 1 {name=p159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2550 0 1 {name=p160 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 60 2500 0 0 {name=p161 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 140 2500 0 1 {name=p162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2500 0 0 {name=MP2
l=2u
w=6u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2450 0 1 {name=p163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 2550 0 1 {name=p164 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 480 2500 0 0 {name=p165 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 560 2500 0 1 {name=p166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 2500 0 0 {name=MP3
l=2u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 2450 0 1 {name=p167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 2550 0 1 {name=p168 sig_type=std_logic lab=ir}
C {devices/lab_pin.sym} 900 2500 0 0 {name=p169 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 980 2500 0 1 {name=p170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2500 0 0 {name=MP4
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2450 0 1 {name=p171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 2550 0 1 {name=p172 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 1320 2500 0 0 {name=p173 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1400 2500 0 1 {name=p174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2700 0 0 {name=MC1
l=0.5u
w=13u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2650 0 1 {name=p175 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 120 2750 0 1 {name=p176 sig_type=std_logic lab=tg1}
C {devices/lab_pin.sym} 60 2700 0 0 {name=p177 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 140 2700 0 1 {name=p178 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2900 0 0 {name=MG1
l=0.5u
w=13u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 2850 0 1 {name=p179 sig_type=std_logic lab=tg1}
C {devices/lab_pin.sym} 120 2950 0 1 {name=p180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 2900 0 0 {name=p181 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 140 2900 0 1 {name=p182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2700 0 0 {name=MC2
l=0.5u
w=52u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2650 0 1 {name=p183 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 540 2750 0 1 {name=p184 sig_type=std_logic lab=tg2}
C {devices/lab_pin.sym} 480 2700 0 0 {name=p185 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 560 2700 0 1 {name=p186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2900 0 0 {name=MG2
l=0.5u
w=104u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2850 0 1 {name=p187 sig_type=std_logic lab=tg2}
C {devices/lab_pin.sym} 540 2950 0 1 {name=p188 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 480 2900 0 0 {name=p189 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 560 2900 0 1 {name=p190 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 540 3060 0 0 {name=RG1
w=2u
l=108.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 3010 0 1 {name=p191 sig_type=std_logic lab=tr}
C {devices/lab_pin.sym} 540 3110 0 1 {name=p192 sig_type=std_logic lab=tx}
C {sg13g2_pr/rhigh.sym} 540 3220 0 0 {name=RG2
w=8u
l=0.96u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 3170 0 1 {name=p193 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 540 3270 0 1 {name=p194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2700 0 0 {name=MGC
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 2650 0 1 {name=p195 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 1380 2750 0 1 {name=p196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 2700 0 0 {name=p197 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 1400 2700 0 1 {name=p198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1780 2540 0 0 {name=CT
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 2490 0 1 {name=p199 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1780 2590 0 1 {name=p200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 2500 0 0 {name=MTS2
l=20u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 2450 0 1 {name=p201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 2550 0 1 {name=p202 sig_type=std_logic lab=tsu}
C {devices/lab_pin.sym} 2580 2500 0 0 {name=p203 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 2660 2500 0 1 {name=p204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 2500 0 0 {name=MTS1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 2450 0 1 {name=p205 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 3060 2550 0 1 {name=p206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 2500 0 0 {name=p207 sig_type=std_logic lab=tsu}
C {devices/lab_pin.sym} 3080 2500 0 1 {name=p208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 2700 0 0 {name=MTS3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 2650 0 1 {name=p209 sig_type=std_logic lab=tsu}
C {devices/lab_pin.sym} 2640 2750 0 1 {name=p210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 2700 0 0 {name=p211 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 2660 2700 0 1 {name=p212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 2700 0 0 {name=MTS4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3060 2650 0 1 {name=p213 sig_type=std_logic lab=tsu}
C {devices/lab_pin.sym} 3060 2750 0 1 {name=p214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 2700 0 0 {name=p215 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 3080 2700 0 1 {name=p216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3460 2500 0 0 {name=MTO1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 2450 0 1 {name=p217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 2550 0 1 {name=p218 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 3420 2500 0 0 {name=p219 sig_type=std_logic lab=refon}
C {devices/lab_pin.sym} 3500 2500 0 1 {name=p220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 2700 0 0 {name=MTO2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3480 2650 0 1 {name=p221 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 3480 2750 0 1 {name=p222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 2700 0 0 {name=p223 sig_type=std_logic lab=refoff}
C {devices/lab_pin.sym} 3500 2700 0 1 {name=p224 sig_type=std_logic lab=vss}
C {devices/iopin.sym} 100 3400 0 1 {name=p225 lab=n1}
C {devices/lab_pin.sym} 140 3400 0 1 {name=p226 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3500 0 0 {name=MH1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 3450 0 1 {name=p227 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 120 3550 0 1 {name=p228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 3500 0 0 {name=p229 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 140 3500 0 1 {name=p230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3500 0 0 {name=MH2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 3450 0 1 {name=p231 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 3550 0 1 {name=p232 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 3500 0 0 {name=p233 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 560 3500 0 1 {name=p234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 3500 0 0 {name=MH3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 960 3450 0 1 {name=p235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 3550 0 1 {name=p236 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 900 3500 0 0 {name=p237 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 980 3500 0 1 {name=p238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 3500 0 0 {name=MH4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 3450 0 1 {name=p239 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1380 3550 0 1 {name=p240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 3500 0 0 {name=p241 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1400 3500 0 1 {name=p242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 3500 0 0 {name=MH5
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 3450 0 1 {name=p243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 3550 0 1 {name=p244 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 1740 3500 0 0 {name=p245 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 3500 0 1 {name=p246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 3500 0 0 {name=MSH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 3450 0 1 {name=p247 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2220 3550 0 1 {name=p248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2160 3500 0 0 {name=p249 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2240 3500 0 1 {name=p250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 3500 0 0 {name=MN1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 3450 0 1 {name=p251 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 2640 3550 0 1 {name=p252 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 3500 0 0 {name=p253 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2660 3500 0 1 {name=p254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 0 0 0 {name=MK
l=1.2u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 160 0 0 {name=MKc
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 320 0 0 {name=MKB
l=0.5u
w=13u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 480 0 0 {name=MKA
l=1u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 640 0 0 {name=MKT
l=2u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3200 400 0 0 {name=CK
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 3500 0 0 {name=MH6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=p301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2960 0 0 1 {name=p302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=p303 sig_type=std_logic lab=itail}
C {devices/lab_pin.sym} 2960 160 0 1 {name=p304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2860 160 0 0 {name=p305 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 2920 100 0 1 {name=p306 sig_type=std_logic lab=pk}
C {devices/lab_pin.sym} 2960 320 0 1 {name=p307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 480 0 1 {name=p308 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 420 0 1 {name=p309 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 2920 580 0 1 {name=p310 sig_type=std_logic lab=kt}
C {devices/lab_pin.sym} 2860 640 0 0 {name=p311 sig_type=std_logic lab=vraw}
C {devices/lab_pin.sym} 2960 640 0 1 {name=p312 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 700 0 1 {name=p313 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 300 0 0 {name=p314 sig_type=std_logic lab=vbpair}
C {devices/lab_pin.sym} 3200 500 0 0 {name=p315 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3060 3450 0 1 {name=p316 sig_type=std_logic lab=vbpair}
C {devices/lab_pin.sym} 3060 3550 0 1 {name=p317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3000 3500 0 0 {name=p318 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3080 3500 0 1 {name=p319 sig_type=std_logic lab=vss}
C {devices/opin.sym} 2980 220 0 0 {name=p330 lab=vbpair}
C {sg13g2_pr/rhigh.sym} 3620 1380 0 0 {name=RV2
w=0.5u
l=18.5u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3620 1510 0 0 {name=CV
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X
}
C {devices/lab_wire.sym} 3500 1350 0 1 {name=p331 sig_type=std_logic lab=vfilt}
