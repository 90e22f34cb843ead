* Shunt clamp on VP
.subckt clamp VP VSS
* stack D1 to D5
* 1u/12u, about 0.16 V each at I_pd (ratio about 100 to MPD)
* long L keeps the ratio large without narrow, process-sensitive devices
* five put the knee just above 0.8 V at 27 C (0.73 V at 0 C, PTAT, where every leak is small)
* VP 1.05-1.28 V over the five corners at 0/27/70 C against a 3.5 V, 2 Mohm pump (300 mV input)
* leak about 0.2 nA at VP 0.8 V, tt 27 C
xd1 VP s1 s1 VP sg13_lv_pmos w=1u l=12u
xd2 s1 s2 s2 s1 sg13_lv_pmos w=1u l=12u
xd3 s2 s3 s3 s2 sg13_lv_pmos w=1u l=12u
xd4 s3 s4 s4 s3 sg13_lv_pmos w=1u l=12u
xd5 s4 G G s4 sg13_lv_pmos w=1u l=12u

* pull-down MPD
* 8 x 1u/0.5u at Vgs = 0, I_pd about 33 pA tt 27 C (1.3 nA ff 70 C)
* pins the stack current above the knee, so G follows VP 1:1 (R9), and sets G's fall rate (10 V/ms)
* A PMOS at Vgs = 0 pulls G down instead of a resistor, because 1:1 tracking with under 0.1 nA at the knee
* needs about 1 Gohm, some 370 mm of 0.5 um rhigh. A drawable 1-10 Mohm lets the stack divide VP by 3.
xpd VSS G G G sg13_lv_pmos w=8u l=0.5u ng=8

* shunt MSH
* 2u/0.13u, short L for the least off-leak at 0.8 V (about 40 pA tt, reverse short-channel effect)
* sinks 1-3 uA at Vgs 0.35-0.5 V (ff 70 C to ss 0 C), the pump's current into 1.2 V at 300 mV input
xsh VP G VSS VSS sg13_lv_nmos w=2u l=0.13u

* wire and n-well load estimates until drawn
cs1 s1 VSS 2f
cs2 s2 VSS 2f
cs3 s3 VSS 2f
cs4 s4 VSS 2f
cg G VSS 2f
.ends clamp
