* Dickson pump with reservoir
.subckt pump VDD VP VSS CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24
* ladder, 24 stages of 10 pF
* about 35-40 mV a stage, the 72 mV coupled swing less a 35 mV drop that balances the reverse leakage
* 18 stages stalled VP under the detector's 0.64 V at tt (Voc near 0.7 V). 24 stages should give Voc near
* 0.95 V, an estimate from the stage gain (CI run, VP 0.642 V at 67 ms and still rising).
* transfer PMOS, n-well and gate on the downstream node, Vgs = 0 when reverse-biased
* PMOS, not NMOS, because an NMOS in the p-substrate loses 0.1-0.3 V of threshold to body effect at the
* upper stages.
* 400u/0.13u, shortest L strongest at |Vgs| < 0.1 V (0.195 nA/um tt at 100 mV)
* passes 0.3-0.5 pC in a half period at a few tens of mV, its 1 pF costs 10% of the coupling
* 80 fingers of 5u
xt1 n1 n1 VDD n1 sg13_lv_pmos w=400u l=0.13u ng=80
xc1 n1 CK1 cap_cmim w=81.6u l=81.6u
xt2 n2 n2 n1 n2 sg13_lv_pmos w=400u l=0.13u ng=80
xc2 n2 CK2 cap_cmim w=81.6u l=81.6u
xt3 n3 n3 n2 n3 sg13_lv_pmos w=400u l=0.13u ng=80
xc3 n3 CK3 cap_cmim w=81.6u l=81.6u
xt4 n4 n4 n3 n4 sg13_lv_pmos w=400u l=0.13u ng=80
xc4 n4 CK4 cap_cmim w=81.6u l=81.6u
xt5 n5 n5 n4 n5 sg13_lv_pmos w=400u l=0.13u ng=80
xc5 n5 CK5 cap_cmim w=81.6u l=81.6u
xt6 n6 n6 n5 n6 sg13_lv_pmos w=400u l=0.13u ng=80
xc6 n6 CK6 cap_cmim w=81.6u l=81.6u
xt7 n7 n7 n6 n7 sg13_lv_pmos w=400u l=0.13u ng=80
xc7 n7 CK7 cap_cmim w=81.6u l=81.6u
xt8 n8 n8 n7 n8 sg13_lv_pmos w=400u l=0.13u ng=80
xc8 n8 CK8 cap_cmim w=81.6u l=81.6u
xt9 n9 n9 n8 n9 sg13_lv_pmos w=400u l=0.13u ng=80
xc9 n9 CK9 cap_cmim w=81.6u l=81.6u
xt10 n10 n10 n9 n10 sg13_lv_pmos w=400u l=0.13u ng=80
xc10 n10 CK10 cap_cmim w=81.6u l=81.6u
xt11 n11 n11 n10 n11 sg13_lv_pmos w=400u l=0.13u ng=80
xc11 n11 CK11 cap_cmim w=81.6u l=81.6u
xt12 n12 n12 n11 n12 sg13_lv_pmos w=400u l=0.13u ng=80
xc12 n12 CK12 cap_cmim w=81.6u l=81.6u
xt13 n13 n13 n12 n13 sg13_lv_pmos w=400u l=0.13u ng=80
xc13 n13 CK13 cap_cmim w=81.6u l=81.6u
xt14 n14 n14 n13 n14 sg13_lv_pmos w=400u l=0.13u ng=80
xc14 n14 CK14 cap_cmim w=81.6u l=81.6u
xt15 n15 n15 n14 n15 sg13_lv_pmos w=400u l=0.13u ng=80
xc15 n15 CK15 cap_cmim w=81.6u l=81.6u
xt16 n16 n16 n15 n16 sg13_lv_pmos w=400u l=0.13u ng=80
xc16 n16 CK16 cap_cmim w=81.6u l=81.6u
xt17 n17 n17 n16 n17 sg13_lv_pmos w=400u l=0.13u ng=80
xc17 n17 CK17 cap_cmim w=81.6u l=81.6u
xt18 n18 n18 n17 n18 sg13_lv_pmos w=400u l=0.13u ng=80
xc18 n18 CK18 cap_cmim w=81.6u l=81.6u
xt19 n19 n19 n18 n19 sg13_lv_pmos w=400u l=0.13u ng=80
xc19 n19 CK19 cap_cmim w=81.6u l=81.6u
xt20 n20 n20 n19 n20 sg13_lv_pmos w=400u l=0.13u ng=80
xc20 n20 CK20 cap_cmim w=81.6u l=81.6u
xt21 n21 n21 n20 n21 sg13_lv_pmos w=400u l=0.13u ng=80
xc21 n21 CK21 cap_cmim w=81.6u l=81.6u
xt22 n22 n22 n21 n22 sg13_lv_pmos w=400u l=0.13u ng=80
xc22 n22 CK22 cap_cmim w=81.6u l=81.6u
xt23 n23 n23 n22 n23 sg13_lv_pmos w=400u l=0.13u ng=80
xc23 n23 CK23 cap_cmim w=81.6u l=81.6u
xt24 n24 n24 n23 n24 sg13_lv_pmos w=400u l=0.13u ng=80
xc24 n24 CK24 cap_cmim w=81.6u l=81.6u

* output device, as the transfer devices
xto VP VP n24 VP sg13_lv_pmos w=400u l=0.13u ng=80
* Cvp 150 pF holds the first burst (8 pulses of 2-3 pC at tt) from Vdet to release
* 200 pF charged a third slower
* A bench preset of VP must also name Cvp's inner node (xcvp.1). cap_cmim has 55 mohm before its plate,
* so a preset of the outer node alone leaves the capacitor empty. The same holds for the flying capacitors.
xcvp VP VSS cap_cmim w=316u l=316u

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
cw21 n21 VSS 5f
cw22 n22 VSS 5f
cw23 n23 VSS 5f
cw24 n24 VSS 5f
.ends pump
