Design review
=============

The plan was reviewed twice before design work by reading and hand calculation, and every finding has a
test or run in this tree. The first round gave R1 to R10, the second round (after the first cut) R11 to
R20. The table gives each failing case, its severity, the fix or the reason for none, the test or run that
covers it, and what that run showed. Figures are from the schematic (transistors, kit PSP models, estimated
wire loads); nothing is drawn yet and the model is not built. "CI run" is the whole of ``.ci/run`` in a
fresh clone named in the README's results; "sim" is ``signoff sim`` of one bench at one corner on the
commit named; "scratch" is a plain ngspice run outside signoff whose deck is not in the tree.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 20 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - What it showed
   * - R1
     - The first burst cannot hand the pulse generator's supply to VOUT: diode ORs drop too much, VOUT
       stalls under VP and the macro cycles for ever while a count of gate edges still passes.
     - high
     - EN-switched PMOS header from VP and a latched PMOS selector from VOUT, with a local VDDP
       capacitor; t_on near 2L/R; a switch pulse counts only at 0.5 mA.
     - Benches coldstart (tt) and fire (every corner) run to the 12th switch pulse after VOUT passes
       VP; rows function_typical and takeover_corners.
     - CI run of 361421d (re-planned charger), coldstart at tt: EN rose at 40.84 ms and the first
       switch pulse followed at 40.85 ms. Seven pulses (least inductor peak 1.80 mA) took VOUT past VP at
       40.93 ms, and the 11 pulses that followed ran with EN high, VDDP above VP, and VOUT above the release
       voltage (0.444 V) and rising to 0.90 V, so take-over holds (row function_typical met, 40.93 ms). The
       fire bench gives no figure at any corner in that run (pending row fire_300_cycles).
   * - R2
     - The plain ring's on-time moves about 5x with corner and VDDP.
     - high
     - Ring stages timed by poly resistors (half rppd, half rhigh) and MIM capacitors.
     - Bench pulse_gen (``make pulse_gen CORNER=...``), t_on_us at VDDP 0.35, 0.5, 0.8 and 1.2 V.
     - Sim on 67bad41: tt 7.34 to 8.31 us, ff_hot 5.76 to 6.91 us, sf_hot 7.24 to 8.19 us, ss_cold 9.23
       to 14.6 us. The 14.6 us at 0.35 V and ss_cold is over the 12 us bound (pending row
       pulse_gen_on_time_ss_cold); fs_hot was not run.
   * - R3
     - Flags are lost after the race rings stop, because a latch that follows its flag pump loses the
       flag when the pump leaks back.
     - high
     - Set-only bistable on VL, reset only at power-on, held by its own feedback; the winner stops once
       VP passes V_hold.
     - Bench race from cold, 380 main-ring cycles past the last race-ring edge (the post script asks
       for 375, 30 ms of the first cut's ring at tt), flags counted only once all three race rings have
       stopped.
     - CI run of 361421d: at tt the tt flag alone latched at 5.37 ms, the winner stopped at 9.33 ms and
       the run went on 414 cycles past it (flags = 1); at ff_hot the tt flag latched at 0.40 ms, hand-over
       0.69 ms, 408 cycles (flags = 1). At sf_hot no flag latched within 900 cycles; at ss_cold the run reached its 45 minutes, and at fs_hot it never left its period pre-run (pending row race_start). VL's least value after the hand-over was 0.180 V at tt
       and ff_hot, under the 0.35 V that the flags need (pending row vl_min_after_handover).
   * - R4
     - The race was only simulated with its latch already powered.
     - high
     - Power-on reset and VSS-referred set thresholds; race judged from cold (row race_start).
     - Bench race from every node at 0 V at all five corners.
     - As R3: from cold at tt one flag, the right one. The latch's first form latched all three flags while
       VL crept up, and the present form latches none until a set path fires (doc/failures.md). The
       crossings at 70 and 300 mV and sf, fs at 0 C were not run (pending row corners_crossings).
   * - R5
     - Input current at tt and start-up at ss_cold cannot both close, because the ring is far slower at
       ss_cold than at tt.
     - high
     - Budget start-up in pump cycles and the charge drawn before EN at both ends (the charger re-plan).
     - Bench ring freq_khz at tt and ss_cold; bench coldstart iin_mean_ua split into the macro's pin
       and the boost path.
     - CI run of 1f05052: ring.freq_khz 12.18 at tt; no figure at ss_cold, where the 2 ms window of the 12
       ms run holds about one cycle (about 0.5 to 0.6 kHz, a spread near 20). The cold start at tt drew
       0.469 uA from the TEG step to EN (0.346 uA into the macro's pin, 0.123 uA into the boost path), so
       row input_current is met on this cut. Start-up at ss_cold is open and belongs to the charger re-
       plan.
   * - R6
     - The detector's buffers rest mid-rail below Vdet and take the pump's surplus.
     - high
     - Hysteresis taken from the comparator output, which pulls the core node to a rail; starved first
       buffer.
     - Bench detect: i_400mv_na, i_vdet_na and v_release_v at five corners and 0, 27 and 70 C.
     - CI run of 1f05052: i_400mv_na 0.80 nA at ff_hot (row limit 5 nA) and 3.34 nA just below Vdet there;
       release at least 0.16 V below Vdet at every corner and temperature. Per-stage currents and the EN
       delay come from scratch runs of the first cut (0.82 ms at ss 0 C for a step through Vdet).
   * - R7
     - Loads on VP near Vdet can exceed the pump's current, so VP stalls under Vdet.
     - high
     - Nothing on VP before EN but the detector, the clamp, the VL OR and the off header.
     - detect.i_vdet_na and pulse_gen's off current against the pump; bench fire at every corner with
       the real pump.
     - At tt VP reached Vdet with every real load in place, in the cold start (69.9 ms) and in fire (21.7
       ms). At the 70 C corners of the CI run of 1f05052 VP fell from Vdet - 30 mV instead (ff_hot 0.707 to
       0.331 V in 1.3 ms, sf_hot 0.714 to 0.124 V in 5.9 ms, fs_hot 0.676 to 0.633 V in 8.3 ms), so the
       load on VP exceeds what the pump gives there. Open.
   * - R8
     - A flat ladder pre-set in the fire bench fires the macro by itself.
     - medium
     - Ladder node k pre-set to VIN + k (VP - VIN) / 24 with each flying capacitor's inner node.
     - Bench fire prints vp_rise_ms, the time of VP's first 30 mV rise.
     - The graded pre-set is in place. vp_rise_ms was not measured at tt in the CI run of 1f05052, because
       EN rose before VP had risen 30 mV above its first sample (the bench's detect voltage, read on a 50
       V/s ramp, sits a little above the macro's trip on the pump's slower rise); at the 70 C corners VP
       fell.
   * - R9
     - A diode-stack shunt cannot span the clamp window.
     - medium
     - Long-L stack over a Vgs = 0 PMOS pull-down, so the shunt gate follows VP about 1:1.
     - Bench clamp at 300 mV: vp_max_v, vp_ripple_mv, i_leak_800mv_na.
     - The clamp bench at 300 mV reached its 5 minutes at every corner in the CI runs of 67bad41 and
       1f05052, so there is no figure (pending rows pump_clamp and clamp_stability). The clamp cell alone
       against a 3.5 V, 2 Mohm pump model (scratch) held VP at 1.05 to 1.28 V over corners and 0, 27 and 70
       C, and leaked 0.20 nA at 0.8 V at tt and 3.6 nA at ff 70 C.
   * - R10
     - CI time is likely 35 to 40 minutes.
     - medium
     - Few race runs, mismatch only on the ring and detect benches, runs counted in ring cycles or
       switch pulses.
     - The CI wall time in the README and the minutes of each bench below.
     - CI run of 1f05052: 3164 s of wall time on 8 cores with three other ngspice runs sharing the machine,
       and about 390 core-minutes by the runs' logs, over the 30-minute aim and far over what a 2-core
       machine gives in 120 minutes (pending row ci_time).
   * - R11
     - The start-up model leaves out the load on VP, so the 100 ms row can pass on a start that takes
       about 119 ms at ss_cold.
     - high
     - The VP load I_L(VP) measured at each corner is drawn from VP in the model and counted in n_VP.
     - The model bench, once built, against the cold start on transistors at tt and ss_cold; the pump
       bench's load ramp gives I_L(VP) at each corner, and doc/budget.md counts it in n_VP.
     - Sim of the re-planned charger: I_L at tt 0.44 nA at 0.45 V to 0.74 nA at 0.70 V (0.56 nA at
       0.60 V), at ss_cold 0.058 nA at 0.60 V, against a pump current of 2.3 nA (tt) at 0.5 V. The model
       is not built; its pending row keeps the rule.
   * - R12
     - The fire bench can pass on a false EN, with no race and no pumping.
     - high
     - The detector settles with EN low at the preset VP before the TEG steps. The post script gives no
       figure when EN rises before the last flag latches or before VP has risen 20 mV.
     - Bench fire; pytest cases with a flag latching after EN, VP's rise after EN, and VP flat as with
       the pump's clocks stopped (tests/test_post.py).
     - CI run of 1f05052: at tt EN rose after the tt flag latched and after VP's 20 mV rise, so the figures
       stand. The pytest cases (a flag latching after EN, VP rising after EN, VP flat) give no figure, as
       they must.
   * - R13
     - Take-over is scored when VOUT crosses VP, before VOUT can power the pulse generator.
     - high
     - Take-over is scored only when 10 switch pulses follow the crossing, EN stays high, VOUT never
       falls below the release voltage and ends 0.1 V higher, and VDDP ends above VP.
     - Benches fire and coldstart (the release voltage is measured in the same bench); pytest cases for
       each condition.
     - CI run of 1f05052: take-over held under the full rule in the cold start and in fire at tt, with 11
       switch pulses after the crossing in each. Each condition has a pytest case that breaks it.
   * - R14
     - The model stops its start-up clock early: EN trips below Vdet and the first switch pulse is not
       awaited.
     - medium
     - The model's tanh is centred so that its rising trip is the measured Vdet, and the measured delay
       from EN to the first switch pulse is added.
     - The model bench, once built.
     - Not built yet. The rule stands in the model's pending row.
   * - R15
     - A Cvp of 4 to 6 times C cannot carry the burst.
     - high
     - Cvp set first by the burst, with the pulse generator's charge a pulse near its switch's gate
       charge (the charger re-plan).
     - Bench pulse_gen q_pulse_pc; the first burst in fire and coldstart.
     - CI run of 361421d, cold start at tt: the seven pulses that took VOUT past VP pulled VP down from
       0.643 V to 0.445 V, 0.9 mV above the release voltage (0.444 V), about 3 pC a pulse from the 100 pF
       reservoir. The charge a pulse is still the first cut's, so Cvp is not yet set by the rule and the
       margin at tt is gone; open (pending row pulse_gen_charge).
   * - R16
     - Input current at tt is about 2.5 uA once Cvp carries the burst.
     - high
     - One charge budget from the TEG step to EN, split by branch.
     - Bench coldstart iin_mean_ua and the charge from the step to EN of each branch (pump, clock
       drivers, main ring, race, boost path), from an ammeter in each branch's VIN feed.
     - First cut: 0.469 uA (CI run of 1f05052). Re-planned charger: see the README's results and
       doc/budget.md.
   * - R17
     - The race cannot finish in 12 ms at ss_cold.
     - high
     - The race runs beside the pump and must latch before VP reaches Vdet - 50 mV.
     - Bench race at every corner; race time against VP's rise.
     - Sim of the re-planned charger at tt (race bench): the flag latched at 5.37 ms with VP at 0.21 V
       and the race rings had stopped at 9.33 ms with VP at 0.30 V, while VP reached Vdet - 50 mV (0.587 V)
       at 28.6 ms. The other corners are in R3's row.
   * - R18
     - At 150 mV the pump outruns the detector at ss_cold.
     - medium
     - A detect ramp at the pump's fastest slope per corner, with a project row holding EN's first rise
       at or above 0.5 V.
     - Not built: the fast ramp and its row stand in the pending list (detector_fast_ramp).
     - Open.
   * - R19
     - A 15 ms take-over tail does not fit CI.
     - high
     - Fire and coldstart end at the 12th switch pulse after VOUT passes VP; the 15 ms persistence is a
       make target at tt and ss_cold.
     - Benches fire and coldstart; the make target is not built (pending row takeover_persistence).
     - Fire and coldstart end at the 12th rising edge of the switch gate after VOUT passes VP (CI run of
       1f05052: the cold start ended at 70.11 ms).
   * - R20
     - Bench lengths fixed in milliseconds fit no corner but one.
     - high
     - Every run's length counted in ring cycles or switch pulses.
     - The minutes of each bench at every corner, below.
     - Every bench now measures the main ring's period over its first cycles and runs in steps of tens of
       ring cycles, counted from the saved ring node: ring to a latched flag and 40 cycles more (cap
       300), race to 380 cycles past the last race-ring edge (cap 900), clamp until VP settles (cap 100),
       fire to 330 cycles or EN, coldstart to EN (cap 4000); after EN, fire and coldstart count switch
       pulses. Sims of the re-planned charger: ring at tt 12.3 kHz, 88 cycles in 2.1 min; ss_cold 0.46
       kHz, 113 cycles; ff_hot 264 kHz, 89 cycles; clamp at tt and 300 mV 1.30 MHz, 102 cycles in 12
       min. Whole-CI minutes are in the README (pending row ci_time).

Minutes of each bench
---------------------

The wall time of each run in the CI run of 361421d (re-planned charger), from its deck's writing to its
last file, with up to four other ngspice runs sharing the 8 cores for its first 50 minutes. A run that reached its minutes
is marked so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes (limit)
     - Runs
     - Time of each run
   * - coldstart
     - 90
     - 1 (tt)
     - 38.8 min
   * - fire
     - 60
     - 5
     - tt 25.9 min, ss_cold 57.5, fs_hot 36.3, ff_hot 26.8, sf_hot 25.4; no figure at any corner (pending
       row fire_300_cycles)
   * - race
     - 45
     - 5
     - tt 14.2 min, ff_hot 13.2, sf_hot 27.4 (no flag); ss_cold and fs_hot reached their minutes
   * - ring
     - 20
     - 25 (5 corners, 20 samples)
     - tt 2.9 min, ss_cold 6.2, ff_hot 2.8, fs_hot 4.3, sf_hot 18.8 (no flag latched, 300 cycles); the 20
       samples 2.2 to 3.1 min each
   * - detect
     - 3
     - 35 (5 corners at 0, 27 and 70 C, 20 samples)
     - at most 0.5 min each
   * - clamp
     - 20
     - 5 (at 0.3 V)
     - tt 7.9 min, ss_cold 9.7, sf_hot and fs_hot under 15; ff_hot reached its minutes
   * - pump, pulse_gen
     - 60, 10
     - not run by signoff (no row uses them)
     - pump about 22 min at tt and 26 at ss_cold (signoff sim, two loads of 400 cycles each)
