* Corner race

* race ring
* L as in the main-ring cell, so its balance follows the main ring's
* m=16, so six ring nodes drive the flag pump's 0.4 pF stages directly
* No buffer sits between a race ring and its flag pump. A buffer passes on its own drive, not the ring's
* balance, and then decides the race (a buffered fs ring won at tt).
.subckt race_ring n0 n1 n2 n3 n4 n5 n6 VDD VSS wn=0.3u wp=7u ngp=2
xn0 n1 n0 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp0 n1 n0 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16
xn1 n2 n1 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp1 n2 n1 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16
xn2 n3 n2 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp2 n3 n2 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16
xn3 n4 n3 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp3 n4 n3 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16
xn4 n5 n4 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp4 n5 n4 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16
xn5 n6 n5 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp5 n6 n5 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16
xn6 n0 n6 VSS VSS sg13_lv_nmos w={wn} l=1u m=16
xp6 n0 n6 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=16

* wiring estimate until drawn, 2 fF a node
cw0 n0 VSS 2f
cw1 n1 VSS 2f
cw2 n2 VSS 2f
cw3 n3 VSS 2f
cw4 n4 VSS 2f
cw5 n5 VSS 2f
cw6 n6 VSS 2f
.ends race_ring

* flag pump
* 12 Dickson stages of 0.4 pF on ring nodes 0 to 5, two stages a node
* 0.4 pF, not 0.1 pF: the top stage feeds VL (0.44 V into 400 pA at fs 70 C)
* transfer NMOS 2u/0.5u, diode-connected, body on VSS
* L 0.5u as in the pump runs that sized the stages; 2u drops less at 400 pA (27 against 33 mV at tt,
* 95 against 119 mV at ss 0 C, scratch op) and is not tried in the pump
.subckt flag_pump c0 c1 c2 c3 c4 c5 s11 s12 tap F VL VDD VSS
xt1 VDD VDD s1 VSS sg13_lv_nmos w=2u l=0.5u
xc1 s1 c0 cap_cmim w=16.4u l=16.4u
xt2 s1 s1 s2 VSS sg13_lv_nmos w=2u l=0.5u
xc2 s2 c1 cap_cmim w=16.4u l=16.4u
xt3 s2 s2 s3 VSS sg13_lv_nmos w=2u l=0.5u
xc3 s3 c0 cap_cmim w=16.4u l=16.4u
xt4 s3 s3 s4 VSS sg13_lv_nmos w=2u l=0.5u
xc4 s4 c1 cap_cmim w=16.4u l=16.4u
xt5 s4 s4 s5 VSS sg13_lv_nmos w=2u l=0.5u
xc5 s5 c2 cap_cmim w=16.4u l=16.4u
xt6 s5 s5 s6 VSS sg13_lv_nmos w=2u l=0.5u
xc6 s6 c3 cap_cmim w=16.4u l=16.4u
xt7 s6 s6 s7 VSS sg13_lv_nmos w=2u l=0.5u
xc7 s7 c2 cap_cmim w=16.4u l=16.4u
xt8 s7 s7 s8 VSS sg13_lv_nmos w=2u l=0.5u
xc8 s8 c3 cap_cmim w=16.4u l=16.4u
xt9 s8 s8 s9 VSS sg13_lv_nmos w=2u l=0.5u
xc9 s9 c4 cap_cmim w=16.4u l=16.4u
xt10 s9 s9 s10 VSS sg13_lv_nmos w=2u l=0.5u
xc10 s10 c5 cap_cmim w=16.4u l=16.4u
xt11 s10 s10 s11 VSS sg13_lv_nmos w=2u l=0.5u
xc11 s11 c4 cap_cmim w=16.4u l=16.4u
xt12 s11 s11 s12 VSS sg13_lv_nmos w=2u l=0.5u
xc12 s12 c5 cap_cmim w=16.4u l=16.4u

* flag output from the tap
* F into the set and stop gates and 20 fF only, so it rises at the ring's own rate
xto tap tap F VSS sg13_lv_nmos w=0.5u l=0.5u
xcf F VSS cap_cmim w=3.6u l=3.6u

* OR into VL from the top stage
* 4u/0.5u, gate and n-well on VL: 92 mV at 400 pA at tt, 59 mV at fs 70 C (1u: 125 and 95 mV, scratch op)
* on a skewed die the winner's pump, not VP, lifts VL to the latches' working level
xor VL VL s12 VL sg13_lv_pmos w=4u l=0.5u
.ends flag_pump

