# Design review: findings and the tests that answer them

One row for each finding R1 to R10 of the project's design review of the plan (the review's table, "Design
review of the plan"). Each row names the test or run in this tree that answers it and what that run showed, or
says that it is still open and why. All figures are from the schematic (transistors, kit PSP models, estimated
wire loads; nothing is drawn yet). "Run 1" is `signoff run signoff/hoard_ember.toml` on commit 67bad41
(the whole of `.ci/run` in a fresh clone, 2026-12-20, 8 cores); "scratch" marks a plain ngspice run of a bench or cell outside
signoff during design (its deck is not in the tree), named where it is used.

| id | finding (short) | test or run in this tree | what it showed |
|---|---|---|---|
| R1 | the first burst cannot hand the pulse generator's supply to VOUT | benches fire and coldstart run past take-over (they stop once VOUT is 0.2 V above VP) and print il_pk_ma, t_takeover_ms and takeover (post script, hoard/post.py); rows function_typical and takeover_corners | Open. The pulse generator's own bench (tt, schematic) gives 1.9-2.1 mA peaks at VDDP 0.5-1.2 V, and a scratch burst check (no pump, Cvp 200 pF at 0.65 V) took VOUT past VP after 8 pulses in 146 us with VP at 0.507 V; but no fire or coldstart run reaches a burst: ngspice stops with 'timestep too small' at the kit Schottky's inner node (docs/failures.md, 'Still open'), so il_pk_ma, t_takeover_ms and takeover are not measured. Rows function_typical and takeover_corners are pending |
| R2 | the plain ring's on-time moves about 5x with corner and VDDP | bench pulse_gen (RC-timed stages, half rppd and half rhigh), `make pulse_gen CORNER=...`, t_on_us at VDDP 0.35, 0.5, 0.8, 1.2 V | signoff sim, schematic: tt 7.34-8.31 us; ff_hot 5.76-6.91 us; sf_hot 7.24-8.19 us; ss_cold 9.23-14.6 us (14.6 us at 0.35 V is over the 12 us bound: open); fs_hot not run. i_lx_off_na (switch and Schottky path before EN): 121 nA at tt, 2281 nA at ff_hot |
| R3 | flags are lost after the race rings stop | bench race, from cold, 60 ms: at least 30 ms past the hand-over, flags counted only once all three race rings swing under 10 mV | tt (scratch run of the race bench, reltol 1e-3, schematic): one flag, the tt flag, latched at 9.2 ms with VL at 0.09 V; the winner stopped at 16.8 ms (VP 0.30 V, so V_hold is about 0.3 V, not the 0.45 V planned) and the run went on 43 ms past it with all three race rings under 10 mV: flags = 1. VL's least value after the hand-over was 0.18 V, under the 0.35 V flag-high budget (pending row vl_min_after_handover). Run 1 at tt: flags 1, tt flag at 9.4 ms, hand-over at 17.2 ms, VL least 0.184 V. At ss_cold no flag latched within the 60 ms run; at the three 70 C corners the run gave no value within its minutes (race_start pending) |
| R4 | the race was only simulated with its latch already powered | bench race from every node at 0 V at all five corners (row race_start); the latch is an asymmetric bistable with a capacitor from QB to VL, whose only reachable state on a slow VL ramp is reset | tt from cold: the tt flag only (above). The latch's first form latched all three flags while VL crept up (docs/failures.md); the asymmetric form latched none until its set path fired. Crossings at 70 and 300 mV and sf, fs at 0 C not run (pending row corners_crossings) |
| R5 | input current at tt and start-up at ss_cold cannot both close | bench ring freq_khz at tt and ss_cold; bench coldstart iin_mean_ua split into the macro pin and the boost path | ring.freq_khz 12.2 at tt (signoff, schematic); at ss_cold the 12 ms run holds one ring cycle in its 2 ms window (about 0.5-0.6 kHz: the ratio S is about 20), so the row has no figure there. The kit's subthreshold spread (NMOS 19x, PMOS 28x from tt 27 C to ss 0 C at the chosen lengths) leaves S far above the plan's 7: start-up at ss_cold cannot meet 100 ms with this ring; open. Input current in the scratch cold start (tt, before EN): macro pin 0.2-0.41 uA, boost path (switch off-current, TEG - inductor - Schottky - rload) 0.12 uA; no signoff figure (coldstart run stops) |
| R6 | the detector's buffers rest mid-rail below Vdet | bench detect: i_400mv_na, i_vdet_na, v_release_v at five corners and 0/27/70 C; per-stage currents and EN delay from scratch runs of the detector with a probe copy | signoff sim, schematic, 70 C: i_400mv_na 0.17 nA tt, 0.80 nA ff_hot (row: 5 nA); just below Vdet 0.75 nA tt, 3.3 nA ff_hot. Per stage at tt 0.4 V (scratch): core 13.4 pA, buffer 1 4.9 pA, inverters 3.8 and 1.5 pA; at ff 70 C just below Vdet: 2.17, 0.69, 0.39, 0.08 nA. Release at least 0.168 V below Vdet everywhere. EN delay (scratch, step Vdet -50 to +50 mV): 45 us tt, 0.82 ms ss 0 C (bound 1 ms) |
| R7 | loads on VP near Vdet can exceed the pump's current | detect.i_vdet_na and pulse_gen.i_off_na against the pump; bench fire at every corner with the real pump | tt: detector 0.08 nA just below Vdet (detect bench) and the pulse generator's off current from VP 0.30 nA (pulse_gen bench) against the pump's net current near VP 0.62 V of about 0.15 nA in the 18-stage scratch cold start: the load was larger than the pump's surplus and VP stalled at 0.631 V, under Vdet. With 24 stages VP reached 0.643 V at 70 ms. At ff_hot the detector draws 3.3 nA and the clamp leaks 3.6 nA at 0.8 V (scratch): the pump's ff_hot current there is not yet measured; open |
| R8 | the fire bench's flat ladder pre-set fires the macro by itself | benches fire and ring pre-set ladder node k to VIN + k (VP - VIN) / 24 with each flying capacitor's inner node (a preset of the outer node alone left the capacitor empty; docs/failures.md); fire prints vp_rise_ms, the time of VP's first 30 mV rise | the graded pre-set is in place; vp_rise_ms is not measured yet because the fire runs stop (R1). The ring bench's VP pre-set only took effect once the capacitors' inner nodes were pre-set too |
| R9 | a diode-stack shunt cannot span the clamp window | bench clamp at 300 mV (rows pump_clamp, clamp_stability) prints vp_max_v, vp_ripple_mv and i_leak_800mv_na (a second clamp held at 0.8 V) | the clamp cell against a 3.5 V, 2 Mohm pump model (scratch): VP 1.05-1.28 V over corners and 0/27/70 C, leak at 0.8 V 0.20 nA at tt (10% of an assumed 3 nA pump), 3.6 nA at ff 70 C; the clamp bench with the real front end at 300 mV does not finish within its minutes (rows pump_clamp, clamp_stability pending) |
| R10 | CI time is likely 35-40 min | the CI wall time in the README; each bench's minutes below | Run 1: 2745 s (45.8 min) of wall time on 8 cores, over the 30 min aim: the long poles are the coldstart run (35 min to its stop at 67 ms of reltol 1e-4 simulation) and the benches that run past their minutes at 70 C (race, ring) and 300 mV (clamp). Open: run lengths counted in ring cycles, not in ms |

## Minutes of each bench (R10)

From Run 1 (schematic): a run's time is from its deck's writing to its last file; runs stopped at their
minutes leave no such time and are marked.

| bench | minutes (limit) | runs | time of the runs that finished | stopped at the limit |
|---|---|---|---|---|
| race | 25 | 5 | tt 13.3 min; ss_cold under a minute after its 60 ms (no flag) | ff_hot, sf_hot, fs_hot |
| ring | 8 | 25 (5 corners, 20 samples) | tt and samples 2.5-3.7 min | ff_hot, sf_hot, fs_hot |
| detect | 3 | 36 (5 corners x 3 temperatures, 20 samples) | 0.3-0.4 min | none |
| fire | 15 | 5 | tt 14.2 min to its stop in the third run | (no value at the other corners) |
| coldstart | 45 | 1 | 35.3 min to its stop at 67.3 ms | none |
| clamp | 5 | 5 (at 0.3 V) | none | all five |
| pulse_gen | 10 | not run by signoff (no row uses it); `make pulse_gen`: about 2.6 min at tt (a scratch run of signoff sim during design) | | |
