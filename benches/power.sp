Mintrio supply power at the nominal and the top trim code

* SUPPLIES
Vdd21 vdd21 0 {vdd}
Vdd63 vdd63 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCE CURRENT
Iiref iref_g 0 10u
XMirefd iref_g iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref21 iref21 iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref63 iref63 iref_g vbench vbench sg13_hv_pmos w=4u l=4u

* TRIM CODES
* code 21 sets bits 0, 2 and 4
Vhigh high 0 PWL(0 0 1n {vdd})
Rc21b0 high c21b0 1k
Rc21b1 0 c21b1 1k
Rc21b2 high c21b2 1k
Rc21b3 0 c21b3 1k
Rc21b4 high c21b4 1k
Rc21b5 0 c21b5 1k
Rc63b0 high c63b0 1k
Rc63b1 high c63b1 1k
Rc63b2 high c63b2 1k
Rc63b3 high c63b3 1k
Rc63b4 high c63b4 1k
Rc63b5 high c63b5 1k

* MODE PINS
* iref mode, powered
Rtrack21 0 track21 1k
Rpd21 0 pd21 1k
Rtrack63 0 track63 1k
Rpd63 0 pd63 1k

* PHOTODIODES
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
XMcg21 vbench cg_g out21 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink21 out21 sink_g 0 0 sg13_hv_nmos w=2u l=10u
XMcg63 vbench cg_g out63 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink63 out63 sink_g 0 0 sg13_hv_nmos w=2u l=10u

* DEVICES UNDER TEST
Xdut21 iin21 out21 iref21 c21b0 c21b1 c21b2 c21b3 c21b4 c21b5 track21 pd21 vdd21 0 mintrio
Xdut63 iin63 out63 iref63 c63b0 c63b1 c63b2 c63b3 c63b4 c63b5 track63 pd63 vdd63 0 mintrio

.include $ROOT/spice/filter.spice
.include $ROOT/spice/mintrio.spice

.options method=gear reltol=1e-4
.tran 10n 30u
.save i(vdd21) i(vdd63)

* MEASURES
* power is read from the IP's own supply only, once start-up has settled
.meas tran idd21 avg i(vdd21) from=20u to=30u
.meas tran idd63 avg i(vdd63) from=20u to=30u
.meas tran power_mw param='-idd21*vdd*1000'
.meas tran power_top_mw param='-idd63*vdd*1000'

.end
