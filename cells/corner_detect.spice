* Corner race
.subckt corner_detect VDD VSS VP SF FS

* race ring tt
* L as in the main-ring cell, so its balance follows the main ring's
* balanced at tt, 0.85 nA a side at 100 mV
* m=4, so four ring nodes drive the flag pump's 0.1 pF stages directly
* No buffer sits between a race ring and its flag pump. A buffer passes on its own drive, not the ring's
* balance, and then decides the race (a buffered fs ring won at tt).
xrtn0 rt1 rt0 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp0 rt1 rt0 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrtn1 rt2 rt1 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp1 rt2 rt1 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrtn2 rt3 rt2 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp2 rt3 rt2 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrtn3 rt4 rt3 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp3 rt4 rt3 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrtn4 rt5 rt4 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp4 rt5 rt4 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrtn5 rt6 rt5 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp5 rt6 rt5 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrtn6 rt0 rt6 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrtp6 rt0 rt6 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
* wiring estimate until drawn, 2 fF a node
cwt0 rt0 VSS 2f
cwt1 rt1 VSS 2f
cwt2 rt2 VSS 2f
cwt3 rt3 VSS 2f
cwt4 rt4 VSS 2f
cwt5 rt5 VSS 2f
cwt6 rt6 VSS 2f

* flag pump tt
* 8 stages of 0.1 pF, about 10 fC a stage a cycle
* transfer PMOS 2u/0.13u, n-well on the downstream node, reverse Vgs = 0
* 2u, not 10u, whose 30 fF cost a quarter of the clock coupling
* clocks on ring nodes 0 to 3, at most 0.2 pF a node (four 0.25 pF on one node gave 20 us edges)
xptt1 pt1 pt1 VDD pt1 sg13_lv_pmos w=2u l=0.13u
xptc1 pt1 rt0 cap_cmim w=8.2u l=8.2u
xptt2 pt2 pt2 pt1 pt2 sg13_lv_pmos w=2u l=0.13u
xptc2 pt2 rt1 cap_cmim w=8.2u l=8.2u
xptt3 pt3 pt3 pt2 pt3 sg13_lv_pmos w=2u l=0.13u
xptc3 pt3 rt0 cap_cmim w=8.2u l=8.2u
xptt4 pt4 pt4 pt3 pt4 sg13_lv_pmos w=2u l=0.13u
xptc4 pt4 rt1 cap_cmim w=8.2u l=8.2u
xptt5 pt5 pt5 pt4 pt5 sg13_lv_pmos w=2u l=0.13u
xptc5 pt5 rt2 cap_cmim w=8.2u l=8.2u
xptt6 pt6 pt6 pt5 pt6 sg13_lv_pmos w=2u l=0.13u
xptc6 pt6 rt3 cap_cmim w=8.2u l=8.2u
xptt7 pt7 pt7 pt6 pt7 sg13_lv_pmos w=2u l=0.13u
xptc7 pt7 rt2 cap_cmim w=8.2u l=8.2u
xptt8 pt8 pt8 pt7 pt8 sg13_lv_pmos w=2u l=0.13u
xptc8 pt8 rt3 cap_cmim w=8.2u l=8.2u
* F into the set gate and 0.1 pF only, so it shows the ring's swing
* The tt pump takes F from stage 8 and the sf and fs pumps from stage 7, so a skewed flag must win by
* about one stage's gain. With equal pumps the fs flag set in a tt run, because a 3x skew costs a ring
* little swing at 100 mV (Ion/Ioff 22 at 27 C). Its cost at sf and fs 70 C is left to the corner runs.
* Name the pump outputs fpt, fps and fpf, never sf or fs. SPICE is case-blind, so a node named like a
* port is that port.
xptto fpt fpt pt8 fpt sg13_lv_pmos w=2u l=0.13u
xptcf fpt VSS cap_cmim w=8.2u l=8.2u
* OR into VL from stage 6
* 1u/0.5u, gate and n-well on VL, small because a reverse-biased OR leaks at Vgs = 0
xort vl vl pt6 vl sg13_lv_pmos w=1u l=0.5u

* race ring sf, as tt with NMOS 6x
* balanced at sf 70 C, where the pull-down is 5.9x weaker than at tt
xrsn0 rs1 rs0 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp0 rs1 rs0 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrsn1 rs2 rs1 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp1 rs2 rs1 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrsn2 rs3 rs2 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp2 rs3 rs2 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrsn3 rs4 rs3 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp3 rs4 rs3 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrsn4 rs5 rs4 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp4 rs5 rs4 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrsn5 rs6 rs5 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp5 rs6 rs5 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
xrsn6 rs0 rs6 VSS VSS sg13_lv_nmos w=1.8u l=1u m=4
xrsp6 rs0 rs6 VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m=4
* wiring estimate until drawn, 2 fF a node
cws0 rs0 VSS 2f
cws1 rs1 VSS 2f
cws2 rs2 VSS 2f
cws3 rs3 VSS 2f
cws4 rs4 VSS 2f
cws5 rs5 VSS 2f
cws6 rs6 VSS 2f

