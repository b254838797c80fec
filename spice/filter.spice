.subckt filter n1 iout vcm vdd vss vbn vbnc vbpc vbpair

* Y2 = sC2 and the output: g1 follows n1 onto n2, its extra output is iout
Xg1 n1 n2 n2 iout vdd vss vbn vbnc vbpc vbpair ota

* resistor 1/g2 on n1
* outx of g2, g3 and g4 sits on vdd so its pmos branch carries no current
Xg2 vcm n1 n1 vdd vdd vss vbn vbnc vbpc vbpair ota

* simulated inductor C3/(g3 g4)
Xg3 n1 vcm n3 vdd vdd vss vbn vbnc vbpc vbpair ota
Xg4 vcm n3 n1 vdd vdd vss vbn vbnc vbpc vbpair ota

Xcaps n1 n2 n3 vss caparray
.ends filter
