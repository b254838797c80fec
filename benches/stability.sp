Mintrio loop gain of the follower loops of g1 and g2 and of the bias loop, at codes 0, 21 and 63

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE CURRENT
Iiref iref_g 0 10u
XMirefd iref_g iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref0 iref0 iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref21 iref21 iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref63 iref63 iref_g vbench vbench sg13_hv_pmos w=4u l=4u

* TRIM CODES
* code 21 sets bits 0, 2 and 4
Rlow low 0 1k
Rhigh high vdd 1k

* PHOTODIODES
Cpd0 iin0 0 2p
Cpd21 iin21 0 2p
Cpd63 iin63 0 2p

* LOADS
* common-gate stages held at 1.65 V by a replica diode
Icgref vbench cg_g 20u
XMcgref cg_g cg_g hold 0 sg13_hv_nmos w=20u l=1u ng=2
Vhold hold 0 1.65
Ccg cg_g 0 100p
Isink vbench sink_g 20u
XMsinkref sink_g sink_g 0 0 sg13_hv_nmos w=2u l=10u
Csink sink_g 0 100p
XMcg0 vbench cg_g out0 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink0 out0 sink_g 0 0 sg13_hv_nmos w=2u l=10u
XMcg21 vbench cg_g out21 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink21 out21 sink_g 0 0 sg13_hv_nmos w=2u l=10u
XMcg63 vbench cg_g out63 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink63 out63 sink_g 0 0 sg13_hv_nmos w=2u l=10u

* DEVICES UNDER TEST
Xdut0 iin0 out0 iref0 low low low low low low vdd 0 mintrio_probed
Xdut21 iin21 out21 iref21 high low high low high low vdd 0 mintrio_probed
Xdut63 iin63 out63 iref63 high high high high high high vdd 0 mintrio_probed

* PROBED COPIES OF THE FILTER AND TOP LEVELS
* The drawn filter holds no probes, so this copy is built from the listed ota and caparray cells.
* The probes are zero in operation and break the follower loops of g1 and g2 when driven.
.subckt filter_probed n1 iout vcm vdd vss vbn vbnc vbpc
Xg1 n1 g1n n2 iout vdd vss vbn vbnc vbpc ota
Xg2 vcm g2n n1 vdd vdd vss vbn vbnc vbpc ota
Xg3 n1 vcm n3 vdd vdd vss vbn vbnc vbpc ota
Xg4 vcm n3 n1 vdd vdd vss vbn vbnc vbpc ota
Xcaps n1 n2 n3 vss caparray
Vlp1 n2 g1n 0
Ilp1 0 g1n 0
Vlp2 n1 g2n 0
Ilp2 0 g2n 0
.ends filter_probed

.subckt mintrio_probed iin iout iref trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
Xfilter iin iout vcm vdd vss vbn vbnc vbpc filter_probed
Xbias iref itail vrn vrnc vbn vbnc vbpc vcm vdd vss bias
Xtrim itail vrn vrnc trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trimdac
Cwbn vbn vss 50f
Cwbnc vbnc vss 50f
Cwbpc vbpc vss 50f
Cwcm vcm vss 50f
Cwtail itail vss 20f
.ends mintrio_probed

.options method=gear reltol=1e-4

* LOOP GAIN
* Each loop is broken at its probe (in the filter or in bias) by a series voltage run and a shunt
* current run.
* The three devices are separate circuits, so one run drives the same probe in all three.
* benches/loopgain.py combines the runs.
.control
op
set filetype=ascii

* PROBE LP1: g1, driven from n2
foreach code 0 21 63
  alter @v.xdut{$code}.xfilter.vlp1[acmag]=1
end
ac dec 50 100k 10g
write lp1_v.raw v(xdut0.xfilter.n2) v(xdut0.xfilter.g1n) v(xdut21.xfilter.n2) v(xdut21.xfilter.g1n) v(xdut63.xfilter.n2) v(xdut63.xfilter.g1n)
foreach code 0 21 63
  alter @v.xdut{$code}.xfilter.vlp1[acmag]=0
  alter @i.xdut{$code}.xfilter.ilp1[acmag]=1
end
ac dec 50 100k 10g
write lp1_i.raw i(v.xdut0.xfilter.vlp1) i(v.xdut21.xfilter.vlp1) i(v.xdut63.xfilter.vlp1)
foreach code 0 21 63
  alter @i.xdut{$code}.xfilter.ilp1[acmag]=0
end

* PROBE LP2: g2, driven from n1 (the pin iin)
foreach code 0 21 63
  alter @v.xdut{$code}.xfilter.vlp2[acmag]=1
end
ac dec 50 100k 10g
write lp2_v.raw v(iin0) v(xdut0.xfilter.g2n) v(iin21) v(xdut21.xfilter.g2n) v(iin63) v(xdut63.xfilter.g2n)
foreach code 0 21 63
  alter @v.xdut{$code}.xfilter.vlp2[acmag]=0
  alter @i.xdut{$code}.xfilter.ilp2[acmag]=1
end
ac dec 50 100k 10g
write lp2_i.raw i(v.xdut0.xfilter.vlp2) i(v.xdut21.xfilter.vlp2) i(v.xdut63.xfilter.vlp2)
foreach code 0 21 63
  alter @i.xdut{$code}.xfilter.ilp2[acmag]=0
end

* PROBE LPB: the self-biased vbn-vbpc loop of bias, driven from vbpc
foreach code 0 21 63
  alter @v.xdut{$code}.xbias.vlpb[acmag]=1
end
ac dec 50 100k 10g
write lpb_v.raw v(xdut0.vbpc) v(xdut0.xbias.vbpcb) v(xdut21.vbpc) v(xdut21.xbias.vbpcb) v(xdut63.vbpc) v(xdut63.xbias.vbpcb)
foreach code 0 21 63
  alter @v.xdut{$code}.xbias.vlpb[acmag]=0
  alter @i.xdut{$code}.xbias.ilpb[acmag]=1
end
ac dec 50 100k 10g
write lpb_i.raw i(v.xdut0.xbias.vlpb) i(v.xdut21.xbias.vlpb) i(v.xdut63.xbias.vlpb)
.endc

.end