* flag pump sf, as flag pump tt
xpst1 ps1 ps1 VDD ps1 sg13_lv_pmos w=2u l=0.13u
xpsc1 ps1 rs0 cap_cmim w=8.2u l=8.2u
xpst2 ps2 ps2 ps1 ps2 sg13_lv_pmos w=2u l=0.13u
xpsc2 ps2 rs1 cap_cmim w=8.2u l=8.2u
xpst3 ps3 ps3 ps2 ps3 sg13_lv_pmos w=2u l=0.13u
xpsc3 ps3 rs0 cap_cmim w=8.2u l=8.2u
xpst4 ps4 ps4 ps3 ps4 sg13_lv_pmos w=2u l=0.13u
xpsc4 ps4 rs1 cap_cmim w=8.2u l=8.2u
xpst5 ps5 ps5 ps4 ps5 sg13_lv_pmos w=2u l=0.13u
xpsc5 ps5 rs2 cap_cmim w=8.2u l=8.2u
xpst6 ps6 ps6 ps5 ps6 sg13_lv_pmos w=2u l=0.13u
xpsc6 ps6 rs3 cap_cmim w=8.2u l=8.2u
xpst7 ps7 ps7 ps6 ps7 sg13_lv_pmos w=2u l=0.13u
xpsc7 ps7 rs2 cap_cmim w=8.2u l=8.2u
xpst8 ps8 ps8 ps7 ps8 sg13_lv_pmos w=2u l=0.13u
xpsc8 ps8 rs3 cap_cmim w=8.2u l=8.2u
* F from stage 7
xpsto fps fps ps7 fps sg13_lv_pmos w=2u l=0.13u
xpscf fps VSS cap_cmim w=8.2u l=8.2u
* OR into VL from stage 6
xors vl vl ps6 vl sg13_lv_pmos w=1u l=0.5u

* race ring fs, as tt with PMOS 3x
* balanced at fs 70 C, where the pull-up is 3.0x weaker than at tt
xrfn0 rf1 rf0 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp0 rf1 rf0 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
xrfn1 rf2 rf1 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp1 rf2 rf1 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
xrfn2 rf3 rf2 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp2 rf3 rf2 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
xrfn3 rf4 rf3 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp3 rf4 rf3 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
xrfn4 rf5 rf4 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp4 rf5 rf4 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
xrfn5 rf6 rf5 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp5 rf6 rf5 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
xrfn6 rf0 rf6 VSS VSS sg13_lv_nmos w=0.3u l=1u m=4
xrfp6 rf0 rf6 VDD VDD sg13_lv_pmos w=21u l=0.25u ng=6 m=4
* wiring estimate until drawn, 2 fF a node
cwf0 rf0 VSS 2f
cwf1 rf1 VSS 2f
cwf2 rf2 VSS 2f
cwf3 rf3 VSS 2f
cwf4 rf4 VSS 2f
cwf5 rf5 VSS 2f
cwf6 rf6 VSS 2f

* flag pump fs, as flag pump tt
xpft1 pf1 pf1 VDD pf1 sg13_lv_pmos w=2u l=0.13u
xpfc1 pf1 rf0 cap_cmim w=8.2u l=8.2u
xpft2 pf2 pf2 pf1 pf2 sg13_lv_pmos w=2u l=0.13u
xpfc2 pf2 rf1 cap_cmim w=8.2u l=8.2u
xpft3 pf3 pf3 pf2 pf3 sg13_lv_pmos w=2u l=0.13u
xpfc3 pf3 rf0 cap_cmim w=8.2u l=8.2u
xpft4 pf4 pf4 pf3 pf4 sg13_lv_pmos w=2u l=0.13u
xpfc4 pf4 rf1 cap_cmim w=8.2u l=8.2u
xpft5 pf5 pf5 pf4 pf5 sg13_lv_pmos w=2u l=0.13u
xpfc5 pf5 rf2 cap_cmim w=8.2u l=8.2u
xpft6 pf6 pf6 pf5 pf6 sg13_lv_pmos w=2u l=0.13u
xpfc6 pf6 rf3 cap_cmim w=8.2u l=8.2u
xpft7 pf7 pf7 pf6 pf7 sg13_lv_pmos w=2u l=0.13u
xpfc7 pf7 rf2 cap_cmim w=8.2u l=8.2u
xpft8 pf8 pf8 pf7 pf8 sg13_lv_pmos w=2u l=0.13u
xpfc8 pf8 rf3 cap_cmim w=8.2u l=8.2u
* F from stage 7
xpfto fpf fpf pf7 fpf sg13_lv_pmos w=2u l=0.13u
xpfcf fpf VSS cap_cmim w=8.2u l=8.2u
* OR into VL from stage 6
xorf vl vl pf6 vl sg13_lv_pmos w=1u l=0.5u

