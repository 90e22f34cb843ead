* Corner race

* race ring
* L as in the main-ring cell, so its balance follows the main ring's
* m=4, so four ring nodes drive the flag pump's 0.1 pF stages directly
* No buffer sits between a race ring and its flag pump. A buffer passes on its own drive, not the ring's
* balance, and then decides the race (a buffered fs ring won at tt).
.subckt race_ring n0 n1 n2 n3 VDD VSS wn=0.3u wp=7u ngp=2
xn0 n1 n0 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp0 n1 n0 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4
xn1 n2 n1 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp1 n2 n1 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4
xn2 n3 n2 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp2 n3 n2 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4
xn3 n4 n3 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp3 n4 n3 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4
xn4 n5 n4 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp4 n5 n4 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4
xn5 n6 n5 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp5 n6 n5 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4
xn6 n0 n6 VSS VSS sg13_lv_nmos w={wn} l=1u m=4
xp6 n0 n6 VDD VDD sg13_lv_pmos w={wp} l=0.25u ng={ngp} m=4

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
* 8 stages of 0.1 pF, about 10 fC a stage a cycle
* transfer PMOS 2u/0.13u, n-well on the downstream node, reverse Vgs = 0
* 2u, not 10u, whose 30 fF cost a quarter of the clock coupling
* clocks on ring nodes 0 to 3, at most 0.2 pF a node (four 0.25 pF on one node gave 20 us edges)
.subckt flag_pump c0 c1 c2 c3 s7 s8 tap F VL VDD VSS
xt1 s1 s1 VDD s1 sg13_lv_pmos w=2u l=0.13u
xc1 s1 c0 cap_cmim w=8.2u l=8.2u
xt2 s2 s2 s1 s2 sg13_lv_pmos w=2u l=0.13u
xc2 s2 c1 cap_cmim w=8.2u l=8.2u
xt3 s3 s3 s2 s3 sg13_lv_pmos w=2u l=0.13u
xc3 s3 c0 cap_cmim w=8.2u l=8.2u
xt4 s4 s4 s3 s4 sg13_lv_pmos w=2u l=0.13u
xc4 s4 c1 cap_cmim w=8.2u l=8.2u
xt5 s5 s5 s4 s5 sg13_lv_pmos w=2u l=0.13u
xc5 s5 c2 cap_cmim w=8.2u l=8.2u
xt6 s6 s6 s5 s6 sg13_lv_pmos w=2u l=0.13u
xc6 s6 c3 cap_cmim w=8.2u l=8.2u
xt7 s7 s7 s6 s7 sg13_lv_pmos w=2u l=0.13u
xc7 s7 c2 cap_cmim w=8.2u l=8.2u
xt8 s8 s8 s7 s8 sg13_lv_pmos w=2u l=0.13u
xc8 s8 c3 cap_cmim w=8.2u l=8.2u

* flag output from the tap
* F into the set gate and 0.1 pF only, so it shows the ring's swing
xto F F tap F sg13_lv_pmos w=2u l=0.13u
xcf F VSS cap_cmim w=8.2u l=8.2u

* OR into VL from stage 6
* 1u/0.5u, gate and n-well on VL, small because a reverse-biased OR leaks at Vgs = 0
xor VL VL s6 VL sg13_lv_pmos w=1u l=0.5u
.ends flag_pump

* set-only latch
.subckt flag_latch F lock1 lock2 Q QB VL VSS
* set 0.15u/0.13u, about 200 nA at F 0.45 V against the hold PMOS's 50 nA at VL 0.3 V
xs1 QB F s1 VSS sg13_lv_nmos w=0.15u l=0.13u
* lockouts 0.5u/0.5u, low threshold, on while the other flags' QB are high
xs2 s1 lock1 s2 VSS sg13_lv_nmos w=0.5u l=0.5u
xs3 s2 lock2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* hold 1u/0.13u, 0.2 nA at VL 0.1 V and about 50 nA at 0.3 V, puts the set threshold near F 0.4 V
xh QB Q VL VL sg13_lv_pmos w=1u l=0.13u
* keeper 0.15u/0.13u, 14 pA at 0.1 V, 15x below the hold PMOS
* The keeper must stay weaker than the hold PMOS, or a slowly rising VL pulls every QB low.
xk QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output PMOS 2u/0.13u, 0.5 pF of switch gates in a few us at VL 0.35 V
xip Q QB VL VL sg13_lv_pmos w=2u l=0.13u
* output NMOS 1u/1u, strong, so the latch powers up with Q low
xin Q QB VSS VSS sg13_lv_nmos w=1u l=1u

