# Charger budget at tt and ss_cold

The charger (main ring, clock drivers, pump) must bring VP from 0 V to the detect voltage Vdet within
70 ms at ss_cold, 0 C, so that the first switch pulse follows within the specification's 100 ms, while
the charge drawn from the TEG at tt from the step to EN keeps the mean input current under 1 uA. This
note gives the figures of the re-planned charger at both corners, the prediction of the pump's cycle count
from them, and the term that binds. Every figure is from the schematic (transistors, kit PSP models,
estimated wire loads). "Sim" is `signoff sim` of one bench at one corner on the tree of the commit that
added this note; "CI run" is the whole of `.ci/run` named in the README.

## Figures

| Figure | tt (27 C) | ss_cold (0 C) | Run |
|---|---|---|---|
| Main-ring frequency f with drivers, pump and race attached | 12.28 kHz | 0.458 kHz | sim ring |
| Main-ring swing, least node after the race | 93.5 mV | 96.9 mV | sim ring |
| Spread S of the ring frequency | 26.8 | | |
| Pump output current into 0.3 V and 0.5 V | 3.99 nA, 2.33 nA | 0.181 nA, 0.123 nA | sim pump |
| Stage gain g at those loads, (V(n20) - VIN) / 20 | 10.9 mV, 21.1 mV | 10.5 mV, 20.8 mV | sim pump |
| Thevenin source of the two loads: Voc, R_out | 0.781 V, 120 Mohm | 0.925 V, 3450 Mohm | sim pump |
| Stage gain at no load, (Voc - VIN) / 20 | 34.1 mV | 41.2 mV | sim pump |
| N / (f C) for N = 20, C = 10 pF | 163 Mohm | 4370 Mohm | |
| Detect voltage Vdet | 0.637 V | 0.566 V | tt: sim fire (5 V/s ramp); ss_cold: detect bench, CI run of 1f05052 |
| VP load I_L at Vdet - 30 mV (detector, off pulse generator, flag-rail OR) | 0.58 nA | 0.052 nA | sim pump (load ramp) |
| Reservoir Cvp, flying capacitors C | 100 pF, 10 pF | 100 pF, 10 pF | cell |
| Race: flag latched, race rings stopped, VP then; VP at Vdet - 50 mV | 5.37 ms (0.21 V), 9.33 ms (0.30 V); 28.6 ms | no figure: the run reached its 45 minutes at 0.59 s | CI run of 361421d, race |
| n_VP predicted with the measured R_out | 557 cycles | 377 cycles | below |
| n_VP predicted with R = N / (f C) | 876 cycles | 557 cycles | below |
| n_VP simulated (ring cycles from the step to EN) | 503 (EN at 40.84 ms) | over 296 (VP 0.560 V there, EN not reached) | CI run of 361421d coldstart; make coldstart CORNER=ss_cold |
| Charge from the TEG, step to EN: pump, clock drivers, main ring, race, boost path | 0.16, 15.43, 1.01, 0.80, 5.11 nC (22.5 nC, 0.551 uA mean) | not run | CI run of 361421d coldstart |

The load on VP is small at both corners: at tt 0.44 nA at 0.45 V rising to 0.74 nA at 0.70 V, at ss_cold
0.049 to 0.073 nA over the same span, against 2.3 nA and 0.12 nA that the pump delivers into 0.5 V.

## Prediction

With N stages of C, the ring at f, and the pump a Thevenin source of Voc behind R, charging Cvp and the
ladder from 0 V to Vdet with the load I_L on VP takes

    n_VP = R f (Cvp + N C / 3) ln((Voc - R I_L) / (Voc - R I_L - Vdet))

ring cycles; with R = N / (f C) the first factor is the plan's N (Cvp / C + N / 3), 333 cycles here.
With the measured R_out the prediction lies 11% over the simulated count at tt. At ss_cold the cold
start was stopped before EN, so the comparison is made at the last level it reached: the prediction puts
VP at 0.560 V after 368 cycles, the run after 296 (24% over). With R = N / (f C) the tt prediction is 74%
over: the missing term is the ladder's output resistance, which the pump bench measures 26% (tt) and 21%
(ss_cold) under N / (f C).

## What binds

The pump needs a few hundred ring cycles at both corners (503 to EN at tt, more than 296 at ss_cold),
while the ring slows by 26.8, so the start-up time follows n_VP / f. With f = 0.458 kHz at ss_cold, the
296 cycles to 0.560 V alone take 0.64 s against the 70 ms that the start-up row leaves for VP. Reaching
70 ms needs about 32 cycles at this ring, or a ring ten times faster at the same count.

The count is set by the stage gain at VIN-level clocks. A diode-connected transfer device (or one gated
from a neighbouring node of the same ladder) has an on/off ratio of exp((a - g) / n Vt) with a the clock
swing, at most VIN. At a = 93 mV the ladder keeps 34 to 41 mV a stage at no load (table) and about 11 to
21 mV at its working loads, so it needs 20 stages for a Voc above Vdet, and 20 stages make
N (Cvp / C + N / 3) = 333 cycles a time constant. Three attempts (the failure notes, "Charger re-plan")
moved the count by less than a factor of two. A gate-boosted ladder would break the ratio, but its gate
clock needs a rail above VIN, which a charge pump made of VIN-level switches did not give.

The ring's speed is not a free lever either: everything before EN scales with the ring, and S = 26.8
between tt and ss_cold. At tt the 503 cycles take 40.8 ms and draw 22.5 nC from the TEG (0.551 uA, the
input-current row's figure). The clock drivers take 15.4 nC of it, about 31 pC a cycle; the ladder's
transferred charge, which they carry once a stage, accounts for about 3 nC of that. The pump's own feed
from VIN carries 0.16 nC, the boost path (inductor, Schottky, load) 5.1 nC, the main ring 1.0 nC and the
race 0.8 nC. A ring ten times faster at tt would keep the charge per cycle and raise the mean current
about ten times, so the drivers' charge a cycle is what a faster start has to cut first.
