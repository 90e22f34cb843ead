* Dickson pump with reservoir
.subckt pump VDD VP VSS CK CKB
* ladder, 20 stages of 10 pF, odd stages on CK and even on CKB
* 16 stages stalled VP at 0.64 V at tt, under the detector; 20 reach 0.74 V at 60 ms and still rise
* transfer NMOS 20u/2u, diode-connected from the node below, bulk on VSS
* L 2u sits near the reverse short-channel peak: the lowest threshold of the lv NMOS, so twice the
* first-cut 400u/0.13u PMOS current at ss 0 C (VP 0.21 V against 0.11 V at 150 ms, scratch runs)
* 20u, not more, because wider devices leak back in the off phase (200u stalled VP at 0.16 V at tt)
* two fingers of 10u
xt1 VDD VDD n1 VSS sg13_lv_nmos w=20u l=2u ng=2
xc1 n1 CK cap_cmim w=81.6u l=81.6u
xt2 n1 n1 n2 VSS sg13_lv_nmos w=20u l=2u ng=2
xc2 n2 CKB cap_cmim w=81.6u l=81.6u
xt3 n2 n2 n3 VSS sg13_lv_nmos w=20u l=2u ng=2
xc3 n3 CK cap_cmim w=81.6u l=81.6u
xt4 n3 n3 n4 VSS sg13_lv_nmos w=20u l=2u ng=2
xc4 n4 CKB cap_cmim w=81.6u l=81.6u
xt5 n4 n4 n5 VSS sg13_lv_nmos w=20u l=2u ng=2
xc5 n5 CK cap_cmim w=81.6u l=81.6u
xt6 n5 n5 n6 VSS sg13_lv_nmos w=20u l=2u ng=2
xc6 n6 CKB cap_cmim w=81.6u l=81.6u
xt7 n6 n6 n7 VSS sg13_lv_nmos w=20u l=2u ng=2
xc7 n7 CK cap_cmim w=81.6u l=81.6u
xt8 n7 n7 n8 VSS sg13_lv_nmos w=20u l=2u ng=2
xc8 n8 CKB cap_cmim w=81.6u l=81.6u
xt9 n8 n8 n9 VSS sg13_lv_nmos w=20u l=2u ng=2
xc9 n9 CK cap_cmim w=81.6u l=81.6u
xt10 n9 n9 n10 VSS sg13_lv_nmos w=20u l=2u ng=2
xc10 n10 CKB cap_cmim w=81.6u l=81.6u
xt11 n10 n10 n11 VSS sg13_lv_nmos w=20u l=2u ng=2
xc11 n11 CK cap_cmim w=81.6u l=81.6u
xt12 n11 n11 n12 VSS sg13_lv_nmos w=20u l=2u ng=2
xc12 n12 CKB cap_cmim w=81.6u l=81.6u
xt13 n12 n12 n13 VSS sg13_lv_nmos w=20u l=2u ng=2
xc13 n13 CK cap_cmim w=81.6u l=81.6u
xt14 n13 n13 n14 VSS sg13_lv_nmos w=20u l=2u ng=2
xc14 n14 CKB cap_cmim w=81.6u l=81.6u
xt15 n14 n14 n15 VSS sg13_lv_nmos w=20u l=2u ng=2
xc15 n15 CK cap_cmim w=81.6u l=81.6u
xt16 n15 n15 n16 VSS sg13_lv_nmos w=20u l=2u ng=2
xc16 n16 CKB cap_cmim w=81.6u l=81.6u
xt17 n16 n16 n17 VSS sg13_lv_nmos w=20u l=2u ng=2
xc17 n17 CK cap_cmim w=81.6u l=81.6u
xt18 n17 n17 n18 VSS sg13_lv_nmos w=20u l=2u ng=2
xc18 n18 CKB cap_cmim w=81.6u l=81.6u
xt19 n18 n18 n19 VSS sg13_lv_nmos w=20u l=2u ng=2
xc19 n19 CK cap_cmim w=81.6u l=81.6u
xt20 n19 n19 n20 VSS sg13_lv_nmos w=20u l=2u ng=2
xc20 n20 CKB cap_cmim w=81.6u l=81.6u

* output device, as the transfer devices
xto n20 n20 VP VSS sg13_lv_nmos w=20u l=2u ng=2
* Cvp 100 pF carries the first burst at tt with about 2 mV over release. The rule Cvp (Vdet - release)
* >= 2 n_p q_p asks for about 180 pF with the present pulse generator (7 pulses of 2.5 pC).
* A bench preset of VP must also name Cvp's inner node (xcvp.1). cap_cmim has 55 mohm before its plate,
* so a preset of the outer node alone leaves the capacitor empty. The same holds for the flying capacitors.
xcvp VP VSS cap_cmim w=258.2u l=258.2u

* wire load estimates until drawn, 5 fF a ladder node across the capacitor array
cw1 n1 VSS 5f
cw2 n2 VSS 5f
cw3 n3 VSS 5f
cw4 n4 VSS 5f
cw5 n5 VSS 5f
cw6 n6 VSS 5f
cw7 n7 VSS 5f
cw8 n8 VSS 5f
cw9 n9 VSS 5f
cw10 n10 VSS 5f
cw11 n11 VSS 5f
cw12 n12 VSS 5f
cw13 n13 VSS 5f
cw14 n14 VSS 5f
cw15 n15 VSS 5f
cw16 n16 VSS 5f
cw17 n17 VSS 5f
cw18 n18 VSS 5f
cw19 n19 VSS 5f
cw20 n20 VSS 5f
.ends pump
