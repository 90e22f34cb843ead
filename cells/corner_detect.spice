* corner_detect: the corner race. Three race rings, three flag pumps, a set-only latch on the flag rail VL,
* and the stop switches that end the race.
* Ports: VDD (the TEG side, 70..300 mV), VSS, VP (pump output), SF, FS (latched flags, on VL).
* Sequence (architecture, 'Sequence and mode changes'): every node starts at 0 V; the three rings run; each
* drives a flag pump; the first flag pump whose output F passes the set threshold (an NMOS from VSS: VSS-
* referred) sets its flag, and the set paths of the other two are cut by that flag (lockout); the losers
* stop at once on the winner's flag; the winner stops on its own flag once VP >= V_hold, when VL is fed from
* VP. The tt flag (QT) is latched too: it names a typical die and stops the sf and fps rings; it drives no
* aux network.
* Race rings: 7 plain inverters each, the same L as the main-ring cell (NMOS 1u, PMOS 0.25u), so each ring's
* balance follows the main ring's; m=4 so that four ring nodes can drive a flag pump's 0.1 pF flying
* capacitors directly. No buffer between ring and pump: a buffer restores the swing and its drive strength,
* not the ring's balance, then decides the race (a buffered fs ring, 3x PMOS, won at tt). The ring whose N/P
* ratio suits the die keeps the largest swing, so its flag pump (Voc = VDD + stages x (swing - drop)) rises
* highest.
* Flag rail VL: diode-OR (PMOS 1u/0.5u, gate and n-well on VL: small, because a reverse-biased OR leaks at
* Vgs = 0, and a 10u OR from a VP still below VL drained VL faster than the flag pumps filled it; VL's loads
* are gates and the latch) from stage 6 of each flag pump and from VP, with a
* 5 pF reservoir: SF and FS each drive about 0.5 pF of switch gates in the main ring and drivers (VL sags 10%
* when one sets); a 20 pF reservoir took the flag pumps over 10 ms to charge.
* Flag pumps: 8 Dickson stages of 0.1 pF; VL is taken from stage 6, and stages 7-8 feed only the set-device
* gate and 0.1 pF (gate loads only), so F leads VL by two unloaded stages and shows the ring's swing.
* Tie-break: the sf and fs pumps feed F from stage 7, the tt pump from stage 8. At 100 mV a 3x skew costs a
* ring little swing (Ion/Ioff is 22 at 27 C), and with equal pumps the fs ring tied with the tt ring at tt
* (the fs flag set in a tt run); so a skewed flag must win by about one stage's gain, and a near-typical die
* keeps the tt flag. First cut: how much this costs at sf 70 C and fs 70 C is for the corner runs.
* Clocks: stages 1, 3 on ring node 0; 5, 7 on node 2 (51 degrees later); 2, 4 on node 1; 6, 8 on node 3, so
* that no ring node carries more than 0.2 pF (four 0.25 pF stages on one node gave 20 us edges and a pump
* that did not pump).
* Latch, one per flag, on VL: an asymmetric bistable. QB is pulled to VL by a PMOS gated by Q (hold) and held
* low by a weak NMOS gated by Q (keeper); Q is the inverter of QB. The set path (F-gated NMOS in series with
* two lockout NMOS gated by the other flags' QB) pulls QB low. Power-on reset: both inverters are skewed
* toward Q low (strong pull-down to Q, weak keeper on QB), QB is tied to VL by 50 fF and Q loaded to VSS, so
* while VL first rises from 0 V the only state it reaches is Q low; nothing but a set path can move it.
* Junction areas and perimeters: the kit's MOS subcircuits compute them from w and ng (left so here).
.subckt corner_detect VDD VSS VP SF FS
* ---- race ring tt: balanced at tt: 0.85 nA each side at 100 mV, as the main-ring cell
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
* ring wiring estimate, 2 fF a node
cwt0 rt0 VSS 2f
cwt1 rt1 VSS 2f
cwt2 rt2 VSS 2f
cwt3 rt3 VSS 2f
cwt4 rt4 VSS 2f
cwt5 rt5 VSS 2f
cwt6 rt6 VSS 2f
* flag pump tt: 8 stages of 0.1 pF (cap_cmim 8.2u x 8.2u); transfer PMOS 2u/0.13u, diode-connected (10u: its 30 fF cost a quarter of the clock coupling),
* n-well on the downstream node (reverse Vgs = 0); a stage passes about 10 fC a cycle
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
* F: pump output into the set gate and 0.1 pF (cap_cmim 8.2u x 8.2u); stage 8 for tt, 7 for sf and fs
xptto fpt fpt pt8 fpt sg13_lv_pmos w=2u l=0.13u
xptcf fpt VSS cap_cmim w=8.2u l=8.2u
* OR into VL from stage 6
xort vl vl pt6 vl sg13_lv_pmos w=1u l=0.5u
* ---- race ring sf: NMOS 6x: balanced at sf 70 C, where the pull-down is 5.9x weaker than at tt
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
* ring wiring estimate, 2 fF a node
cws0 rs0 VSS 2f
cws1 rs1 VSS 2f
cws2 rs2 VSS 2f
cws3 rs3 VSS 2f
cws4 rs4 VSS 2f
cws5 rs5 VSS 2f
cws6 rs6 VSS 2f
* flag pump sf: 8 stages of 0.1 pF (cap_cmim 8.2u x 8.2u); transfer PMOS 2u/0.13u, diode-connected (10u: its 30 fF cost a quarter of the clock coupling),
* n-well on the downstream node (reverse Vgs = 0); a stage passes about 10 fC a cycle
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
* F: pump output into the set gate and 0.1 pF (cap_cmim 8.2u x 8.2u); stage 8 for tt, 7 for sf and fs
xpsto fps fps ps7 fps sg13_lv_pmos w=2u l=0.13u
xpscf fps VSS cap_cmim w=8.2u l=8.2u
* OR into VL from stage 6
xors vl vl ps6 vl sg13_lv_pmos w=1u l=0.5u
* ---- race ring fps: PMOS 3x: balanced at fps 70 C, where the pull-up is 3.0x weaker than at tt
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
* ring wiring estimate, 2 fF a node
cwf0 rf0 VSS 2f
cwf1 rf1 VSS 2f
cwf2 rf2 VSS 2f
cwf3 rf3 VSS 2f
cwf4 rf4 VSS 2f
cwf5 rf5 VSS 2f
cwf6 rf6 VSS 2f
* flag pump fps: 8 stages of 0.1 pF (cap_cmim 8.2u x 8.2u); transfer PMOS 2u/0.13u, diode-connected (10u: its 30 fF cost a quarter of the clock coupling),
* n-well on the downstream node (reverse Vgs = 0); a stage passes about 10 fC a cycle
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
* F: pump output into the set gate and 0.1 pF (cap_cmim 8.2u x 8.2u); stage 8 for tt, 7 for sf and fs
xpfto fpf fpf pf7 fpf sg13_lv_pmos w=2u l=0.13u
xpfcf fpf VSS cap_cmim w=8.2u l=8.2u
* OR into VL from stage 6
xorf vl vl pf6 vl sg13_lv_pmos w=1u l=0.5u
* ---- VL from VP: same diode as the flag-pump ORs; VP feeds VL once VP > VL + a diode drop
xorp vl vl VP vl sg13_lv_pmos w=1u l=0.5u
* VL reservoir 5 pF (cap_cmim 57.7u x 57.7u)
xcvl vl VSS cap_cmim w=57.7u l=57.7u
* ---- latch tt (Q = QT)
* set: F-gated NMOS 0.15u/0.13u (about 200 nA at F = 0.45 V against the hold PMOS's 50 nA at VL 0.3 V), in
* series with the lockouts gated by the other flags' QB (0.5u/0.5u: low threshold, on while QB is high)
xst1 qbt fpt st1 VSS sg13_lv_nmos w=0.15u l=0.13u
xst2 st1 qbs st2 VSS sg13_lv_nmos w=0.5u l=0.5u
xst3 st2 qbf VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* hold PMOS 1u/0.13u (0.2 nA at VL 0.1 V, about 50 nA at 0.3 V): keeps QB at VL while Q is low, and is
* what the set path must beat (set threshold near F = 0.4 V)
xht qbt QT vl vl sg13_lv_pmos w=1u l=0.13u
* keeper NMOS 0.15u/0.13u, weak (14 pA at 0.1 V, 15x below the hold PMOS): keeps QB low once set,
* and cannot pull QB down while VL first rises
xkt qbt QT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter: PMOS 2u/0.13u drives the flag's 0.5 pF of switch gates in a few us at VL 0.35 V;
* NMOS 1u/1u, strong, skews the power-up state to Q low
xitp QT qbt vl vl sg13_lv_pmos w=2u l=0.13u
xitn QT qbt VSS VSS sg13_lv_nmos w=1u l=1u
* power-up bias: QB tied to VL by 50 fF (cap_cmim 5.8u x 5.8u)
xcbt vl qbt cap_cmim w=5.8u l=5.8u
* ---- latch sf (Q = SF)
* set: F-gated NMOS 0.15u/0.13u (about 200 nA at F = 0.45 V against the hold PMOS's 50 nA at VL 0.3 V), in
* series with the lockouts gated by the other flags' QB (0.5u/0.5u: low threshold, on while QB is high)
xss1 qbs fps ss1 VSS sg13_lv_nmos w=0.15u l=0.13u
xss2 ss1 qbt ss2 VSS sg13_lv_nmos w=0.5u l=0.5u
xss3 ss2 qbf VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* hold PMOS 1u/0.13u (0.2 nA at VL 0.1 V, about 50 nA at 0.3 V): keeps QB at VL while Q is low, and is
* what the set path must beat (set threshold near F = 0.4 V)
xhs qbs SF vl vl sg13_lv_pmos w=1u l=0.13u
* keeper NMOS 0.15u/0.13u, weak (14 pA at 0.1 V, 15x below the hold PMOS): keeps QB low once set,
* and cannot pull QB down while VL first rises
xks qbs SF VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter: PMOS 2u/0.13u drives the flag's 0.5 pF of switch gates in a few us at VL 0.35 V;
* NMOS 1u/1u, strong, skews the power-up state to Q low
xisp SF qbs vl vl sg13_lv_pmos w=2u l=0.13u
xisn SF qbs VSS VSS sg13_lv_nmos w=1u l=1u
* power-up bias: QB tied to VL by 50 fF (cap_cmim 5.8u x 5.8u)
xcbs vl qbs cap_cmim w=5.8u l=5.8u
* ---- latch fps (Q = FS)
* set: F-gated NMOS 0.15u/0.13u (about 200 nA at F = 0.45 V against the hold PMOS's 50 nA at VL 0.3 V), in
* series with the lockouts gated by the other flags' QB (0.5u/0.5u: low threshold, on while QB is high)
xsf1 qbf fpf sf1 VSS sg13_lv_nmos w=0.15u l=0.13u
xsf2 sf1 qbt sf2 VSS sg13_lv_nmos w=0.5u l=0.5u
xsf3 sf2 qbs VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* hold PMOS 1u/0.13u (0.2 nA at VL 0.1 V, about 50 nA at 0.3 V): keeps QB at VL while Q is low, and is
* what the set path must beat (set threshold near F = 0.4 V)
xhf qbf FS vl vl sg13_lv_pmos w=1u l=0.13u
* keeper NMOS 0.15u/0.13u, weak (14 pA at 0.1 V, 15x below the hold PMOS): keeps QB low once set,
* and cannot pull QB down while VL first rises
xkf qbf FS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output inverter: PMOS 2u/0.13u drives the flag's 0.5 pF of switch gates in a few us at VL 0.35 V;
* NMOS 1u/1u, strong, skews the power-up state to Q low
xifp FS qbf vl vl sg13_lv_pmos w=2u l=0.13u
xifn FS qbf VSS VSS sg13_lv_nmos w=1u l=1u
* power-up bias: QB tied to VL by 50 fF (cap_cmim 5.8u x 5.8u)
xcbf vl qbf cap_cmim w=5.8u l=5.8u
* QT drives only the stop gates: load it like the other flags' first stretch of wire, 0.2 pF (11.5u square)
xcqt QT VSS cap_cmim w=11.5u l=11.5u
* ---- stop switches, ring tt: node rt0 to VSS. 0.5u/0.5u NMOS gated by a flag at 0.2-1.3 V sink
* hundreds of nA against the ring's 1-5 nA: the loser stops on the winner's flag at once
xstt1 rt0 SF VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xstt2 rt0 FS VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* the winner stops on its own flag and VP: two 0.15u/0.13u NMOS in series gated by VP (short L: the
* highest threshold of the kit's lv NMOS), so VP must pass V_hold before they sink a ring: about 0.3 V at tt (race bench, CI run on 67bad41: the winner stopped at VP near 0.3 V), under the 0.45 V planned
xstt3 rt0 QT stta VSS sg13_lv_nmos w=0.5u l=0.5u
xstt4 stta VP sttb VSS sg13_lv_nmos w=0.15u l=0.13u
xstt5 sttb VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* ---- stop switches, ring sf: node rs0 to VSS. 0.5u/0.5u NMOS gated by a flag at 0.2-1.3 V sink
* hundreds of nA against the ring's 1-5 nA: the loser stops on the winner's flag at once
xsts1 rs0 QT VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xsts2 rs0 FS VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* the winner stops on its own flag and VP: two 0.15u/0.13u NMOS in series gated by VP (short L: the
* highest threshold of the kit's lv NMOS), so VP must pass V_hold before they sink a ring: about 0.3 V at tt (race bench, CI run on 67bad41: the winner stopped at VP near 0.3 V), under the 0.45 V planned
xsts3 rs0 SF stsa VSS sg13_lv_nmos w=0.5u l=0.5u
xsts4 stsa VP stsb VSS sg13_lv_nmos w=0.15u l=0.13u
xsts5 stsb VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* ---- stop switches, ring fps: node rf0 to VSS. 0.5u/0.5u NMOS gated by a flag at 0.2-1.3 V sink
* hundreds of nA against the ring's 1-5 nA: the loser stops on the winner's flag at once
xstf1 rf0 QT VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xstf2 rf0 SF VSS VSS sg13_lv_nmos w=0.5u l=0.5u
* the winner stops on its own flag and VP: two 0.15u/0.13u NMOS in series gated by VP (short L: the
* highest threshold of the kit's lv NMOS), so VP must pass V_hold before they sink a ring: about 0.3 V at tt (race bench, CI run on 67bad41: the winner stopped at VP near 0.3 V), under the 0.45 V planned
xstf3 rf0 FS stfa VSS sg13_lv_nmos w=0.5u l=0.5u
xstf4 stfa VP stfb VSS sg13_lv_nmos w=0.15u l=0.13u
xstf5 stfb VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends corner_detect
