# hoard-ember design

hoard-ember wakes the boost converter of a thermoelectric harvester on IHP SG13G2 from a thermoelectric
generator (TEG) of 70 to 300 mV behind 5 to 27 ohm. It needs no trim and no native device. A ring of
process-tolerant inverters, supplied by the TEG, clocks a 20-stage Dickson pump whose output VP charges a
reservoir. Beside the main ring, three race rings decide at power-up whether the die is typical or skewed
toward sf or fs. The winner's latched flag switches an auxiliary pull-down or pull-up into every cell of the
main ring and its clock drivers, and then all three race rings stop. When VP reaches the detect voltage Vdet,
a level detector raises EN and a pulse generator starts to drive the boost switch. The pulse generator runs
from VP at first and takes its supply from the boost output VOUT once VOUT passes VP.

The process-tolerant inverter and the detector's core follow M. Dezyani, H. Ghafoorifard, S. Sheikhaei, W. A.
Serdijn, "A 60 mV Input Voltage, Process Tolerant Start-Up System for Thermoelectric Energy Harvesting", IEEE
Transactions on Circuits and Systems I, vol. 65, no. 10, 2018 (sections III-A and III-D). Design review
findings are cited as R1 to R20.

Each block is a hand-written SPICE subcircuit, one file a block under cells/. The macro contains the charger,
the detector and the pulse generator, and apart from estimated wire loads nothing sits between them. The
inductor, the output capacitor and the load are off-chip.

| Port | Direction | Carries |
|---|---|---|
| VIN | in | TEG voltage, 70 to 300 mV behind 5 to 27 ohm, the supply of the charger |
| LX | out | boost switch node (the inductor runs from VIN to LX off-chip) |
| VOUT | in/out | boost output with the off-chip output capacitor and load, the pulse generator's supply after take-over |
| VSS | ground | ground and substrate |

## Start-up sequence

The start-up runs through these steps:

1. The TEG steps and all nodes start at 0 V. The main ring, its clock drivers and the pump start at once with
   both flags low, so each cell runs as a plain inverter. The latches' power-on reset holds the flags low
   while the flag rail VL is still too low to decide.
2. The three race rings run beside the main ring, and each drives a flag pump. The first flag pump whose
   output passes the set threshold sets its flag, and that flag cuts the set paths of the other two. The
   losing rings stop at once on the winner's flag. From then on the main ring and the drivers run with the
   winner's auxiliary network.
3. Once VL, lifted by the winner's flag pump or by VP, passes V_hold, the winning ring stops on its flag and
   VL. All three race rings are then stopped and the latch holds its state on VL, which VP feeds once VP is
   above it.
4. When VP reaches Vdet, EN rises, the header connects the pulse generator's rail VDDP to VP and the switch
   pulses begin.
5. The burst draws on the reservoir Cvp through VDDP, so VP falls. It must not fall to the detector's release
   voltage before take-over.
6. At take-over VOUT passes VP and the selector feeds VDDP from VOUT. VP recovers and the boost runs from
   VOUT.

A bench may preset VP and skip the early steps, but the flags must still start low and be set only by the
race. The fire row presets VP at Vdet - 30 mV with the pump's ladder graded on its line (node k at VIN + k
(VP - VIN) / 20, each flying capacitor's inner node with it) and the detector settled below its trip. A VP
charged over an empty ladder, as after a TEG drop-out, takes more cycles.

## Levels

The charger is the front end from the TEG to the pump output. It contains the core, one clock driver per phase
(CK from P to the odd stages, CKB from PB to the even stages), the pump with its reservoir, and the clamp. The race, ring and
clamp benches load this level.

| Port | Direction | Carries |
|---|---|---|
| VIN | in | TEG side, supply of the core and the drivers |
| VSS | ground | ground |
| VP | out | pump output with its reservoir and clamp |
| SF, FS | out | latched corner flags on VL |

The core is the main ring and the corner race. It is the block that is drawn.

