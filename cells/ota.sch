v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half of the diode load, B = 1/2,
high overdrive keeps its noise low} 290 -24 0 1 0.25 0.25 {layer=8}
T {four times the copy's width,
so its vdsat leaves headroom} 290 136 0 1 0.25 0.25 {layer=8}
T {cascode on vbnc, wide
for iout down to 1.3 V} 290 296 0 1 0.25 0.25 {layer=8}
T {copy at itail, high overdrive
for low noise} 290 456 0 1 0.25 0.25 {layer=8}
T {half of the diode load, B = 1/2,
high overdrive keeps its noise low} 750 -24 0 1 0.25 0.25 {layer=8}
T {four times the copy's width,
so its vdsat leaves headroom} 750 136 0 1 0.25 0.25 {layer=8}
T {cascode on vbnc, wide
for iout down to 1.3 V} 750 296 0 1 0.25 0.25 {layer=8}
T {copy at itail, high overdrive
for low noise} 750 456 0 1 0.25 0.25 {layer=8}
T {loads: twice the copy, noise
scaled by B^2 at the output,
short for the diode-node pole} 1440 -24 0 0 0.25 0.25 {layer=8}
T {pair cascodes: hold the pair drains
off the diode nodes that follow vdd,
same density as the line's replica} 1440 106 0 0 0.25 0.25 {layer=8}
T {pair: gm/Id 16 at 60 uA a side
(22 at ff_cold), OTA gm 0.4 mS,
moderate inversion for the trim} 1440 216 0 0 0.25 0.25 {layer=8}
T {single device, long for output
resistance, ss_hot headroom
leaves no room for a cascode} 1690 416 0 0 0.25 0.25 {layer=8}
T {half of the diode load, B = 1/2,
high overdrive keeps its noise low} 2290 -24 0 0 0.25 0.25 {layer=8}
T {four times the copy's width,
so its vdsat leaves headroom} 2290 136 0 0 0.25 0.25 {layer=8}
T {cascode on vbnc, wide
for iout down to 1.3 V} 2290 296 0 0 0.25 0.25 {layer=8}
T {copy at itail, high overdrive
for low noise} 2290 456 0 0 0.25 0.25 {layer=8}
T {OUTPUT BRANCHES} 100 -200 0 0 0.4 0.4 {layer=4}
T {PAIR AND LOADS} 1420 -200 0 0 0.4 0.4 {layer=4}
T {NMOS MIRROR INPUT} 2080 -200 0 0 0.4 0.4 {layer=4}
N 380 -100 380 -30 {lab=vdd}
N 380 30 380 130 {lab=p6}
N 380 190 380 240 {lab=outx}
N 380 240 380 290 {lab=outx}
N 380 240 440 240 {lab=outx}
N 380 350 380 450 {lab=n8}
N 380 510 380 580 {lab=vss}
N 340 0 380 0 {lab=vdd}
N 340 160 380 160 {lab=vdd}
N 340 320 380 320 {lab=vss}
N 340 480 380 480 {lab=vss}
N 420 160 440 160 {lab=vbpc}
N 420 320 440 320 {lab=vbnc}
N 420 480 440 480 {lab=nd}
N 840 -100 840 -30 {lab=vdd}
N 840 30 840 130 {lab=p5}
N 840 190 840 240 {lab=out}
N 840 240 840 290 {lab=out}
N 840 240 900 240 {lab=out}
N 840 350 840 450 {lab=n7}
N 840 510 840 580 {lab=vss}
N 800 0 840 0 {lab=vdd}
N 800 160 840 160 {lab=vdd}
N 800 320 840 320 {lab=vss}
N 800 480 840 480 {lab=vss}
N 880 160 900 160 {lab=vbpc}
N 880 320 900 320 {lab=vbnc}
N 880 480 900 480 {lab=nd}
N 1320 0 1360 0 {lab=vdd}
N 1800 0 1840 0 {lab=vdd}
N 1320 240 1360 240 {lab=vss}
N 1800 240 1840 240 {lab=vss}
N 1580 440 1620 440 {lab=vss}
N 1320 -100 1320 -30 {lab=vdd}
N 1320 30 1320 60 {lab=d1}
N 1320 60 1320 110 {lab=d1}
N 1320 170 1320 210 {lab=drain1}
N 1320 140 1360 140 {lab=vss}
N 1240 140 1280 140 {lab=vbpair}
N 1840 -100 1840 -30 {lab=vdd}
N 1840 30 1840 60 {lab=d2}
N 1840 60 1840 110 {lab=d2}
N 1840 170 1840 210 {lab=drain2}
N 1800 140 1840 140 {lab=vss}
N 1880 140 1920 140 {lab=vbpair}
N 1260 0 1280 0 {lab=d1}
N 1260 0 1260 60 {lab=d1}
N 1260 60 1320 60 {lab=d1}
N 1880 0 1900 0 {lab=d2}
N 1900 0 1900 60 {lab=d2}
N 1840 60 1900 60 {lab=d2}
N 900 60 1260 60 {lab=d1}
N 440 60 900 60 {lab=d1}
N 880 0 900 0 {lab=d1}
N 900 0 900 60 {lab=d1}
N 420 0 440 0 {lab=d1}
N 440 0 440 60 {lab=d1}
N 1320 270 1320 300 {lab=tail}
N 1320 300 1580 300 {lab=tail}
N 1580 300 1840 300 {lab=tail}
N 1840 270 1840 300 {lab=tail}
N 1580 300 1580 410 {lab=tail}
N 1580 470 1580 580 {lab=vss}
N 1240 240 1280 240 {lab=inp}
N 1880 240 1920 240 {lab=inn}
N 1500 440 1540 440 {lab=vbn}
N 2180 0 2220 0 {lab=vdd}
N 2180 160 2220 160 {lab=vdd}
N 2180 320 2220 320 {lab=vss}
N 2180 480 2220 480 {lab=vss}
N 2180 -100 2180 -30 {lab=vdd}
N 2180 30 2180 130 {lab=p9}
N 2180 190 2180 240 {lab=nd}
N 2180 240 2180 290 {lab=nd}
N 2180 350 2180 450 {lab=n10}
N 2180 510 2180 580 {lab=vss}
N 1900 60 2120 60 {lab=d2}
N 2120 0 2120 60 {lab=d2}
N 2120 0 2140 0 {lab=d2}
N 2040 480 2140 480 {lab=nd}
N 2040 240 2040 480 {lab=nd}
N 2040 240 2180 240 {lab=nd}
N 2120 160 2140 160 {lab=vbpc}
N 2120 320 2140 320 {lab=vbnc}
N 300 -100 380 -100 {lab=vdd}
N 380 -100 840 -100 {lab=vdd}
N 840 -100 1320 -100 {lab=vdd}
N 1320 -100 1840 -100 {lab=vdd}
N 1840 -100 2180 -100 {lab=vdd}
N 300 580 380 580 {lab=vss}
N 380 580 840 580 {lab=vss}
N 840 580 1580 580 {lab=vss}
N 1580 580 2180 580 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 1 {name=M6
l=0.6u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 1 {name=M6c
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 1 {name=M8c
l=1u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 1 {name=M8
l=1u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 100 0 0 {name=p1 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 380 420 0 0 {name=p3 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 340 0 0 0 {name=p4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 160 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 320 0 0 {name=p6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 480 0 0 {name=p7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=p8 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 440 320 0 1 {name=p9 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 440 480 0 1 {name=p10 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 0 0 1 {name=M5
l=0.6u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 160 0 1 {name=M5c
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 320 0 1 {name=M7c
l=1u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 480 0 1 {name=M7
l=1u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 100 0 0 {name=p11 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 840 420 0 0 {name=p13 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 800 0 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 160 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 320 0 0 {name=p16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 480 0 0 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 160 0 1 {name=p18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 900 320 0 1 {name=p19 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 900 480 0 1 {name=p20 sig_type=std_logic lab=nd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M3
l=0.6u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 0 0 1 {name=M4
l=0.6u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 240 0 0 {name=M1
l=0.5u
w=52u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 240 0 1 {name=M2
l=0.5u
w=52u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 440 0 0 {name=Mt
l=2u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 0 0 1 {name=p21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 0 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 240 0 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 240 0 0 {name=p24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 440 0 1 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 90 0 1 {name=p26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1840 90 0 0 {name=p27 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1580 350 0 1 {name=p28 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M9
l=0.6u
w=6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 160 0 0 {name=M9c
l=0.6u
w=24u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 320 0 0 {name=M10c
l=1u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 480 0 0 {name=M10
l=1u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 0 0 1 {name=p32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 160 0 1 {name=p33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 320 0 1 {name=p34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 480 0 1 {name=p35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 100 0 1 {name=p36 sig_type=std_logic lab=p9}
C {devices/lab_pin.sym} 2180 240 0 1 {name=p37 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2180 420 0 1 {name=p38 sig_type=std_logic lab=n10}
C {devices/ipin.sym} 1240 240 0 0 {name=p29 lab=inp}
C {devices/ipin.sym} 1920 240 0 1 {name=p30 lab=inn}
C {devices/opin.sym} 900 240 0 0 {name=p12 lab=out}
C {devices/opin.sym} 440 240 0 0 {name=p2 lab=outx}
C {devices/iopin.sym} 300 -100 0 1 {name=p41 lab=vdd}
C {devices/iopin.sym} 300 580 0 1 {name=p42 lab=vss}
C {devices/ipin.sym} 1500 440 0 0 {name=p31 lab=vbn}
C {devices/ipin.sym} 2120 320 0 0 {name=p40 lab=vbnc}
C {devices/ipin.sym} 2120 160 0 0 {name=p39 lab=vbpc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MC1
l=0.5u
w=26u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 140 0 1 {name=MC2
l=0.5u
w=26u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 140 0 1 {name=p44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 140 0 0 {name=p45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 190 0 1 {name=p46 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 1840 190 0 0 {name=p47 sig_type=std_logic lab=drain2}
C {devices/ipin.sym} 1240 140 0 0 {name=p43 lab=vbpair}
C {devices/lab_pin.sym} 1920 140 0 1 {name=p48 sig_type=std_logic lab=vbpair}
