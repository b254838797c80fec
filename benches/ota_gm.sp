OTA transconductance at 10 MHz with both outputs held

* SUPPLY AND BIAS
* bias lines and the common mode at their values for the nominal code at tt, from an operating
* point of the whole IP (design notes, Extracted filter on stale bias lines)
Vdd vdd 0 {vdd}
Vbn vbn 0 0.9565
Vbnc vbnc 0 1.5768
Vbpc vbpc 0 1.8473
Vbpair vbpair 0 1.6982

* INPUTS
Vinp inp 0 DC 1.2558 AC 1
Vinn inn 0 DC 1.2558

* OUTPUTS
Vout out 0 DC 1.2558
Voutx outx 0 DC 1.2558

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
