# hoard-ember

hoard-ember is a cold-start macro for a thermoelectric harvesting power-management chip on IHP SG13G2. From a
thermoelectric generator (TEG) at 100 mV behind 27 ohm it is meant to wake the chip's boost converter,
untrimmed and with no native device. Its technique is the process-tolerant inverter: at power-up three race rings decide
whether the die is typical or skewed (sf or fs); the winner's latched flag switches auxiliary pull-down or
pull-up networks into every cell of the main ring and its clock drivers, and then all three race rings stop.
The main ring clocks a 20-stage Dickson pump; a subthreshold level detector enables a plain ring pulse
generator that drives the boost switch, which takes its own supply from the boost output once that passes
the pump's.

Status: the charger has been re-planned for start-up at the slow corner: a 20-stage Dickson ladder of
long-channel NMOS transfer devices, one clock driver per phase and a 100 pF reservoir, with every bench's
length counted in ring cycles or switch pulses. In the CI run of commit d500080, at tt the macro starts
from cold, fires at 35.9 ms and hands the pulse generator to VOUT at 36.0 ms, drawing 0.62 uA from the TEG;
from the fire bench's preset at tt the burst misses the take-over's rule by 0.1 mV; the race latches one
flag from cold at every corner and at sf and fs at 0 and 27 C, and the main ring then swings at least
83.3 mV; and at 70 C the pump does not hold VP near the detect voltage. The take-over does not hold yet: in
make persistence at tt (tree of fd269f8, before the race was mended) EN fell about 0.25 ms after it and the
switch stopped. The start-up at ss_cold misses its rows by a wide margin: in make coldstart CORNER=ss_cold
at 100 mV (tree of 30916b3, before the race was mended) the first switch pulse came at 0.72 s (331 cycles
of the 0.46 kHz ring) against 100 ms, and the burst did not wake the boost; doc/budget.md gives the budget
and the term that binds, and doc/failures.md the three attempts. The results below are from the CI run of
d500080; every open item is listed in `signoff/pending`, which `make test` prints. The drawn core and the
Verilog-A model are the next steps.

![First burst of the cold start at tt (CI run of d500080, schematic)](doc/coldstart_burst_tt.png)

## Block diagram

```
 TEG vdd --rteg--+ VIN (70..300 mV)
                 +-> corner_detect: 3 race rings (tt, sf, fs sizing) -> 3 flag pumps -> set-only latch on VL
                 |        SF, FS on VL ----------------------------+   VL = OR(flag pumps, VP), reservoir
                 +-> main_ring: 13-stage ring of pti_inv <---------- SF, FS
                 |        P, PB (buffered taps)
                 +-> clk_driver x 2 (one per clock phase) <--------- SF, FS
                 |        CK, CKB
                 +-> pump: 20-stage Dickson -> VP (reservoir) -> clamp
                 |        VP -> detector -> EN
                 |        VP, VOUT, EN -> pulse_gen: header + max-selector -> VDDP -> RC-timed ring
                 |                                   -> GB -> boost NMOS (LX to VSS)
                 +-- inductor (bench) -- LX -- Schottky -- VOUT (bench: cout, rload, output clamp)
```

| cell | file | what it is |
|---|---|---|
| pti_inv | cells/pti_inv.spice | process-tolerant inverter: M1/M2 with SF- and FS-switched aux pull-down and pull-up |
| main_ring | cells/main_ring.spice | 13-stage ring of pti_inv with two buffered taps P, PB |
| corner_detect | cells/corner_detect.spice | three race rings, flag pumps, set-only latches on VL, stop switches (each written once as a subcircuit) |
| core | cells/core.spice | main_ring + corner_detect (the block to be drawn) |
| clk_driver | cells/clk_driver.spice | two-stage tapered pti_inv driver (k=32, 128 per stage driven), one per clock phase |
| pump | cells/pump.spice | 20-stage Dickson of 10 pF with 20u/2u NMOS transfer devices, 100 pF reservoir |
| clamp | cells/clamp.spice | shunt clamp on VP |
| charger | cells/charger.spice | core + drivers + pump + clamp |
| detector | cells/detector.spice | subthreshold level detector with hysteresis and buffers |
| pulse_gen | cells/pulse_gen.spice | header and max-selector, RC-timed ring, taper, boost NMOS, Schottky |
| hoard_ember | cells/hoard_ember.spice | the macro: VIN LX VOUT VSS |

