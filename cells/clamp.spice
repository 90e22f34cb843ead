* clamp: shunt regulator on the pump output VP of hoard-ember, IHP SG13G2 (sg13_lv MOS)
*
* Holds VP near 1.15 V (1.05-1.28 V over the five corners at 0/27/70 C) when a 300 mV input makes the
* Dickson pump a ~3.5 V / 2 Mohm source, and leaks ~0.2 nA at VP = 0.8 V at tt 27 C.
*
* A stack of five long-L diode-connected PMOS (D1-D5, each body tied to its own source) runs from VP
* to the shunt gate G; MPD, a PMOS at VGS = 0, pulls G down with a fixed leakage current I_pd. Below
* the knee (VP < stack voltage at I_pd, ~0.8 V at tt 27 C) the stack carries less than I_pd and G
* sits at VSS: the shunt MSH is off. Above it the stack current is pinned at I_pd, so its voltage is
* fixed and G = VP - V_stack follows VP 1:1 (R9); MSH's current then grows ~10x per 85 mV of VP.
* MPD is a long off device rather than a high-ohmic resistor: 1:1 tracking with < 0.1 nA at the knee
* needs a pull-down of ~1 Gohm or more, i.e. ~0.7 M squares of rhigh (1360 ohm/sq), some 370 mm of a
* 0.5 um strip -- absurd; a resistor small enough to draw (1-10 Mohm) makes the stack current change
* 1000x between 0.8 V and 1.25 V and the stack divides VP by ~3 instead of following it.
* Ratios, not thresholds, set the stack (all lv PMOS, 1 um per finger): V_stack is PTAT, partly offset
* by MSH's falling threshold. The loop is a static shunt (no gain stage, no integrator) into the
* reservoir: first order, it settles without ringing. The kit's MOS subcircuits compute junction
* areas and perimeters from w and ng (left so here); wire and n-well loads are estimated capacitors.
*
.subckt clamp VP VSS
* D1-D5: 1u/12u diodes, ~0.16 V each at I_pd (ratio ~100 to MPD); long L keeps the current ratio
* large without narrow (process-sensitive) devices; five of them put the knee just above 0.8 V at
* 27 C (at 0 C the PTAT knee is ~0.73 V, where every leak is small anyway).
xd1 VP s1 s1 VP sg13_lv_pmos w=1u l=12u
xd2 s1 s2 s2 s1 sg13_lv_pmos w=1u l=12u
xd3 s2 s3 s3 s2 sg13_lv_pmos w=1u l=12u
xd4 s3 s4 s4 s3 sg13_lv_pmos w=1u l=12u
xd5 s4 G G s4 sg13_lv_pmos w=1u l=12u
* MPD: G pull-down, 8 fingers of 1u/0.5u PMOS at VGS = 0 (gate = source = body = G): I_pd ~ 33 pA
* tt 27 C (~1.3 nA ff 70 C); it sets the stack current above the knee and G's fall rate (~10 V/ms).
xpd VSS G G G sg13_lv_pmos w=8u l=0.5u ng=8
* MSH: shunt NMOS 2u/0.13u: short L for the lowest off-leak at VDS = 0.8 V (~40 pA tt, reverse
* short-channel effect); sinks 1-3 uA at VGS ~ 0.35-0.5 V (ff 70 C to ss 0 C), the pump's current
* into ~1.2 V at 300 mV input.
xsh VP G VSS VSS sg13_lv_nmos w=2u l=0.13u
* --- estimated wire and n-well loads (until drawn) ---
cs1 s1 VSS 2f
cs2 s2 VSS 2f
cs3 s3 VSS 2f
cs4 s4 VSS 2f
cg G VSS 2f
.ends clamp
