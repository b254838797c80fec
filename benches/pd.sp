Mintrio power-down and wake-up in both reference modes

.param pd_release=40u

* SUPPLIES
* 10 us ramps from zero, one IP supply for each mode
Vdd0 vdd0 0 PWL(0 0 10u {vdd})
Vdd1 vdd1 0 PWL(0 0 10u {vdd})
Vbench vbench 0 PWL(0 0 10u {vdd})

* REFERENCE CURRENT
Iiref iref_g 0 PWL(0 0 10u 10u)
XMirefd iref_g iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref0 iref0 iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref1 iref1 iref_g vbench vbench sg13_hv_pmos w=4u l=4u

* TRIM CODE 21
* from the bench supply, so that the pins' currents stay out of the IP's own
Rtrim0 vbench trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 vbench trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vbench trim4 1k
Rtrim5 0 trim5 1k

* MODES
* pd asserted from the start and released with a 10 ns edge
Vpd pd_s 0 PWL(0 0 10u {vdd} {pd_release} {vdd} {pd_release+10n} 0)
Rpd0 pd_s pd0 1k
Rpd1 pd_s pd1 1k
Rtrack0 0 track0 1k
Rtrack1 vbench track1 1k

* PHOTODIODES
* 10 uA of ambient light leaves iin, ramped with the supplies
Cpd0 iin0 0 2p
Ipd0 iin0 0 PWL(0 0 10u 10u)
Cpd1 iin1 0 2p
Ipd1 iin1 0 PWL(0 0 10u 10u)

* LOADS
Icgref vbench cg_g PWL(0 0 10u 20u)
XMcgref cg_g cg_g hold 0 sg13_hv_nmos w=20u l=1u ng=2
Vhold hold 0 PWL(0 0 10u 1.65)
Ccg cg_g 0 100p
Isink vbench sink_g PWL(0 0 10u 20u)
XMsinkref sink_g sink_g 0 0 sg13_hv_nmos w=2u l=10u
Csink sink_g 0 100p
XMcg0 vbench cg_g iout0 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink0 iout0 sink_g 0 0 sg13_hv_nmos w=2u l=10u
XMcg1 vbench cg_g iout1 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink1 iout1 sink_g 0 0 sg13_hv_nmos w=2u l=10u

* DEVICES UNDER TEST
* track = 0 follows iref, track = 1 runs from the on-chip reference
Xdut0 iin0 iout0 iref0 trim0 trim1 trim2 trim3 trim4 trim5 track0 pd0 vdd0 0 mintrio
Xdut1 iin1 iout1 iref1 trim0 trim1 trim2 trim3 trim4 trim5 track1 pd1 vdd1 0 mintrio

.include $ROOT/spice/filter.spice
.include $ROOT/spice/mintrio.spice

* KLU: the run starts from uic and solves no operating point; 11 to 23% faster, wake within 10 ns
.options method=gear reltol=1e-4 klu

.control
save time i(vdd0) v(pd0) v(iin0) v(xdut0.vbn) v(xdut0.vbnc) v(xdut0.vbpc) v(xdut0.vbpair) v(xdut0.vcm) v(xdut0.vrnc) v(xdut0.itail) @n.xdut0.xbias.xms1.nsg13_hv_nmos[ids]
save i(vdd1) v(pd1) v(iin1) v(xdut1.vbn) v(xdut1.vbnc) v(xdut1.vbpc) v(xdut1.vbpair) v(xdut1.vcm) v(xdut1.vrnc) v(xdut1.itail) @n.xdut1.xbias.xms1.nsg13_hv_nmos[ids]
tran 20n 100u uic
set wr_singlescale
set wr_vecnames
wrdata pd_track0.txt i(vdd0) v(pd0) v(iin0) v(xdut0.vbn) v(xdut0.vbnc) v(xdut0.vbpc) v(xdut0.vbpair) v(xdut0.vcm) v(xdut0.vrnc) v(xdut0.itail) @n.xdut0.xbias.xms1.nsg13_hv_nmos[ids]
wrdata pd_track1.txt i(vdd1) v(pd1) v(iin1) v(xdut1.vbn) v(xdut1.vbnc) v(xdut1.vbpc) v(xdut1.vbpair) v(xdut1.vcm) v(xdut1.vrnc) v(xdut1.itail) @n.xdut1.xbias.xms1.nsg13_hv_nmos[ids]
.endc

.end
