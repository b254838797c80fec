OTA transconductance at 10 MHz with both outputs held

* SUPPLY AND BIAS
* bias lines at their values for the nominal code at tt
Vdd vdd 0 {vdd}
Vbn vbn 0 0.946
Vbnc vbnc 0 1.69
Vbpc vbpc 0 1.873
Vbpair vbpair 0 1.68

* INPUTS
Vinp inp 0 DC 1.24 AC 1
Vinn inn 0 DC 1.24

* OUTPUTS
Vout out 0 DC 1.24
Voutx outx 0 DC 1.24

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
