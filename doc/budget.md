# Charger budget at tt and ss_cold

The charger (main ring, clock drivers, pump) must bring VP from 0 V to the detect voltage Vdet within
70 ms at ss_cold, 0 C, so that the first switch pulse follows within the specification's 100 ms, while
the charge drawn from the TEG at tt from the step to EN keeps the mean input current under 1 uA. This
note gives the figures of the re-planned charger at both corners, the prediction of the pump's cycle count
from them, and the term that binds. Every figure is from the schematic (transistors, kit PSP models,
estimated wire loads). "Sim" is `signoff sim` of one bench at one corner on the tree of commit 30916b3
(one clock driver a phase), "sim of 361421d" one on that commit's tree (a driver a stage, the same
clocks), "CI run" the whole of `.ci/run` in a fresh clone of fd269f8 (the same cells as 30916b3), and
"CI run of d500080" the whole of `.ci/run` on the mended corner race (commit 23e0db1). The make targets
ran on the tree of 30916b3, before the race was mended; the ss_cold cold start was not run again after it.

## Figures

| Figure | tt (27 C) | ss_cold (0 C) | Run |
|---|---|---|---|
| Main-ring frequency f with drivers, pump and race attached | 12.40 kHz | 0.459 kHz | CI run of d500080, ring |
| Main-ring swing, least node after the race | 93.5 mV | 97.0 mV | CI run of d500080, ring |
| Spread S of the ring frequency | 27.0 | | |
| Pump output current into 0.3 V and 0.5 V | 3.99 nA, 2.33 nA | 0.181 nA, 0.123 nA | sim pump of 361421d |
| Stage gain g at those loads, (V(n20) - VIN) / 20 | 10.9 mV, 21.1 mV | 10.5 mV, 20.8 mV | sim pump of 361421d |
| Thevenin source of the two loads: Voc, R_out | 0.781 V, 120 Mohm | 0.925 V, 3450 Mohm | sim pump of 361421d |
| Stage gain at no load, (Voc - VIN) / 20 | 34.1 mV | 41.2 mV | sim pump of 361421d |
| N / (f C) for N = 20, C = 10 pF | 161 Mohm | 4360 Mohm | |
| Detect voltage Vdet on the 5 V/s ramp; VP at EN in the cold start | 0.637 V; 0.642 V | 0.608 V; 0.585 V | CI run coldstart; make coldstart CORNER=ss_cold |
| Release voltage | 0.444 V | 0.383 V | the same runs |
| VP load I_L at Vdet - 30 mV (detector, off pulse generator, flag-rail OR) | 0.58 nA | 0.052 nA | sim pump of 361421d (load ramp) |
| Reservoir Cvp, flying capacitors C | 100 pF, 10 pF | 100 pF, 10 pF | cell |
| Race: flag pump past half of VL (VP then), race rings stopped (VP then) | 1.79 ms (0.088 V), 14.57 ms (0.428 V) | 7.62 ms (0.020 V), 330.1 ms (0.400 V) | CI run of d500080, race |
| VP reaches Vdet - 50 mV | 26.0 ms | 0.565 s | CI run of d500080, race |
| n_VP predicted with the measured R_out | 577 cycles | 405 cycles | below |
| n_VP predicted with R = N / (f C) | 905 cycles | 606 cycles | below |
| n_VP simulated (ring cycles from the step to EN) | 452 (EN at 35.88 ms) | 331 (EN at 721.5 ms) | CI run of d500080, coldstart; make coldstart CORNER=ss_cold |
| Time to the first switch pulse | 35.89 ms | 721.5 ms | the same runs |
| Charge from the TEG, step to EN: pump, clock drivers, main ring, race, boost path | 0.15, 13.62, 0.89, 2.91, 4.51 nC (22.08 nC, 0.615 uA mean) | 0.15, 9.60, 0.55, 0.50, 14.59 nC (25.4 nC, 0.035 uA mean) | the same runs |
| Charge a pulse q_p at VDDP 0.35, 0.5 and 0.8 V (first cut's generator) | 1.49, 2.49, 6.64 pC | 1.48, 2.12, 4.64 pC | sim pulse_gen |
| Burst: pulses from EN to VOUT over VP (n_p); VP then | 7; 0.4456 V | no crossing: 16 pulses, VP 0.585 to 0.296 V, VOUT 0.214 V when ngspice stopped | CI run of d500080, coldstart; make coldstart CORNER=ss_cold |

The load on VP is small at both corners: at tt 0.44 nA at 0.45 V rising to 0.74 nA at 0.70 V, at ss_cold
0.049 to 0.073 nA over the same span, against 2.3 nA and 0.12 nA that the pump delivers into 0.5 V.

## Prediction

With N stages of C, the ring at f, and the pump a Thevenin source of Voc behind R, charging Cvp and the
ladder from 0 V to Vdet with the load I_L on VP takes

    n_VP = R f (Cvp + N C / 3) ln((Voc - R I_L) / (Voc - R I_L - Vdet))

ring cycles, with Vdet the level at which EN rose in the cold start; with R = N / (f C) the first factor
is the plan's N (Cvp / C + N / 3), 333 cycles here. With the measured R_out the prediction lies 28% over
the simulated count at tt (12% over the 516 cycles of the CI run of ee5cd9c, before the race was mended)
and 22% over at ss_cold. With R = N / (f C) it is 100% and 83% over: the missing
term is the ladder's output resistance, which the pump bench measures 26% (tt) and 21% (ss_cold) under
N / (f C).

## What binds

The pump needs a few hundred ring cycles at both corners (452 to EN at tt, 331 at ss_cold), while the
ring slows by 27, so the start-up time follows n_VP / f. With f = 0.459 kHz at ss_cold the 331 cycles
take 0.72 s against the 70 ms that the start-up row leaves for VP, and the first switch pulse came at
721.5 ms (make coldstart CORNER=ss_cold). Reaching 70 ms needs about 32 cycles at this ring, or a ring
ten times faster at the same count.

The count is set by the stage gain at VIN-level clocks. A diode-connected transfer device (or one gated
from a neighbouring node of the same ladder) has an on/off ratio of exp((a - g) / n Vt) with a the clock
swing, at most VIN. At a = 93 mV the ladder keeps 34 to 41 mV a stage at no load (table) and about 11 to
21 mV at its working loads, so it needs 20 stages for a Voc above Vdet, and 20 stages make
N (Cvp / C + N / 3) = 333 cycles a time constant. Three attempts (the failure notes, "Charger re-plan")
moved the count by less than a factor of two. A gate-boosted ladder would break the ratio, but its gate
clock needs a rail above VIN, which a charge pump made of VIN-level switches did not give.

The ring's speed is not a free lever either: everything before EN scales with the ring, and S = 27
between tt and ss_cold. At tt the 452 cycles take 35.9 ms and draw 22.08 nC from the TEG (0.615 uA, the
input-current row's figure). The clock drivers take 13.6 nC of it, about 30 pC a cycle; the ladder's
transferred charge, which they carry once a stage, accounts for about 3 nC of that. The pump's own feed
from VIN carries 0.15 nC, the boost path (inductor, Schottky, load) 4.5 nC, the main ring 0.89 nC and the
race 2.9 nC. A ring ten times faster at tt would keep the charge per cycle and raise the mean current
about ten times, so the drivers' charge a cycle is what a faster start has to cut first.

## The burst and Cvp

The reservoir must carry the burst: Cvp (Vdet - release) >= 2 n_p q_p, with n_p the pulses that lift
cout to the release voltage plus the selector's drop. With the first cut's pulse generator this does
not hold. At tt, Cvp (Vdet - release) is 100 pF x 0.19 V = 19 pC, while 7 pulses of 2.5 pC ask for
35 pC, and the cold start's crossing came with VP 1.3 mV above release (CI run of d500080, coldstart: VP
0.4456 V, release 0.4443 V); from the fire bench's preset the same seven pulses crossed at VP 0.4443 V and VOUT
dipped 0.1 mV under release after the crossing. At ss_cold the burst took VP from 0.585 V down to 0.296 V in 16 pulses, under the
0.383 V release, while VOUT rose only to 0.214 V, and ngspice stopped there with no take-over. The
pulse generator's charge a pulse (R15) is the term to cut; a candidate of a fifth of the charge did not
run in the macro benches (failure notes, "Still open").
