* pulse_gen: pulse generator of the hoard-ember cold-start macro (IHP SG13G2, sg13_lv MOS, rppd/rhigh,
* cap_cmim, schottky_nbl1).
*
* Ports: VP   pump reservoir (Cvp), the supply before take-over
*        EN   detector output, active high, swings to VP
*        LX   switch node (inductor from VIN)
*        VOUT boost output (cout, load)
*        VSS  ground and substrate
*
* VDDP, the block's own rail, comes from VP through an EN-switched PMOS header and a selector that hands it
* to VOUT once VOUT passes VP. An EN-gated ring whose two timed stages are poly-resistor / MIM RC stages sets
* the switch on-time; a taper drives GB, the gate of the boost NMOS from LX to VSS; a Schottky rectifier
* passes the inductor current from LX to VOUT.
*
* Wells: the EN inverter and the header sit in n-wells on VP, the highest rail they see (ENB and VPH never
* exceed VP). Every other PMOS sits in an n-well on VDDP, which is max(VPH, VOUT) less tens of mV.
* The MOS junction areas and perimeters are left to the kit's subcircuit (computed from w and ng); fingers
* are at most 5 um wide. Plain capacitors named cw* are estimated wire loads until the block is drawn.
*
* Off state (EN low): the header is off (Vgs = 0, 40/0.3 um), the EN inverter's NMOS is a 0.5/0.13 um
* device, so VP sees only their leakage. VDDP then sits near 0 V (or at VOUT through the plain selector
* pair), the ENB-gated NOR stages hold the ring with GB low.
.subckt pulse_gen VP EN LX VOUT VSS

* ---- EN inverter and header, on VP -------------------------------------------------------------------
* ENB = not EN (VP domain). 1/0.3 PMOS, 0.5/0.13 NMOS: the shortest NMOS leaks least with EN low.

xmpe enb EN VP VP sg13_lv_pmos w=1u l=0.3u ng=1
xmne enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* Header: 40/0.3 um, Vgs = -VP when on (a few kohm at 0.5 V, ss 0 C); L = 0.3 um leaks least per um.

xmph vph enb VP VP sg13_lv_pmos w=40u l=0.3u ng=8

