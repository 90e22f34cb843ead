# Design review: findings and the tests that answer them

One row for each finding R1 to R10 of the project's design review of the plan (the review's table, "Design
review of the plan"). Each row names the test or run in this tree that answers it and what that run showed, or
says that it is still open and why. All figures are from the schematic (transistors, kit PSP models, estimated
wire loads; nothing is drawn yet). "Run 1" is `signoff run signoff/hoard_ember.toml` on commit RUN1_COMMIT
(the tree's first whole run, RUN1_DATE); "scratch" marks a plain ngspice run of a bench or cell outside
signoff during design (its deck is not in the tree), named where it is used.

| id | finding (short) | test or run in this tree | what it showed |
|---|---|---|---|
| R1 | the first burst cannot hand the pulse generator's supply to VOUT | benches fire and coldstart run past take-over (they stop once VOUT is 0.2 V above VP) and print il_pk_ma, t_takeover_ms and takeover (post script, hoard/post.py); rows function_typical and takeover_corners | R1_TEXT |
| R2 | the plain ring's on-time moves about 5x with corner and VDDP | bench pulse_gen (RC-timed stages, half rppd and half rhigh), `make pulse_gen CORNER=...`, t_on_us at VDDP 0.35, 0.5, 0.8, 1.2 V | signoff sim, schematic: tt 7.34-8.31 us; ff_hot 5.76-6.91 us; sf_hot 7.24-8.19 us; ss_cold 9.23-14.6 us (14.6 us at 0.35 V is over the 12 us bound: open); fs_hot not run. i_lx_off_na (switch and Schottky path before EN): 121 nA at tt, 2281 nA at ff_hot |
| R3 | flags are lost after the race rings stop | bench race, from cold, 60 ms: at least 30 ms past the hand-over, flags counted only once all three race rings swing under 10 mV | R3_TEXT |
| R4 | the race was only simulated with its latch already powered | bench race from every node at 0 V at all five corners (row race_start); the latch is an asymmetric bistable with a capacitor from QB to VL, whose only reachable state on a slow VL ramp is reset | R4_TEXT |
| R5 | input current at tt and start-up at ss_cold cannot both close | bench ring freq_khz at tt and ss_cold; bench coldstart iin_mean_ua split into the macro pin and the boost path | R5_TEXT |
| R6 | the detector's buffers rest mid-rail below Vdet | bench detect: i_400mv_na, i_vdet_na, v_release_v at five corners and 0/27/70 C; per-stage currents and EN delay from scratch runs of the detector with a probe copy | signoff sim, schematic, 70 C: i_400mv_na 0.17 nA tt, 0.80 nA ff_hot (row: 5 nA); just below Vdet 0.75 nA tt, 3.3 nA ff_hot. Per stage at tt 0.4 V (scratch): core 13.4 pA, buffer 1 4.9 pA, inverters 3.8 and 1.5 pA; at ff 70 C just below Vdet: 2.17, 0.69, 0.39, 0.08 nA. Release at least 0.168 V below Vdet everywhere. EN delay (scratch, step Vdet -50 to +50 mV): 45 us tt, 0.82 ms ss 0 C (bound 1 ms) |
| R7 | loads on VP near Vdet can exceed the pump's current | detect.i_vdet_na and pulse_gen.i_off_na against the pump; bench fire at every corner with the real pump | R7_TEXT |
| R8 | the fire bench's flat ladder pre-set fires the macro by itself | benches fire and ring pre-set ladder node k to VIN + k (VP - VIN) / 24 with each flying capacitor's inner node (a preset of the outer node alone left the capacitor empty; docs/failures.md); fire prints vp_rise_ms, the time of VP's first 30 mV rise | R8_TEXT |
| R9 | a diode-stack shunt cannot span the clamp window | bench clamp at 300 mV (rows pump_clamp, clamp_stability) prints vp_max_v, vp_ripple_mv and i_leak_800mv_na (a second clamp held at 0.8 V) | R9_TEXT |
| R10 | CI time is likely 35-40 min | the CI wall time in the README; each bench's minutes below | R10_TEXT |

## Minutes of each bench (R10)

MINUTES_TABLE
