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
| n_VP predicted with the measured R_out | 557 cycles | 377 cycles | below |
| n_VP predicted with R = N / (f C) | 876 cycles | 557 cycles | below |
| n_VP simulated (ring cycles from the step to EN) | about 515 | about 305 to 345 | sim coldstart, make coldstart CORNER=ss_cold |

The load on VP is small at both corners: at tt 0.44 nA at 0.45 V rising to 0.74 nA at 0.70 V, at ss_cold
0.049 to 0.073 nA over the same span, against 2.3 nA and 0.12 nA that the pump delivers into 0.5 V.

## Prediction

With N stages of C, the ring at f, and the pump a Thevenin source of Voc behind R, charging Cvp and the
ladder from 0 V to Vdet with the load I_L on VP takes

    n_VP = R f (Cvp + N C / 3) ln((Voc - R I_L) / (Voc - R I_L - Vdet))

ring cycles; with R = N / (f C) the first factor is the plan's N (Cvp / C + N / 3), 333 cycles here.
With the measured R_out the prediction lies 8% over the simulated count at tt and 9 to 24% over it at
ss_cold (the simulated EN there lies between VP's 0.566 V on the slow detect ramp and the 0.608 V that
the coldstart bench's 5 V/s ramp gives). With R = N / (f C) it is 60 to 80% over: the missing term is
the ladder's output resistance, which the pump bench measures 26% (tt) and 21% (ss_cold) under
N / (f C).

## What binds

The pump's count of ring cycles differs by a factor of 1.5 to 1.7 between tt and ss_cold, while the ring
slows by 26.8, so the start-up time is close to n_VP / f at both corners. With f = 0.458 kHz at ss_cold, 305 to 345 cycles are 0.67 to 0.75 s against the
70 ms that the start-up row leaves for VP. Reaching 70 ms needs about 32 cycles at this ring, or a ring
ten times faster at the same count.

The count is set by the stage gain at VIN-level clocks. A diode-connected transfer device (or one gated
from a neighbouring node of the same ladder) has an on/off ratio of exp((a - g) / n Vt) with a the clock
swing, at most VIN. At a = 93 mV the ladder keeps 34 to 41 mV a stage at no load (table) and about 11 to
21 mV at its working loads, so it needs 20 stages for a Voc above Vdet, and 20 stages make
N (Cvp / C + N / 3) = 333 cycles a time constant. Three attempts (the failure notes, "Charger re-plan")
moved the count by less than a factor of two. A gate-boosted ladder would break the ratio, but its gate
clock needs a rail above VIN, which a charge pump made of VIN-level switches did not give.

The ring's speed is not a free lever either: everything before EN scales with the ring, and S = 26.8
between tt and ss_cold. At tt the same 515 cycles take 42 ms, and the charge drawn from the TEG in that
time is the input-current row's; the cold start at tt in the CI run gives it by branch (pump, clock
drivers, main ring, race, boost path) in the README's results.