* ---- selector: VDDP = VPH before take-over, VOUT after -----------------------------------------------
* Main pair (20/0.3 um each, tens of mV at the block's mean current) with gates from a set-reset latch, so
* that each is fully on or off whatever VOUT - VPH: a plain cross-coupled pair leaves a dead zone of
* |VOUT - VPH| < |Vtp| in which neither conducts and VDDP sags, just where the first burst hands over.

xmpa vddp qb vph vddp sg13_lv_pmos w=20u l=0.3u ng=4
xmpb vddp q VOUT vddp sg13_lv_pmos w=20u l=0.3u ng=4
* Plain cross-coupled pair (2/0.3 um): supplies VDDP while the latch is unpowered (EN rising) and for
* large differences.

xmpa0 vddp VOUT vph vddp sg13_lv_pmos w=2u l=0.3u ng=1
xmpb0 vddp vph VOUT vddp sg13_lv_pmos w=2u l=0.3u ng=1
* Clocked comparator: LA and LS are precharged to VDDP while PCB is low (a short pulse after each switch
* pulse), then the PMOS whose source is higher (VPH for MPR, VOUT for MPL) holds its node up and the weak
* NMOS pair pulls the other down. LA low = VPH wins. Small, equal loads on LA and LS: the selector gates
* are driven from the latch below, not from these nodes (their inversion charge biased the decision).

xmpl la ls VOUT vddp sg13_lv_pmos w=2u l=0.3u ng=1
xmpr ls la vph vddp sg13_lv_pmos w=2u l=0.3u ng=1
xmnl la ls lt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnr ls la lt VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xmnt lt pcb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpc1 la pcb vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
xmpc2 ls pcb vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
* NAND set-reset latch: holds the last decision through precharge; LA low -> Q high, QB low (MPA on,
* MPB off); LS low -> the other way; both low for a moment -> both high, both selector devices off.

xmps1 q la vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmps2 q qb vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmns1 q la ns VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmns2 ns qb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmpr1 qb ls vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmpr2 qb q vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmnr1 qb ls nr VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmnr2 nr q VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* Local VDDP capacitor, 5 pF (57.7 um square MIM): carries GB's edge charge; small, since Cvp charges
* it at EN and it holds about 2.5 pC at release.

xcddp vddp VSS cap_cmim w=57.74u l=57.74u

* ---- ring: on-phase timed by two RC stages, off-phase by a third -------------------------------------
* On-time = R_on C (ln(1/x_A) + ln(1/(1 - x_S))): X2 falls from VDDP to the trip x_A of A1, then X3 rises
* from 0 to the trip x_S of S1. A1 and S1 are the same circuit, so a shift of their trip point with
* corner or VDDP lengthens one log term and shortens the other. Each timed node starts from its rail: it
* is reset through 0.2 Mohm during the off-phase, which is much longer than that reset.
* R_on = 3 Mohm rppd (5838 x 0.5 um, about +-10 % over corners) + 3 Mohm rhigh (1015 x 0.5 um, about
* +-33 %): the mix keeps the corner spread of R C near +-25 %; rhigh alone gave 2.3x between ss_cold and
* ff_hot. C = 0.38 pF MIM plus the resistors' own capacitance (about 0.3 pF a node): tau about 5 us at tt.
*
* S2: X1BB high starts the on-phase; X2 falls through R_on (NMOS 1/0.5), is reset high through 0.2 Mohm.

xms2p s2p x1bb vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xrs2r s2p x2 VSS rhigh w=0.5u l=67.65u
xrs2onp x2 rs2on_m VSS rppd w=0.5u l=5838.46u
xrs2onh rs2on_m s2n VSS rhigh w=0.5u l=1014.71u
xms2n s2n x1bb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xc2 x2 VSS cap_cmim w=15.92u l=15.92u
* A1 = NOR(X2, ENB) reads the slow X2: wide PMOS (16/0.3, ENB device 32/0.3) and 2/0.5 NMOS so that it
* answers within about a microsecond near its trip point at VDDP 0.35 V; 2 Mohm rhigh in the NMOS source
* caps its crossover current at high VDDP (and moves the trip point of A1 and S1 alike).

xma1pa ma1_1 enb vddp vddp sg13_lv_pmos w=32u l=0.3u ng=7
xma1pb a1 x2 ma1_1 vddp sg13_lv_pmos w=16u l=0.3u ng=4
xma1na a1 enb ma1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xma1nb a1 x2 ma1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xma1rs ma1_3 VSS VSS rhigh w=0.5u l=676.47u
* A2: long-L NMOS, so it trips early on a rising A1; drives S3.

xma2p a4 a1 vddp vddp sg13_lv_pmos w=5u l=0.3u ng=1
xma2n a4 a1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
* S3: A4 low starts X3's rise through R_on (PMOS 20/0.3, strong enough at VDDP 0.35 V, ss 0 C);
* X3 is reset low through 0.2 Mohm.

xms3p s3p a4 vddp vddp sg13_lv_pmos w=20u l=0.3u ng=4
xrs3onp s3p rs3on_m VSS rppd w=0.5u l=5838.46u
xrs3onh rs3on_m x3 VSS rhigh w=0.5u l=1014.71u
xrs3r x3 s3n VSS rhigh w=0.5u l=67.65u
xms3n s3n a4 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xc3 x3 VSS cap_cmim w=15.92u l=15.92u
* S1 = NOR(X3, ENB), same as A1; I1 (strong PMOS) trips early on a falling Y1.

xms1pa ms1_1 enb vddp vddp sg13_lv_pmos w=32u l=0.3u ng=7
xms1pb y1 x3 ms1_1 vddp sg13_lv_pmos w=16u l=0.3u ng=4
xms1na y1 enb ms1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xms1nb y1 x3 ms1_3 VSS sg13_lv_nmos w=2u l=0.5u ng=1
xms1rs ms1_3 VSS VSS rhigh w=0.5u l=676.47u
xmi1p y2 y1 vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xmi1n y2 y1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* D: Y2 high ends the on-phase by pulling X1 down at once (2/0.5 NMOS); the off-phase lasts while X1
* climbs back through 14 Mohm rhigh (4735 x 0.5 um) into 0.3 pF to the trip of B1: about 2 us (ff_hot,
* 1.2 V) to 18 us (ss_cold, 0.35 V), longer than the inductor's demagnetisation (under 1.5 us from 2 mA
* into VOUT + 0.4 V), so the boost stays in DCM.

