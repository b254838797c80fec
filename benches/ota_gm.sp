OTA transconductance at 10 MHz with both outputs held

* BIAS
* The bias generator and the trim DAC from their schematics at the nominal code 21 (trim0, trim2
* and trim4 high), with exactly 10 uA into iref and track = pd = 0, so the lines follow the
* circuit. Buffers copy the lines and vcm to the OTA, which sees them as stiff as ideal sources.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/trimdac.spice
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xbias iref itail vrn vrnc bn bnc bpc bpair bcm 0 0 0 vdd 0 bias
Xtrim itail vrn vrnc vdd 0 vdd 0 vdd 0 vdd 0 trimdac
Ebn vbn 0 bn 0 1
Ebnc vbnc 0 bnc 0 1
Ebpc vbpc 0 bpc 0 1
Ebpair vbpair 0 bpair 0 1
Ecm cm 0 bcm 0 1

* INPUTS AND OUTPUTS AT THE COMMON MODE
Vinp inp cm DC 0 AC 1
Vinn inn cm DC 0
Vout out cm DC 0
Voutx outx cm DC 0

* DEVICE UNDER TEST
Xdut inp inn out outx vdd 0 vbn vbnc vbpc vbpair ota

* MEASURES
* The current of Vout is the OTA's output current into the held node.
.control
ac lin 1 10meg 10meg
let gm_ms = mag(i(vout)) * 1e3
let phase_deg = 180 / pi * cph(i(vout))
print gm_ms
print phase_deg
.endc

.end