## Results

The table that `signoff run` left (build/signoff/hoard_ember/spec/table.md) after the whole of `.ci/run` in a
fresh clone of commit d500080 (2026-12-22, this machine, 8 cores, empty HOME). Every figure is from the
schematic (transistors, kit PSP models, estimated wire loads); nothing is drawn and the model is not built.
Verdict: SIGNOFF OPEN (exit 0), every miss on the pending list. A row shows a figure only when every corner
gives one; the per-corner figures and the reasons for the rows "not measured" are in `signoff/pending`. The
fire bench meets fire_300_cycles at tt only: at ss_cold EN rises before any flag latches, and at ff_hot,
sf_hot and fs_hot VP falls from its preset and EN never rises. At tt the burst from the fire bench's preset
takes VOUT past VP, but VOUT then dips 0.1 mV under the release voltage, so the take-over row fails there
too. The last three rows are the project's own (`signoff/hoard_ember.toml`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main-ring cycles from TEG step to first switch pulse, 100 mV, pump output started at Vdet - 30 mV (transistors, core extracted once drawn) | at most 300 |  | cycles |  |  |  | not measured |
| Cold start to take-over (VOUT feeds the pulse generator), 100 mV, every node from 0 V (transistors) | at most 100 | 35.97 | ms | tt | 35.97 | 35.97 | met on the schematic |
| The first burst wakes the boost: VOUT passes VP before the detector releases, from Vdet - 30 mV (transistors, every corner) | at least 1 |  | flag |  |  |  | not measured |
| Main-ring swing at 100 mV, drivers and pump attached (transistors) | at least 80 | 83.358 | mV | ff_hot | 83.358 | 96.971 | met on the schematic |
| Main-ring swing at 100 mV, 20 mismatch samples at typical (transistors) | at least 80 | 91.534 | mV | tt sample 15 | 91.534 | 94.493 | met on the schematic |
| Corner flags latched from cold, once the three race rings have stopped and the flag rail is handed over (transistors) | at least 1, at most 1 | 1 | flags | tt | 1 | 1 | met on the schematic |
| Detect voltage, first enable on a ramp from 0 V, 0 to 70 C (transistors) | at least 0.5, at most 0.8 | 0.74392 | V | sf_hot temp=70 | 0.56597 | 0.74392 | met on the schematic |
| Detect voltage, 20 mismatch samples at typical (transistors) | at least 0.5, at most 0.8 | 0.63236 | V | tt sample 8 | 0.63236 | 0.65543 | met on the schematic |
| Detector supply current, core and buffers, input at 0.4 V (transistors) | at most 5 | 0.79912 | nA | ff_hot | 0.79912 | 0.79912 | met on the schematic |
| Highest pump output at 300 mV input (transistors) | at most 1.3 | 1.2233 | V | sf_hot vdd=0.3 | 1.1063 | 1.2233 | met on the schematic |
| Pump-output ripple over the last 20 main-ring periods at 300 mV input: the clamp loop settles (transistors) | at most 50 | 16.761 | mV | ss_cold vdd=0.3 | 1.548 | 16.761 | met on the schematic |
| Mean input current from TEG step to detection, 100 mV (transistors) | at most 1 | 0.6153 | uA | tt | 0.6153 | 0.6153 | met on the schematic |
| Start-up time, TEG step to first switch pulse, 150 mV (model, extracted-core parameters) | at most 20 |  | ms |  |  |  | not measured |
| Start-up time, TEG step to first switch pulse, 100 mV (model, extracted-core parameters) | at most 100 |  | ms |  |  |  | not measured |
| Pump charging current at 0.4 V output, 100 mV input: model against transistors | at most 20 |  | % |  |  |  | not measured |
| Start-up time at 70 mV, within the model run's 1 s (model) | at most 1000 |  | ms |  |  |  | not measured (stretch) |
| Boost output power into 470 kohm at 100 mV, steady state (model) | at least 2 |  | uW |  |  |  | not measured (stretch) |
| Main-ring swing at 100 mV, read from cold at the end of the race bench, after the race (transistors) | at least 80 | 83.305 | mV | ff_hot | 83.305 | 96.971 | met on the schematic |
| Corner flags latched from cold on sf and fs dies at 0 and 27 C (transistors) | at least 1, at most 1 | 1 | flags | sf_hot temp=0 | 1 | 1 | met on the schematic |
| Main-ring swing from cold after the race on sf and fs dies at 0 and 27 C (transistors) | at least 80 | 92.706 | mV | fs_hot temp=27 | 92.706 | 97.531 | met on the schematic |

