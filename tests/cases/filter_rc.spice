* A few devices of the filter in the form of Magic's extraction with resistance
.subckt filter n1 iout vcm vdd vss vbn vbnc vbpc vbpair

* TAILS OF G1 AND G2, TWO FINGERS EACH
X0 xg1_tail__a_10_n20t3 vbn__label4xt4 vss__label3xt7 vss__label3xt6 sg13_hv_nmos w=10u l=2u
X1 vss__label3xt9 vbn__label4xt5 xg1_tail__a_10_n20t5 vss__label3xt6 sg13_hv_nmos w=10u l=2u
X2 xg2_tail__a_40_n20t1 vbn__label4xt8 vss__label3xt12 vss__label3xt11 sg13_hv_nmos w=10u l=2u
X3 vss__label3xt13 vbn xg2_tail vss__label3xt11 sg13_hv_nmos w=10u l=2u

* PAIR OF G1 AND A DUMMY OF G2
X4 xg1_drain1__a_12_n18t0 n1__label0xt48 xg1_tail__a_10_n20t4 vss__label3xt6 sg13_hv_nmos w=6.5u l=0.5u
X5 xg1_drain2__a_14_n18t0 n2__a_23846_36712t1 xg1_tail__a_10_n20t4 vss__label3xt6 sg13_hv_nmos w=6.5u l=0.5u
X6 xg2_tail__a_40_n20t6 xg2_tail__a_40_n20t7 xg2_tail__a_40_n20t8 vss__label3xt11 sg13_hv_nmos w=6.5u l=0.5u

* OUTX BRANCH OF G1 ON IOUT
X7 iout__label1xt2 vbpc__label6xt1 xg1_p6__a_20_30t1 vdd__label2xt4 sg13_hv_pmos w=3u l=0.6u
X8 xg1_p6__a_20_30t3 vbpc__label6xt2 iout__label1xt3 vdd__label2xt4 sg13_hv_pmos w=3u l=0.6u
X9 vdd__label2xt5 xg1_d1__a_22_30t0 xg1_p6__a_20_30t2 vdd__label2xt4 sg13_hv_pmos w=1.5u l=0.6u
X10 iout__label1xt4 vbnc__label5xt1 xg1_n8__a_24_10t0 vss__label3xt6 sg13_hv_nmos w=3u l=1u
X11 xg1_n8__a_24_10t2 xg1_nd__a_26_10t0 vss__label3xt8 vss__label3xt6 sg13_hv_nmos w=1.5u l=1u

* OUT BRANCH OF G1 ON N2
X12 n2__a_23846_36712t2 vbpc__label6xt3 xg1_p5__a_28_30t0 vdd__label2xt4 sg13_hv_pmos w=3u l=0.6u
X13 vdd__label2xt6 xg1_d1__a_22_30t1 xg1_p5__a_28_30t1 vdd__label2xt4 sg13_hv_pmos w=1.5u l=0.6u
X14 vdd__label2xt7 vdd__label2xt7 vdd__label2xt8 vdd__label2xt4 sg13_hv_pmos w=1.5u l=0.6u

* ARRAY AND G4
X15 n2 vss__label3xt20 cap_cmim l=17.6u w=17.6u
X16 n1__label0xt16 vss__label3xt21 cap_cmim l=17.6u w=17.6u
X17 xcaps_c3r__a_30_0t0 n3__a_23846_n3884t0 vss__label3xt22 rppd l=6u w=2u b=0
X18 xg4_tail__a_50_n20t2 n3 xg4_drain2__a_52_n18t0 vss__label3xt11 sg13_hv_nmos w=6.5u l=0.5u

* WIRING
Rw0 vbn vbn__label4xn1 116.574
Rw1 vbn__label4xn1 vbn__label4xt4 12.1
Rw2 vbn__label4xn1 vbn__label4xt5 12.3
Rw3 vbn__label4xn1 vbn__label4xt8 40.2
Rw4 iout iout__label1xn1 2.83703
Rw5 iout__label1xn1 iout__label1xt2 1.2
Rw6 iout__label1xn1 iout__label1xt3 1.3
Rw7 iout__label1xn1 iout__label1xt4 1.9
Rw8 xg1_tail__a_10_n20t3 xg1_tail__a_10_n20t4 0.8
Rw9 xg1_tail__a_10_n20t4 xg1_tail__a_10_n20t5 0.8
Rw10 xg2_tail xg2_tail__a_40_n20t1 0.9
Rw11 xg1_p6__a_20_30t1 xg1_p6__a_20_30t2 3.1
Rw12 xg1_p6__a_20_30t2 xg1_p6__a_20_30t3 3.1
Rw13 xg1_n8__a_24_10t0 xg1_n8__a_24_10t2 2.2
Rw14 n2 n2__a_23846_36712t1 0.321558
Rw15 n2 n2__a_23846_36712t2 0.155826
Rw16 n3 n3__a_23846_n3884t0 24.5082
Rw17 n1 n1__label0xt48 0.01865
Rw18 n1 n1__label0xt16 74.6575
Rw19 vss vss__label3xt6 22.3918
Rw20 vss__label3xt6 vss__label3xt7 1.1
Rw21 vss__label3xt6 vss__label3xt9 1.2
Rw22 vdd vdd__label2xt4 9.8785
Rw23 vdd__label2xt4 vdd__label2xt5 2.1
Cw0 iout__label1xn1 n2__a_23846_36712t2 1.5246e-16
Cw1 n1__label0xt48 vss__label3xt6 1.2e-15
Cw2 n3 xg4_tail__a_50_n20t2 5e-16
Cw3 n1 n3__a_23846_n3884t0 1e-15
.ends filter