* VL from VP
* same 1u/0.5u OR, feeds VL once VP is a diode drop above it
* A 10u OR here drained VL faster than the flag pumps filled it while VP was still below VL.
xorp vl vl VP vl sg13_lv_pmos w=1u l=0.5u
* VL reservoir 5 pF, sags 10% when a flag's 0.5 pF of switch gates switches on
* 20 pF took the flag pumps over 10 ms to charge
xcvl vl VSS cap_cmim w=57.7u l=57.7u

* latch tt (Q = QT)
* set 0.15u/0.13u, about 200 nA at F 0.45 V against the hold PMOS's 50 nA at VL 0.3 V
xst1 qbt fpt st1 VSS sg13_lv_nmos w=0.15u l=0.13u
* lockouts 0.5u/0.5u, low threshold, on while the other flags' QB are high
xst2 st1 qbs st2 VSS sg13_lv_nmos w=0.5u l=0.5u
xst3 st2 qbf VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* hold 1u/0.13u, 0.2 nA at VL 0.1 V and about 50 nA at 0.3 V, puts the set threshold near F 0.4 V
xht qbt QT vl vl sg13_lv_pmos w=1u l=0.13u
* keeper 0.15u/0.13u, 14 pA at 0.1 V, 15x below the hold PMOS
* The keeper must stay weaker than the hold PMOS, or a slowly rising VL pulls every QB low.
xkt qbt QT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output PMOS 2u/0.13u, 0.5 pF of switch gates in a few us at VL 0.35 V
xitp QT qbt vl vl sg13_lv_pmos w=2u l=0.13u
* output NMOS 1u/1u, strong, so the latch powers up with Q low
xitn QT qbt VSS VSS sg13_lv_nmos w=1u l=1u
* power-up bias, QB tied to VL by 50 fF (R4)
xcbt vl qbt cap_cmim w=5.8u l=5.8u

* latch sf (Q = SF), as latch tt
xss1 qbs fps ss1 VSS sg13_lv_nmos w=0.15u l=0.13u
xss2 ss1 qbt ss2 VSS sg13_lv_nmos w=0.5u l=0.5u
xss3 ss2 qbf VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xhs qbs SF vl vl sg13_lv_pmos w=1u l=0.13u
xks qbs SF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xisp SF qbs vl vl sg13_lv_pmos w=2u l=0.13u
xisn SF qbs VSS VSS sg13_lv_nmos w=1u l=1u
xcbs vl qbs cap_cmim w=5.8u l=5.8u

* latch fs (Q = FS), as latch tt
xsf1 qbf fpf sf1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsf2 sf1 qbt sf2 VSS sg13_lv_nmos w=0.5u l=0.5u
xsf3 sf2 qbs VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xhf qbf FS vl vl sg13_lv_pmos w=1u l=0.13u
xkf qbf FS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xifp FS qbf vl vl sg13_lv_pmos w=2u l=0.13u
xifn FS qbf VSS VSS sg13_lv_nmos w=1u l=1u
xcbf vl qbf cap_cmim w=5.8u l=5.8u

* QT drives only stop gates, loaded as the other flags' first wire, 0.2 pF
xcqt QT VSS cap_cmim w=11.5u l=11.5u

* stop ring tt
* losers, 0.5u/0.5u on a flag at 0.2..1.3 V, hundreds of nA against the ring's 1-5 nA
xstt1 rt0 SF VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xstt2 rt0 FS VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* winner, own flag and two 0.15u/0.13u on VP (short L, the highest lv NMOS threshold)
* V_hold about 0.3 V at tt, aimed at 0.45 V (race bench, CI run on 67bad41, winner stopped at VP near 0.3 V)
xstt3 rt0 QT stta VSS sg13_lv_nmos w=0.5u l=0.5u
xstt4 stta VP sttb VSS sg13_lv_nmos w=0.15u l=0.13u
xstt5 sttb VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* stop ring sf, as ring tt
xsts1 rs0 QT VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xsts2 rs0 FS VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xsts3 rs0 SF stsa VSS sg13_lv_nmos w=0.5u l=0.5u
xsts4 stsa VP stsb VSS sg13_lv_nmos w=0.15u l=0.13u
xsts5 stsb VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* stop ring fs, as ring tt
xstf1 rf0 QT VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xstf2 rf0 SF VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xstf3 rf0 FS stfa VSS sg13_lv_nmos w=0.5u l=0.5u
xstf4 stfa VP stfb VSS sg13_lv_nmos w=0.15u l=0.13u
xstf5 stfb VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends corner_detect
