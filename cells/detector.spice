* VP level detector
.subckt detector VP EN VSS
* core after "A 60 mV Input Voltage, Process Tolerant Start-Up System for Thermoelectric Energy
* Harvesting", section III-D, eq. 3
* Keep every core finger 1 um wide, so the thresholds cancel. 0.15 um diodes moved Vdet by 0.45 V with
* process.

* cut-off source MC
* 16 x 1u/0.5u, I_cut about 66 pA tt 27 C, 2.4 pA ss 0 C, 2.7 nA ff 70 C
* enough for X to follow 40 V/s ramps at ss 0 C through its 25 fF
* small enough for 5 nA at ff_hot (stack below its knee at 0.4 V)
* L 0.5u, not longer. A long cut-off device leaks gate-to-drain current comparable to its channel
* current at 0 C.
xmc X VP VP VP sg13_lv_pmos w=16u l=0.5u ng=16

* D1 to D3, 1u/2.2u, about 0.14 V each at tt 27 C (ratio about 70 to MC), length trims Vdet
xd1 X n1 n1 X sg13_lv_pmos w=1u l=2.2u
xd2 n1 n2 n2 n1 sg13_lv_pmos w=1u l=2.2u
xd3 n2 n3 n3 n2 sg13_lv_pmos w=1u l=2.2u
* D4, 1u/28u, the weakest diode (0.19 V), the hysteresis, shorted by MF once Y is high
xd4 n3 VSS VSS n3 sg13_lv_pmos w=1u l=28u

* CX 15 fF, a fast VP step shows up as MB overdrive (EN delay 0.83 ms at ss 0 C, Vdet -50 to +50 mV)
* X still follows 40 V/s at ss 0 C, where the pump rises 10-20 V/s
* 30 fF halved that margin (early fire at 0.43 V on 50 V/s, ss 0 C) for 0.6 ms of delay
xcx X VSS cap_cmim w=3.2u l=3.2u

* hysteresis switch MF, MF2
* two stacked 0.15u/0.13u, off-leak at 0.19 V (0.3 pA tt) far below I_cut at every corner
* one device lowered Vdet by 20 mV at fs 0 C and cut the hysteresis to 0.146 V
xmf n3 Y nf VSS sg13_lv_nmos w=0.15u l=0.13u
xmf2 nf Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* starved comparator (R6)
* MB 1u/0.5u on X, ML 8 x 1u/0.5u at Vgs = 0, trip at VP - X = n Vt ln 8, about 0.07 V
* ML holds the stage to its leak (33 pA tt) before the trip, one unit in both keeps ln 8 over process
xmb Y X VP VP sg13_lv_pmos w=1u l=0.5u
xml VSS Y Y Y sg13_lv_pmos w=8u l=0.5u ng=8

* INV2
* PMOS 0.3u/0.5u holds Z high against the NMOS leak down to VP 0.1 V, so EN starts low
xp2 Z Y VP VP sg13_lv_pmos w=0.3u l=0.5u
* NMOS 0.3u/0.13u, least off-leak per um at VDS = VP (reverse short-channel effect)
xn2 Z Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* INV3, EN into about 60 fF
* PMOS 0.3u/0.5u charges 60 fF in under 1 us at tt, leaks 1 pA tt and 50 pA ff 70 C
xp3 EN Z VP VP sg13_lv_pmos w=0.3u l=0.5u
* NMOS 0.3u/0.5u keeps EN low at tiny VP, stronger than the PMOS at Vgs = 0
xn3 EN Z VSS VSS sg13_lv_nmos w=0.3u l=0.5u

* wire and n-well load estimates until drawn
cn1 n1 VSS 2f
cn2 n2 VSS 2f
cn3 n3 VSS 2f
cy Y VSS 4f
cz Z VSS 1f
* nf carries 1 fF, though its own junction is about 0.05 fF. Without it runs aborted now and then at
* the regenerative edge (NaN in the PSP gate-current model). With it and the detect bench's 3 us step
* cap, none of 50 runs did.
cnf nf VSS 1f
.ends detector
