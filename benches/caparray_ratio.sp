Capacitor array ratios from the port currents

* ARRAYS UNDER TEST
* one copy for each driven port, with the other two ports held at AC ground
Vd1 d1 0 DC 0 AC 1
Vd1c2 d1c2 0 0
Vd1c3 d1c3 0 0
Xd1 d1 d1c2 d1c3 0 caparray

Vd2 d2 0 DC 0 AC 1
Vd2c1 d2c1 0 0
Vd2c3 d2c3 0 0
Xd2 d2c1 d2 d2c3 0 caparray

Vd3 d3 0 DC 0 AC 1
Vd3c1 d3c1 0 0
Vd3c2 d3c2 0 0
Xd3 d3c1 d3c2 d3 0 caparray

* ONE UNIT
Vunit unit 0 DC 0 AC 1
XCunit unit 0 cap_cmim w=17.6u l=17.6u

* MEASURES
* At 1 MHz the lead resistor in series with C3 changes its reading by under 1e-4.
.control
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
let cap1 = -imag(i(vd1)) / omega
let cap2 = -imag(i(vd2)) / omega
let cap3 = -imag(i(vd3)) / omega
let cap_unit = -imag(i(vunit)) / omega
let c1_c3_ratio = cap1 / cap3
let c2_c3_ratio = cap2 / cap3
let c3_wiring_ff = (cap3 - 4 * cap_unit) * 1e15
print c1_c3_ratio
print c2_c3_ratio
print c3_wiring_ff
.endc

.end
