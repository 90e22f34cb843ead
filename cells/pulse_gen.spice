* Pulse generator and boost switch
.subckt pulse_gen VP EN LX VOUT VSS


* EN inverter and header
* The EN inverter and the header sit in n-wells on VP, the highest rail they see. Every other PMOS has
* its n-well on VDDP.
* ENB, 1u/0.3u PMOS, shortest NMOS 0.5u/0.13u leaks least with EN low
xmpe enb EN VP VP sg13_lv_pmos w=1u l=0.3u ng=1
xmne enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* header 40u/0.3u, a few kohm at Vgs = -0.5 V ss 0 C, L 0.3u leaks least per um
xmph vph enb VP VP sg13_lv_pmos w=40u l=0.3u ng=8


* selector, VDDP from VPH before take-over and from VOUT after
* main pair 20u/0.3u, tens of mV at the block's mean current
* A latch drives the main pair, so each device is fully on or off. A plain cross-coupled pair has a dead
* zone (|VOUT - VPH| < |Vtp|) in which VDDP sags, just where the first burst hands over.
xmpa vddp qb vph vddp sg13_lv_pmos w=20u l=0.3u ng=4
xmpb vddp q VOUT vddp sg13_lv_pmos w=20u l=0.3u ng=4

* plain pair 2u/0.3u, supplies VDDP while the latch is unpowered and for large differences
xmpa0 vddp VOUT vph vddp sg13_lv_pmos w=2u l=0.3u ng=1
xmpb0 vddp vph VOUT vddp sg13_lv_pmos w=2u l=0.3u ng=1

* clocked comparator, LA low when VPH wins
* precharged to VDDP while PCB is low, then the PMOS with the higher source holds its node up
* small equal loads on LA and LS, since selector gates on them biased the decision
xmpl la ls VOUT vddp sg13_lv_pmos w=2u l=0.3u ng=1
xmpr ls la vph vddp sg13_lv_pmos w=2u l=0.3u ng=1
* weak NMOS pair pulls the other node down
xmnl la ls lt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnr ls la lt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnt lt pcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpc1 la pcb vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
xmpc2 ls pcb vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1

* NAND set-reset latch, holds the decision through precharge
* LA low sets Q high (MPA on), LS low the reverse, both low turns both selector devices off
xmps1 q la vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmps2 q qb vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmns1 q la ns VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmns2 ns qb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmpr1 qb ls vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmpr2 qb q vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmnr1 qb ls nr VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmnr2 nr q VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* VDDP capacitor 5 pF, carries GB's edge charge
* small, since Cvp charges it at EN and it holds about 2.5 pC at release
xcddp vddp VSS cap_cmim w=57.74u l=57.74u


* RC-timed ring
* R_on 3 Mohm rppd (+-10 %) and 3 Mohm rhigh (+-33 %), RC spread near +-25 % (R2)
* rhigh alone gave 2.3x between ss_cold and ff_hot
* C 0.38 pF MIM and about 0.3 pF of the resistors' own a node, tau about 5 us at tt
* 0.2 Mohm resets each timed node to its rail in the off-phase
* S2, X1BB high lets X2 fall through R_on
xms2p s2p x1bb vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xrs2r s2p x2 VSS rhigh w=0.5u l=67.65u
xrs2onp x2 rs2on_m VSS rppd w=0.5u l=5838.46u
xrs2onh rs2on_m s2n VSS rhigh w=0.5u l=1014.71u
xms2n s2n x1bb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xc2 x2 VSS cap_cmim w=15.92u l=15.92u

* A1 = NOR(X2, ENB) reads the slow X2
* PMOS 16u/0.3u (ENB 32u/0.3u) and NMOS 2u/0.5u, answer within 1 us near the trip at VDDP 0.35 V
* 2 Mohm rhigh in the NMOS source caps crossover at high VDDP, moves A1's and S1's trip alike
xma1pa ma1_1 enb vddp vddp sg13_lv_pmos w=32u l=0.3u ng=7
xma1pb a1 x2 ma1_1 vddp sg13_lv_pmos w=16u l=0.3u ng=4
xma1na a1 enb ma1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xma1nb a1 x2 ma1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xma1rs ma1_3 VSS VSS rhigh w=0.5u l=676.47u