| Port | Direction | Carries |
|---|---|---|
| VDD | in | TEG side |
| VSS | ground | ground |
| VP | in | pump output, for the race's hand-over and VL |
| SF, FS | out | latched flags, to the auxiliary switches of the ring and the clock drivers |
| P, PB | out | buffered ring taps, to the clock drivers |

## Process-tolerant inverter

pti_inv is the cell of the main ring and of each clock-driver stage. It follows section III-A of the paper.
The main inverter M1 and M2 is balanced at tt. An auxiliary pull-down M3 is switched in by SF, and an
auxiliary pull-up M4 is switched in by FS. Each auxiliary device sits behind an input switch on its gate path
and an output switch on its drain path. With the flags low the output switches are off and the auxiliary gates
float down through the switches' n+ junctions, so the auxiliary branches carry no current.

| Port | Direction | Carries |
|---|---|---|
| A | in | input |
| Y | out | output |
| VDD | in | supply, TEG side |
| VSS | ground | ground |
| SF | in | sf flag, 0 V or 0.35 to 1.3 V on VL |
| FS | in | fs flag, 0 V or 0.35 to 1.3 V on VL |

| Parameter | Scales | Use |
|---|---|---|
| k | inverter and auxiliary devices (m=k) | 1 in the ring, larger in the buffers and clock drivers |
| ks | the four switches (m=ks) | about k/8 |

The sizes come from these subthreshold currents of the kit's PSP models at |Vgs| = |Vds| = 100 mV, per um of
width:

| Device | tt 27 C | ss 0 C | ff 70 C | sf 70 C | fs 70 C |
|---|---|---|---|---|---|
| NMOS, L = 1 um | 2.82 nA | 0.145 nA | 46.6 nA | 6.23 nA | 24.5 nA |
| PMOS, L = 0.25 um | 0.123 nA | 4.5 pA | 3.37 nA | 1.61 nA | 0.357 nA |

A 0.3 um NMOS therefore balances a 7 um PMOS at tt. Against tt, the pull-down is 5.9 times weaker at sf 70 C
and 3.0 times stronger at fs 70 C, while ss 0 C and ff 70 C move both sides together. M3 is four times M1,
which brings the sf ratio from 1/5.9 to 5/5.9 of its tt value. M4 is twice M2, which cancels the fs skew. The
NMOS length of 1 um sits on the reverse short-channel peak, where the device is strongest per um and spreads
least from tt to ss 0 C. The PMOS length of 0.25 um trades a little spread for half the gate area of 0.5 um.

The switches are minimum-width NMOS with L = 0.5 um, whose reverse short-channel effect lowers the threshold
enough for a flag of 0.35 V to pass far more than the auxiliary current. Their gates hang on SF and FS, and
the race's flag pumps must charge all of them on VL. For that reason ks is about k/8 rather than k.

## Main ring

main_ring is an odd ring of 13 pti_inv cells of k=1 with two buffered taps. P is taken at n0 and PB at n12,
166 degrees apart, which is the nearest to antiphase that a 13-stage ring offers. Each tap has the same
four-stage buffer (k = 1, 4, 16 and 64, a taper of 4), so both ring nodes carry the same extra load. The first
buffer stage is k=1 because it must only double a ring node's load. A k=3 first stage made its ring stage much
slower than the others and skewed the taps. The last stage (k=64) drives the clock driver of its phase.

| Port | Direction | Carries |
|---|---|---|
| VDD | in | TEG side |
| VSS | ground | ground |
| SF, FS | in | corner flags |
| P | out | buffered tap at n0, clocks the odd pump stages |
| PB | out | buffered tap at n12, clocks the even pump stages |

The ring runs at 12.3 kHz in the ring bench (tt, signoff sim of the re-planned charger, schematic). Thirteen
stages keep the clock drivers' edges a small part of the half period. A 9-stage ring gave clocks so rounded
and skewed that the pump ran far below its ideal rate, and a 7-stage ring, though 1.8 times faster, swung its
taps 86 mV against 93 mV and charged VP more slowly. If you shorten the ring, check the drivers' edges and the
tap swing against the new half period.

## Corner race

corner_detect contains three race rings, three flag pumps, a set-only latch for each flag on the flag rail VL,
and the stop switches that end the race.