* set-only latch
* set threshold VSS-referred: F 0.16 (fs 70 C) to 0.34 V (sf 0 C) at VL 0.2 V
.subckt flag_latch F lock1 lock2 Q QB pb VL VSS
* set two 0.15u/0.13u on F, matched to the reference stack
xs1 QB F s1 VSS sg13_lv_nmos w=0.15u l=0.13u
xs2 s1 F s2 VSS sg13_lv_nmos w=0.15u l=0.13u
* lockouts 0.5u/0.13u on the other flags' QB
* 0.5u, not 1u/1u, which let all three latches set at tt with VL near 0.1 V
xs3 s2 lock1 s3 VSS sg13_lv_nmos w=0.5u l=0.13u
xs4 s3 lock2 s4 VSS sg13_lv_nmos w=0.5u l=0.13u
* enable 1u/0.13u on pb (VL less the reference diode's drop), off until VL is near 0.15 V
* 1u, not 0.15u, which starved the stack of five at VL 0.2 V
xs5 s4 pb VSS VSS sg13_lv_nmos w=1u l=0.13u

* hold 4.8u/0.5u on pb, 8x the reference diode, cut by Q once set
* L 0.5u, not 2u, which lost to the keeper's leakage below VL 0.1 V at fs_hot
xh1 h pb VL VL sg13_lv_pmos w=4.8u l=0.5u
* 0.5u/2u, off once Q is high
xh2 QB Q h VL sg13_lv_pmos w=0.5u l=2u
* keeper 0.15u/0.13u, the least leakage against the hold at low VL
xk QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output PMOS 2u/2u, long, so the latch powers up with Q low
* output NMOS two 0.15u/0.5u in series, 0.34 nA (fs 70 C) to 1.15 nA (ff 70 C) from VL once set
xip Q QB VL VL sg13_lv_pmos w=2u l=2u
xin1 Q QB qn VSS sg13_lv_nmos w=0.15u l=0.5u
xin2 qn QB VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* power-up bias, QB tied to VL by 50 fF (R4)
xcb VL QB cap_cmim w=5.8u l=5.8u
.ends flag_latch

* ring stop
* every device m={mf}: mf=3 on the fs ring, for its 3x pull-up
.subckt ring_stop ring flag other1 other2 fo1 fo2 hold VSS mf=1
* early stop on the other pumps' F, four 0.15u/0.13u, as many as the ring's m=16 needs
* The first pump near 0.25 V stops the other two rings, so the latches later see one F high.
* 0.15u/0.5u stopped every ring at ff_hot near F 0.1 V, where the fs flag then won.
xf1 ring fo1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={4*mf}
xf2 ring fo2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u m={4*mf}

* losers, 2u/0.5u on a flag at 0.2..1.3 V, far above the ring's current
xl1 ring other1 VSS VSS sg13_lv_nmos w=2u l=0.5u m={mf}
xl2 ring other2 VSS VSS sg13_lv_nmos w=2u l=0.5u m={mf}

* winner, own flag and four 0.6u/0.13u on pb (VL less the reference diode's drop)
* Four in series put V_hold on VL near 0.35 V, so VL has been lifted that far before the winner stops.
xw1 ring flag a VSS sg13_lv_nmos w=2u l=0.5u m={mf}
xw2 a hold b VSS sg13_lv_nmos w=0.6u l=0.13u m={mf}
xw3 b hold c VSS sg13_lv_nmos w=0.6u l=0.13u m={mf}
xw4 c hold d VSS sg13_lv_nmos w=0.6u l=0.13u m={mf}
xw5 d hold VSS VSS sg13_lv_nmos w=0.6u l=0.13u m={mf}
.ends ring_stop

.subckt corner_detect VDD VSS VP SF FS

* race rings
* tt ring balanced at tt
xringt rt0 rt1 rt2 rt3 rt4 rt5 rt6 VDD VSS race_ring wn=0.3u wp=7u ngp=2
* sf ring NMOS 6x, balanced at sf 70 C, where the pull-down is 5.9x weaker than at tt
xrings rs0 rs1 rs2 rs3 rs4 rs5 rs6 VDD VSS race_ring wn=1.8u wp=7u ngp=2
* fs ring PMOS 3x, balanced at fs 70 C, where the pull-up is 3.0x weaker than at tt
xringf rf0 rf1 rf2 rf3 rf4 rf5 rf6 VDD VSS race_ring wn=0.3u wp=21u ngp=6

* flag pumps
* The tt pump takes F from stage 12 and the sf and fs pumps from stage 11, so a skewed flag must win by
* about one stage's gain (the fs ring swings more than the tt ring at tt).
* Name the pump outputs fpt, fps and fpf, never sf or fs. SPICE is case-blind, so a node named like a
* port is that port.
xpumpt rt0 rt1 rt2 rt3 rt4 rt5 pt11 pt12 pt12 fpt vl VDD VSS flag_pump
xpumps rs0 rs1 rs2 rs3 rs4 rs5 ps11 ps12 ps11 fps vl VDD VSS flag_pump
xpumpf rf0 rf1 rf2 rf3 rf4 rf5 pf11 pf12 pf11 fpf vl VDD VSS flag_pump

* VL from VP
* 8u/0.5u, so VL follows VP once VP passes the pumps (2u left VL 76 mV under VP at fs 0 C)
xorp vl vl VP vl sg13_lv_pmos w=8u l=0.5u ng=2
* VL reservoir 1 pF, small so that the winner's pump lifts it within the race
xcvl vl VSS cap_cmim w=25.8u l=25.8u

* set reference
* three 0.15u/0.13u on VDD into a 0.6u/0.5u diode, 12 pA at sf 70 C, 0.15 nA at fs 70 C, 0.45 nA at
* ff 70 C (VL 0.25 V)
* Gated by VDD, not VSS, so it stays near the diode's own leakage at sf_hot.
xrd pb pb vl vl sg13_lv_pmos w=0.6u l=0.5u
xrn1 pb VDD rr1 VSS sg13_lv_nmos w=0.15u l=0.13u
xrn2 rr1 VDD rr2 VSS sg13_lv_nmos w=0.15u l=0.13u
xrn3 rr2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* latches, each locked out by the other two
xlatcht fpt qbs qbf QT qbt pb vl VSS flag_latch
xlatchs fps qbt qbf SF qbs pb vl VSS flag_latch
xlatchf fpf qbt qbs FS qbf pb vl VSS flag_latch

* QT drives only stop gates, loaded as the other flags' first wire, 0.2 pF
xcqt QT VSS cap_cmim w=11.5u l=11.5u

* ring stops
xstopt rt0 QT SF FS fps fpf pb VSS ring_stop
xstops rs0 SF QT FS fpt fpf pb VSS ring_stop
xstopf rf0 FS QT SF fpt fps pb VSS ring_stop mf=3
.ends corner_detect