* A2, long-L NMOS trips early on a rising A1, drives S3
xma2p a4 a1 vddp vddp sg13_lv_pmos w=5u l=0.3u ng=1
xma2n a4 a1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* S3, A4 low lets X3 rise through R_on
* PMOS 20u/0.3u, strong enough at VDDP 0.35 V, ss 0 C
xms3p s3p a4 vddp vddp sg13_lv_pmos w=20u l=0.3u ng=4
xrs3onp s3p rs3on_m VSS rppd w=0.5u l=5838.46u
xrs3onh rs3on_m x3 VSS rhigh w=0.5u l=1014.71u
xrs3r x3 s3n VSS rhigh w=0.5u l=67.65u
xms3n s3n a4 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xc3 x3 VSS cap_cmim w=15.92u l=15.92u

* S1 = NOR(X3, ENB), as A1
xms1pa ms1_1 enb vddp vddp sg13_lv_pmos w=32u l=0.3u ng=7
xms1pb y1 x3 ms1_1 vddp sg13_lv_pmos w=16u l=0.3u ng=4
xms1na y1 enb ms1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xms1nb y1 x3 ms1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xms1rs ms1_3 VSS VSS rhigh w=0.5u l=676.47u
* I1, strong PMOS, trips early on a falling Y1
xmi1p y2 y1 vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xmi1n y2 y1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* D, Y2 high pulls X1 down at once (NMOS 2u/0.5u)
* off-phase, X1 climbs through 14 Mohm rhigh into 0.3 pF to B1's trip
* 2 us (ff_hot, 1.2 V) to 18 us (ss_cold, 0.35 V)
* longer than the inductor's demagnetisation (under 1.5 us from 2 mA into VOUT + 0.4 V), so the boost
* stays in DCM
xmdp dp y2 vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xrdoff dp x1 VSS rhigh w=0.5u l=4735.29u
xmdn x1 y2 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xc1 x1 VSS cap_cmim w=14.14u l=14.14u


* taper X1 to GB
* B1 reads the slow X1, 0.5 Mohm in its PMOS source caps crossover
xrb1u vddp b1p VSS rhigh w=0.5u l=169.12u
xmb1p x1b x1 b1p vddp sg13_lv_pmos w=4u l=0.3u ng=1
xmb1n x1b x1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* B2 drives S2, B3 and the comparator clock
xmb2p x1bb x1b vddp vddp sg13_lv_pmos w=6u l=0.3u ng=2
xmb2n x1bb x1b VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* B3, B4
xmb3p gbb x1bb vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xmb3n gbb x1bb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* B4 40u/0.3u through 0.1 Mohm, GB edge about 0.2 us at a few uA, so VDDP and VP do not bounce
xmb4p b4p gbb vddp vddp sg13_lv_pmos w=40u l=0.3u ng=8
xrb4 b4p gb VSS rhigh w=0.5u l=33.82u
* 4u/0.5u NMOS for a fast turn-off
xmb4n gb gbb VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1

* comparator clock
* PCB = NAND(X1B, XD) is low for two slow inverter delays after X1 falls, while GB falls and VDDP
* carries no gate charge
xmpn3p xd1 x1bb vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
xmpn3n xd1 x1bb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xcd xd1 VSS cap_cmim w=3.65u l=3.65u
xmpn4p xd xd1 vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
xmpn4n xd xd1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xmpn1 pcb x1b vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmpn2 pcb xd vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmnn1 pcb x1b nn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnn2 nn xd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1


* boost switch and rectifier
* NMOS 1200u/0.2u, Ron 14 ohm at Vgs 0.5 V and 36 ohm at 0.45 V ss 0 C, 8 ohm at 0.5 V tt
* gate about 1.7 pF (0.9 pC at 0.5 V)
* L 0.2u, off-current about 50 nA tt at Vds 0.1 V (0.3u: 110 nA for the same Ron), 2 uA ff_hot
xmsw LX gb VSS VSS sg13_lv_nmos w=1200u l=0.2u ng=240

* Schottky, 40 units of 1u x 0.3u, 0.42 V at 2 mA, 34 ohm series
* reverse leak at 1 V about 34 nA tt, 260 nA ff_hot
xd1 LX VOUT VSS schottky_nbl1 Nx=8 Ny=5

* wire load estimates until drawn
cw1 x1 VSS 3f
cw2 x2 VSS 3f
cw3 x3 VSS 3f
cwgb gb VSS 20f
cwd vddp VSS 10f
.ends pulse_gen
