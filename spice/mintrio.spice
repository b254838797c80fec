.subckt mintrio iin iout iref trim0 trim1 trim2 trim3 trim4 trim5 track pd vdd vss
Xfilter iin iout vcm vdd vss vbn vbnc vbpc vbpair filter
Xbias iref itail vrn vrnc vbn vbnc vbpc vbpair vcm iin track pd vdd vss bias
Xtrim itail vrn vrnc trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trimdac

* WIRE LOADS
* bias lines run across the four OTAs
Cwbn vbn vss 50f
Cwbnc vbnc vss 50f
Cwbpc vbpc vss 50f
Cwbpair vbpair vss 50f
Cwcm vcm vss 50f
Cwtail itail vss 20f
.ends mintrio