| Port | Direction | Carries |
|---|---|---|
| VDD | in | TEG side, 70 to 300 mV |
| VSS | ground | ground |
| VP | in | pump output, into VL through the OR |
| SF | out | sf flag on VL |
| FS | out | fs flag on VL |

Each repeated part is written once as a subcircuit in cells/corner_detect.spice, and corner_detect
instantiates three of each. The subcircuits stay in that file because signoff lists corner_detect as a leaf
cell, and their names must not be used by any other file under cells/.

| Subcircuit | What differs between the three copies | tt | sf | fs |
|---|---|---|---|---|
| race_ring | NMOS width wn, PMOS width wp, PMOS fingers ngp | 0.3u, 7u, 2 | 1.8u, 7u, 2 | 0.3u, 21u, 6 |
| flag_pump | stage that feeds the flag output (tap) | 12 | 11 | 11 |
| flag_latch | the other two flags' QB nets on the lockouts (lock1, lock2) | qbs, qbf | qbt, qbf | qbt, qbs |
| ring_stop | the ring's flag (flag), the other two (other1, other2), the other pumps' outputs (fo1, fo2), device multiple mf | QT, SF, FS, fps, fpf, 1 | SF, QT, FS, fpt, fpf, 1 | FS, QT, SF, fpt, fps, 3 |

The benches probe QT, VL, one node of each race ring (rt0, rs0, rf0) and the flag-pump outputs (fpt, fps,
fpf). These nets are kept at the top level of corner_detect, so they keep their names when you change a
subcircuit.

Each race ring has seven plain inverters with the same lengths as the main-ring cell, so its balance follows
the main ring's. The tt ring is balanced at tt, the sf ring has six times the NMOS width and the fs ring three
times the PMOS width. The ring whose N/P ratio suits the die keeps the largest swing, and its flag pump rises
highest, because a Dickson pump's open-circuit voltage is VDD plus the number of stages times the swing less
the drop. The ring devices are m=16, so that six ring nodes can drive the flag pump's capacitors directly. No
buffer sits between a ring and its pump. A buffer restores the swing and passes on its own drive rather than
the ring's balance, and a buffered fs ring won the race at tt.

Each flag pump has twelve Dickson stages of 0.4 pF with diode-connected NMOS transfer devices (2 um by
0.5 um, body on VSS). Stages 1 and 3 are clocked from ring node 0, 2 and 4 from node 1, and so on to 10 and 12
from node 5, so each of those ring nodes carries 0.8 pF. The flag output F is taken from the tap stage through
a small diode-connected NMOS into 20 fF, so it rises at the ring's own rate. The tt pump takes F from stage
12 and the sf and fs pumps from stage 11, so a skewed flag must win by about one stage's gain. With equal
pumps the fs ring tied with the tt ring at tt, because a threefold skew costs a ring little swing at 100 mV.

VL is a diode-OR of the top stage of each flag pump (PMOS 4 um by 0.5 um) and of VP (PMOS 8 um by 0.5 um), with
a 1 pF reservoir. The OR devices have gate and n-well on VL, because a reverse-biased OR leaks at Vgs = 0. On
a skewed die VP rises slowly until a flag is set, so the winner's pump, not VP, lifts VL to the latches'
working level. Once VP is above VL, VL follows it. Each of SF and FS drives about 0.5 pF of switch gates in the
main ring and the drivers.

A reference node pb sits a diode drop under VL: a diode-connected PMOS (0.6 um by 0.5 um) fed by three short
NMOS in series, gated by VDD. The latches and the winner's stop use pb.

