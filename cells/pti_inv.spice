* Process-tolerant inverter
.subckt pti_inv A Y VDD VSS SF FS k=1 ks=1
* Leave as, ad, ps and pd out, because the kit's MOS subcircuits compute them from w and ng.
* Keep every finger at 10 um or less (3.5 um here). Past 10 um a finger the PSP model gives wrong currents
* and does not warn.
* M1 to M4 and the switches follow "A 60 mV Input Voltage, Process Tolerant Start-Up System for
* Thermoelectric Energy Harvesting", section III-A.

* main inverter
* NMOS L 1u, reverse short-channel peak, 19x tt-to-ss0 spread (0.13u: 79x)
* 0.3u sinks 0.85 nA at 100 mV tt, as much as the 7u PMOS sources
xm1 Y A VSS VSS sg13_lv_nmos w=0.3u l=1u m={k}
* PMOS L 0.25u, 28x spread (0.5u: 23x, 0.13u: 71x) at half the gate area of 0.5u
xm2 Y A VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m={k}

* aux pull-down for sf
* 4x M1, sf 70 C pull-down/pull-up from 1/5.9 to 5/5.9 of its tt ratio
xm3 y3 a3 VSS VSS sg13_lv_nmos w=1.2u l=1u m={k}

* aux pull-up for fs
* 2x M2, fs 70 C skew from 3.0x to 1.0x
xm4 y4 a4 VDD VDD sg13_lv_pmos w=14u l=0.25u ng=4 m={k}

* switches on the flags (0.35..1.3 V)
* L 0.5u for a low threshold, 286 nA at Vgs 0.35 V tt (0.13u: 18 nA), 34 nA ss0, far above the aux current
* 0.075 um2 gates, little load on A and Y
* ks about k/8, since m=1 passes 220 nA at 50 mV (Vgs 0.35 V, sf 70 C)
* Switch area stays at what the aux current needs, because the race's flag pumps charge every switch
* gate on VL.
xms1 Y SF y3 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
xms3 A SF a3 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
xms2 Y FS y4 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
xms4 A FS a4 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}

* wire load estimate until drawn, 1 fF a unit of k
cw Y VSS {1f*k}
.ends pti_inv