xmdp dp y2 vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xrdoff dp x1 VSS rhigh w=0.5u l=4735.29u
xmdn x1 y2 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xc1 x1 VSS cap_cmim w=14.14u l=14.14u

* ---- taper X1 -> GB -----------------------------------------------------------------------------------
* B1 reads the slow X1 (0.5 Mohm in its PMOS source caps crossover); B2 drives S2, B3 and the clock.

xrb1u vddp b1p VSS rhigh w=0.5u l=169.12u
xmb1p x1b x1 b1p vddp sg13_lv_pmos w=4u l=0.3u ng=1
xmb1n x1b x1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmb2p x1bb x1b vddp vddp sg13_lv_pmos w=6u l=0.3u ng=2
xmb2n x1bb x1b VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* B3, B4: B4 is 40/0.3 PMOS through 0.1 Mohm rhigh (GB edge about 0.2 us, its peak current limited to a
* few uA so that VDDP and VP do not bounce) and a 4/0.5 NMOS (fast turn-off).

xmb3p gbb x1bb vddp vddp sg13_lv_pmos w=10u l=0.3u ng=2
xmb3n gbb x1bb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
xmb4p b4p gbb vddp vddp sg13_lv_pmos w=40u l=0.3u ng=8
xrb4 b4p gb VSS rhigh w=0.5u l=33.82u
xmb4n gb gbb VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
* Comparator clock: PCB = NAND(X1B, XD) is low for two slow inverter delays after X1 falls, i.e. while
* GB falls, when VDDP carries no gate charge.

xmpn3p xd1 x1bb vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
xmpn3n xd1 x1bb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xcd xd1 VSS cap_cmim w=3.65u l=3.65u
xmpn4p xd xd1 vddp vddp sg13_lv_pmos w=0.5u l=0.3u ng=1
xmpn4n xd xd1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
xmpn1 pcb x1b vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmpn2 pcb xd vddp vddp sg13_lv_pmos w=1u l=0.3u ng=1
xmnn1 pcb x1b nn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnn2 nn xd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ---- boost switch and rectifier ------------------------------------------------------------------------
* Boost NMOS 1200/0.2 um (240 fingers of 5 um): Ron about 14 ohm at Vgs 0.5 V and 36 ohm at 0.45 V, ss 0 C
* (8 ohm at 0.5 V tt); gate about 1.7 pF (0.9 pC at 0.5 V). L = 0.2 um: off-current about 50 nA at tt
* (Vds 0.1 V, Vgs 0), against about 110 nA at L = 0.3 um for the same Ron; about 2 uA at ff_hot.

xmsw LX gb VSS VSS sg13_lv_nmos w=1200u l=0.2u ng=240
* Schottky rectifier, 40 units of 1 x 0.3 um (Nx 8, Ny 5): 0.42 V at 2 mA, 34 ohm series; reverse
* leakage at 1 V about 34 nA at tt, 260 nA at ff_hot. Substrate pin on VSS.

xd1 LX VOUT VSS schottky_nbl1 Nx=8 Ny=5

* ---- estimated wire loads (until drawn) --------------------------------------------------------------
cw1 x1 VSS 3f
cw2 x2 VSS 3f
cw3 x3 VSS 3f
cwgb gb VSS 20f
cwd vddp VSS 10f
.ends pulse_gen