Each flag has a latch on VL, an asymmetric bistable. QB is pulled to VL by a hold PMOS gated by pb, in series
with a PMOS gated by Q, and held low by a weak keeper NMOS gated by Q. Q is the inverter of QB. The set path
pulls QB low. It has two NMOS on F, two lockout NMOS gated by the other flags' QB, and an enable NMOS on pb,
which stays off until VL is near 0.15 V. The first set path to fire therefore locks out the other two. For the
power-on reset both inverters are skewed toward Q low (a long output PMOS and a weak keeper on QB), and QB is
tied to VL by 50 fF. While VL first rises from 0 V the only state it can reach is Q low, and only a set path
can move it (R4). The keeper must stay weaker than the hold PMOS. A long NMOS is the strong device of this kit
at low voltage, and a long keeper latched all three flags while VL crept up. The output NMOS are two short
devices of 0.5 um length in series, because a set flag's output NMOS leaks from VL, which the flag pump must
feed. The tt flag QT is latched too. It names a typical die and stops the sf and fs rings, and it drives no
auxiliary network.

The stop switches pull a ring node to VSS. Each ring first stops on the other two pumps' outputs: the first
pump near 0.25 V stops the other two rings, so the latches then see one F rising. A loser stops on the
winner's flag, because a flag-gated NMOS of 2 um by 0.5 um sinks far more than the ring can source. The winner
stops on its flag in series with four short NMOS gated by pb, so VL is near 0.35 V (V_hold) before the winner
stops. The fs ring's stop devices are three times wider, for its threefold pull-up.

## Clock drivers

clk_driver is a two-stage tapered pti_inv driver, one per clock phase, driving the bottom plates of ten
stages on one clock line. Per stage driven, the first stage is k=32 and the second k=128, a taper of 4,
with ks at k/8 (k=320 and 1280 for ten stages).

| Port | Direction | Carries |
|---|---|---|
| A | in | ring tap P or PB |
| CK | out | clock line of its phase's flying capacitors |
| VDD | in | TEG side |
| VSS | ground | ground |
| SF, FS | in | corner flags |

The driver is sized for the charge a stage passes and for the top plate's parasitic, not for a full swing of
its flying capacitor. The NMOS transfer devices conduct a little in both phases, so part of the flying
capacitor's charge moves every cycle, and k=64 left the clock at 80 mV of a 93 mV tap, with VP rising 30%
more slowly. The driver loads its tap as the first cut's twelve drivers of k=16 did.

A driver for each stage, as in the first cut, gives the same clocks, since every stage of a phase carries
the same load. One driver a phase has a tenth of the devices, and the benches that hold the charger ran
about 40% faster (ring bench at tt, 52 s against 92 s, same swing within 0.02 mV).

## Dickson pump and reservoir

pump is a 20-stage Dickson ladder of 10 pF MIM capacitors from the TEG side to VP, with the reservoir Cvp of
100 pF on VP.

| Port | Direction | Carries |
|---|---|---|
| VDD | in | TEG side |
| VP | out | pump output and reservoir |
| VSS | ground | ground |
| CK, CKB | in | clock lines, CK to the odd stages (P phase), CKB to the even stages (PB) |

Each transfer device is an NMOS of 20 um by 2 um, diode-connected from the node below (gate and drain on
the upstream node, bulk on VSS), so a reverse-biased device sits at Vgs = 0. A 2 um NMOS sits near the
reverse short-channel peak of this kit, which gives it the lowest threshold of the lv devices; at ss 0 C it
passes about twice the current of the first cut's 400u/0.13u PMOS, and at the upper stages its body effect
costs less than that gain. Wider devices leak back more in the off phase: 200 um stalled VP at 0.16 V at
tt, and 50 um gave less than 20 um at ss_cold.

A diode-connected stage gains the clock swing coupled onto its node less the drop at which its forward charge
balances the reverse leakage. That stage gain, about 36 mV of a 93 mV clock at tt, sets the stage count:
16 stages stalled VP at 0.64 V at tt, under the detect voltage, while 20 reach 0.74 V after 60 ms and still
rise. The stage gain is also what limits the start-up at ss_cold (see the budget note, doc/budget.md).

Cvp holds the first burst of the pulse generator between Vdet and release (Cvp (Vdet - release) >= 2 n_p
q_p). If you preset VP in a bench, you must also preset Cvp's inner node (xcvp.1), because cap_cmim is a
subcircuit with a small resistance before its plate and a preset of the outer node alone leaves the capacitor
empty. The same holds for the flying capacitors of a preset ladder.

