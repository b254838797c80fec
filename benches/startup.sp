Mintrio start-up from a supply ramp

.param iref_delay=0 iref_on=1 track=0

* SUPPLIES
* 10 us ramps from zero, iref follows the bench supply unless delayed
Vdd vdd 0 PWL(0 0 10u {vdd})
Vbench vbench 0 PWL(0 0 10u {vdd})

* REFERENCE CURRENT
Iiref iref_g 0 PWL(0 0 {iref_delay} 0 {iref_delay+10u} {10u*iref_on})
XMirefd iref_g iref_g vbench vbench sg13_hv_pmos w=4u l=4u
XMiref iref iref_g vbench vbench sg13_hv_pmos w=4u l=4u
* the bench reference's gate capacitor; with less, a bias that starts on its own as iref arrives
* can stall ngspice on iref_g with a timestep too small
Ciref iref_g vbench 10p
* the iref pin's pad and wiring; without it, on the filter redrawn to its wiring budgets, the
* plain ff_cold run stalled on iref_g with a timestep too small near 7.5 us
Ciref_pin iref 0 2p

* TRIM CODE 21
Rtrim0 vdd trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 vdd trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 vdd trim4 1k
Rtrim5 0 trim5 1k

* MODE PINS
* track follows the supply ramp when set, pd is held low
Vtrack track_s 0 PWL(0 0 10u {vdd*track})
Rtrack track_s track 1k
Rpd 0 pd 1k

* PHOTODIODE
Cpd iin 0 2p

* LOAD
Icgref vbench cg_g PWL(0 0 10u 20u)
XMcgref cg_g cg_g hold 0 sg13_hv_nmos w=20u l=1u ng=2
Vhold hold 0 PWL(0 0 10u 1.65)
Ccg cg_g 0 100p
Isink vbench sink_g PWL(0 0 10u 20u)
XMsinkref sink_g sink_g 0 0 sg13_hv_nmos w=2u l=10u
Csink sink_g 0 100p
XMcg vbench cg_g iout 0 sg13_hv_nmos w=20u l=1u ng=2
XMsink iout sink_g 0 0 sg13_hv_nmos w=2u l=10u

* DEVICE UNDER TEST
Xdut iin iout iref trim0 trim1 trim2 trim3 trim4 trim5 track pd vdd 0 mintrio

.include $ROOT/spice/filter.spice
.include $ROOT/spice/mintrio.spice

* KLU, 1e12 Ohm from every node to ground (at most 3.6 pA each) and a truncation-error tolerance
* trtol of 1 in place of 7, for smaller steps as the OTAs come up: with KLU and the shunts alone,
* runs stalled with a timestep too small, on the filter as drawn or with one of the bench's
* capacitors 10% off; with trtol=1 as well, the twelve runs of the rows and the four of the planted
* start-up fault all ended, as drawn and with each of four such capacitor changes
.options method=gear reltol=1e-4 klu rshunt=1e12 trtol=1

.control
save time i(vdd) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vbpair) v(xdut.vcm) v(xdut.vrnc) v(xdut.itail) @n.xdut.xbias.xms1.nsg13_hv_nmos[ids]
tran 20n 80u uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(vdd) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vbpair) v(xdut.vcm) v(xdut.vrnc) v(xdut.itail) @n.xdut.xbias.xms1.nsg13_hv_nmos[ids]
.endc

.end