## What the project needs

- ngspice (45 here) with its XSPICE code models (the fire and coldstart benches use d_osc and dac_bridge),
  and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- `signoff`, the project's sign-off tool: it runs the benches at the corners of
  `signoff/hoard_ember.limits.toml` and judges every row. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- Python 3 with numpy, matplotlib and pytest (`requirements.txt`; `make setup` installs them).

## Two commands

On a fresh machine with the tools above, from the repository's root:

- `make coldstart` — the main job: the whole macro from cold at typical, 100 mV behind 27 ohm, until the boost
  output takes over; it prints the figures and draws `doc/coldstart_tt.png` (VIN, VP, EN, GB, inductor current
  and VOUT against time) and `doc/coldstart_burst_tt.png` (the same traces over the first burst). The same
  target runs other corners and inputs outside CI, for example `make coldstart CORNER=ss_cold VIN=0.15`
  (build folder `build/coldstart_CORNER_VIN`); it prints the time to the first switch pulse.
- `make test` — the tests: pytest on the measurement package, then `signoff run signoff/hoard_ember.toml`, then
  the pending list. `.ci/run` installs what the project uses and runs this.

`make persistence CORNER=tt` runs the fire bench on for 15 ms past the take-over, which must hold that long
(outside CI). While designing, `make sim BENCH=ring CORNER=tt` runs one bench at one corner; `make pulse_gen` and
`make sim BENCH=pump` run the pulse generator's and the pump's own benches (no row uses them, so `signoff
run` does not). The pump bench gives the pump's output current at two loads, its Thevenin source and the
load on VP; doc/budget.md uses it.

`.ci/run` took 1796 s (29.9 min) of wall time in that fresh clone on this 8-core machine, with empty HOME
and no other ngspice runs on the machine. The runs took about 193 core-minutes by their folders' times, and
none reached its minutes: fire 65.7 (fs_hot 29.7 and sf_hot 20.6, which run their 330 cycles with VP
falling), race 59.7 (nine runs, four of them the sf and fs crossings at 0 and 27 C), clamp 26.9, coldstart
18.2, ring 14.8 (10.7 in the 20 mismatch samples), detect 7.5. That meets the 30-minute aim on 8 cores but
not the 150 core-minutes that keep a 2-core machine safely inside 120 minutes; it is an open item
(`ci_time` in `signoff/pending`), and no 2-core machine was tried.

## Layout of the repository

- `cells/` the blocks, one hand-written SPICE subcircuit a file, each size explained beside its device.
- `benches/` plain ngspice decks, one per bench, and `parts.spice`, the bench models of the parts outside the IP
  (TEG, inductor, output network).
- `hoard/` the Python package that measures and plots (post scripts of the benches), tested in `tests/`.
- `signoff/` the configuration, the locked limits (an equal copy) and the pending list.
- `doc/` how the blocks work (`design.md`), the design review's findings with their tests
  (`design_review.rst`), the design failures met on the way (`failures.md`), the conventions of cells and
  benches (`conventions.md`) and plots.