## Clamp

clamp is a shunt regulator on VP. It limits VP at a 300 mV input, where the pump alone would rise far higher,
and it leaks little at the detect voltage.

| Port | Direction | Carries |
|---|---|---|
| VP | in/out | the pump output that it clamps |
| VSS | ground | ground |

A stack of five long diode-connected PMOS (D1 to D5, each body tied to its source) runs from VP to the shunt
gate G. MPD, a PMOS at Vgs = 0, pulls G down with a fixed leakage current I_pd. Below the knee the stack
carries less than I_pd, G sits at VSS and the shunt NMOS MSH is off. Above the knee the stack current is
pinned at I_pd, so the stack voltage is fixed and G follows VP one to one (R9). MSH's current then grows
exponentially with VP. The five diodes put the knee just above 0.8 V at 27 C.

Ratios, not thresholds, set the stack, because all devices are lv PMOS with 1 um fingers. The stack voltage is
PTAT and is partly offset by MSH's falling threshold. The loop is a static shunt into the reservoir with no
gain stage and no integrator. It is first order and settles without ringing.

MPD is a long off device rather than a resistor. Following VP one to one with under 0.1 nA at the knee needs a
pull-down of about 1 Gohm, some 370 mm of a 0.5 um rhigh strip. A resistor small enough to draw makes the
stack current change a thousandfold across the clamp range, and the stack then divides VP instead of following
it.

## Level detector

detector raises EN when VP passes Vdet and drops it again when VP falls to the release voltage, one diode
lower. It is supplied from VP.

| Port | Direction | Carries |
|---|---|---|
| VP | in | supply and sensed voltage |
| EN | out | enable of the pulse generator, active high, swings to VP |
| VSS | ground | ground |

The core follows the principle of section III-D (eq. 3) of the paper. A cut-off PMOS MC at Vgs = 0 sets a
leakage current I_cut that flows down a stack of diode-connected PMOS, and each diode drops n Vt ln(S_MC /
S_diode). All core devices are lv PMOS with the body on the source and 1 um fingers, so the thresholds cancel.
Vdet then depends on size ratios and the thermal voltage rather than on the process, and it is PTAT. The node
X follows VP while the stack is off and stops at the stack voltage past the knee, so VP - X opens up. Narrow
diodes break the cancellation, so keep all core fingers at least 1 um wide.

The first buffer is a starved comparator (R6). MB, gated by X, works against ML, a PMOS at Vgs = 0 that
starves the stage, so the stage draws no more than ML's leakage before the trip. Its output Y stays at VSS
until VP - X reaches n Vt ln(S_ML / S_MB), about n Vt ln 8, and then goes to VP. The same 1 um by 0.5 um unit
in both devices keeps that ratio across process.

Y drives the hysteresis switch MF (two stacked minimum NMOS), which shorts D4, the longest and weakest diode.
X drops by one diode, MB turns hard on, and the release voltage is one diode lower. The feedback is taken
straight from Y and is regenerative early, before INV2 conducts much, so VP does not stall on a buffer's
crossover current. Below release Y, Z and EN rest at the rails and X drives only the starved MB.

INV2 and INV3 restore the edge and drive EN. Their lengths are chosen so that EN starts low on a rising VP and
stays low at a very small VP. CX, a 15 fF MIM from X to VSS, turns a fast VP step into MB overdrive while X
still follows the pump's ramp.

## Pulse generator

pulse_gen contains the block's supply switch and selector, an RC-timed ring, a taper to the switch gate GB,
the boost NMOS from LX to VSS and a Schottky rectifier from LX to VOUT.

| Port | Direction | Carries |
|---|---|---|
| VP | in | pump reservoir, the supply before take-over |
| EN | in | detector output, active high, swings to VP |
| LX | out | switch node (inductor from VIN) |
| VOUT | in/out | boost output, the supply after take-over |
| VSS | ground | ground and substrate |