* power-up bias, QB tied to VL by 50 fF (R4)
xcb VL QB cap_cmim w=5.8u l=5.8u
.ends flag_latch

* ring stop
.subckt ring_stop ring flag other1 other2 VP VSS
* losers, 0.5u/0.5u on a flag at 0.2..1.3 V, hundreds of nA against the ring's 1-5 nA
xl1 ring other1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xl2 ring other2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* winner, own flag and two 0.15u/0.13u on VP (short L, the highest lv NMOS threshold)
* V_hold about 0.3 V at tt, aimed at 0.45 V (race bench, CI run on 67bad41, winner stopped at VP near 0.3 V)
xw1 ring flag a VSS sg13_lv_nmos w=0.5u l=0.5u
xw2 a VP b VSS sg13_lv_nmos w=0.15u l=0.13u
xw3 b VP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends ring_stop

.subckt corner_detect VDD VSS VP SF FS

* race rings
* tt ring balanced at tt, 0.85 nA a side at 100 mV
xringt rt0 rt1 rt2 rt3 VDD VSS race_ring wn=0.3u wp=7u ngp=2
* sf ring NMOS 6x, balanced at sf 70 C, where the pull-down is 5.9x weaker than at tt
xrings rs0 rs1 rs2 rs3 VDD VSS race_ring wn=1.8u wp=7u ngp=2
* fs ring PMOS 3x, balanced at fs 70 C, where the pull-up is 3.0x weaker than at tt
xringf rf0 rf1 rf2 rf3 VDD VSS race_ring wn=0.3u wp=21u ngp=6

* flag pumps
* The tt pump takes F from stage 8 and the sf and fs pumps from stage 7, so a skewed flag must win by
* about one stage's gain. With equal pumps the fs flag set in a tt run, because a 3x skew costs a ring
* little swing at 100 mV (Ion/Ioff 22 at 27 C). Its cost at sf and fs 70 C is left to the corner runs.
* Name the pump outputs fpt, fps and fpf, never sf or fs. SPICE is case-blind, so a node named like a
* port is that port.
xpumpt rt0 rt1 rt2 rt3 pt7 pt8 pt8 fpt vl VDD VSS flag_pump
xpumps rs0 rs1 rs2 rs3 ps7 ps8 ps7 fps vl VDD VSS flag_pump
xpumpf rf0 rf1 rf2 rf3 pf7 pf8 pf7 fpf vl VDD VSS flag_pump

* VL from VP
* same 1u/0.5u OR, feeds VL once VP is a diode drop above it
* A 10u OR here drained VL faster than the flag pumps filled it while VP was still below VL.
xorp vl vl VP vl sg13_lv_pmos w=1u l=0.5u
* VL reservoir 5 pF, sags 10% when a flag's 0.5 pF of switch gates switches on
* 20 pF took the flag pumps over 10 ms to charge
xcvl vl VSS cap_cmim w=57.7u l=57.7u

* latches, each locked out by the other two
xlatcht fpt qbs qbf QT qbt vl VSS flag_latch
xlatchs fps qbt qbf SF qbs vl VSS flag_latch
xlatchf fpf qbt qbs FS qbf vl VSS flag_latch

* QT drives only stop gates, loaded as the other flags' first wire, 0.2 pF
xcqt QT VSS cap_cmim w=11.5u l=11.5u

* ring stops
xstopt rt0 QT SF FS VP VSS ring_stop
xstops rs0 SF QT FS VP VSS ring_stop
xstopf rf0 FS QT SF VP VSS ring_stop
.ends corner_detect