The block runs from the rail VDDP. An EN inverter and a PMOS header (40 um by 0.3 um) connect VP to VPH while
EN is high. A selector hands VDDP from VPH to VOUT once VOUT passes VP. The EN inverter and the header sit in
n-wells on VP, the highest rail they see. All other PMOS have their n-wells on VDDP, which is the higher of
VPH and VOUT less tens of mV.

With EN low the header is off at Vgs = 0 and the EN inverter's NMOS is a short minimum device, so VP sees only
their leakage. VDDP then sits near 0 V (or at VOUT through the plain selector pair), and the ENB-gated NOR
stages hold the ring with GB low.

The selector's main pair (MPA from VPH, MPB from VOUT) is driven by a NAND set-reset latch, so each device is
fully on or fully off whatever VOUT - VPH is. A plain cross-coupled pair leaves a dead zone while the
difference between VOUT and VPH is below a PMOS threshold, in which neither device conducts and VDDP sags, and
that is just where the first burst hands over. A small plain cross-coupled pair stays in parallel to supply
VDDP while the latch is unpowered and for large differences. A clocked comparator decides which source is
higher. LA and LS are precharged to VDDP while PCB is low, a short pulse after each switch pulse. Then the
PMOS whose source is higher holds its node up and a weak NMOS pair pulls the other node down, so LA low means
that VPH wins. The latch holds the decision through the next precharge. LA low sets Q high and QB low (MPA on,
MPB off), LS low does the reverse, and both low for a moment turn both selector devices off. The comparator
drives only the latch, because the selector gates' charge biased the decision when the comparator drove them.
A local 5 pF capacitor on VDDP carries GB's edge charge.

The ring's on-phase is timed by two RC stages and its off-phase by a third. X1BB high starts the on-phase. X2
falls from VDDP through R_on to the trip point x_A of A1 = NOR(X2, ENB), and A1 then starts X3 rising from 0 V
through R_on to the trip point x_S of S1 = NOR(X3, ENB). The on-time is

    t_on = R_on C (ln(1/x_A) + ln(1/(1 - x_S)))

with x_A and x_S as fractions of VDDP. A1 and S1 are the same circuit, so a shift of their trip point with
corner or VDDP lengthens one term and shortens the other. Each timed node starts from its rail, because it is
reset through 0.2 Mohm during the off-phase, which is much longer than that reset. R_on is 3 Mohm of rppd in
series with 3 Mohm of rhigh, which keeps the corner spread of R_on C near plus or minus 25 % (R2). C is a 0.38
pF MIM plus the resistors' capacitance. A 2 Mohm rhigh in the source of the readers' NMOS caps their crossover
current at high VDDP.

When S1 trips, I1 raises Y2, and the stage D pulls X1 down at once, which ends the on-phase. The off-phase
lasts while X1 climbs back through 14 Mohm of rhigh into 0.3 pF to the trip point of B1. It is longer than the
inductor's demagnetisation, so the boost stays in discontinuous conduction.

The taper reads X1 with B1, whose PMOS has 0.5 Mohm in its source to cap the crossover current. B2 drives S2,
B3 and the comparator clock. B4 is a 40 um PMOS behind 0.1 Mohm, which limits GB's edge current to a few
microamperes so that VDDP and VP do not bounce, and a 4 um NMOS for a fast turn-off. The comparator clock PCB
= NAND(X1B, XD) is low for two slow inverter delays after X1 falls, while GB falls and VDDP carries no gate
charge.

The boost NMOS is 1200 um by 0.2 um in 240 fingers of 5 um. L = 0.2 um leaks less than L = 0.3 um at the same
on-resistance. The rectifier is a kit Schottky of 40 units (Nx 8, Ny 5) with its substrate pin on VSS.

## Changing a cell

Every size in the cells carries its reason and its deciding figure in a comment beside the device. When you
change a device, update that comment in the same edit. The kit's traps met in this design are kept in the
cells where they apply and in the documents "Design conventions" (section "Cells") and "Design failures met on
the way". Keep MOS fingers at 10 um or less, leave junction areas to the kit's subcircuits, do not name an
inner node like a port (SPICE is case-blind), and preset a capacitor's inner node together with its outer
node.
