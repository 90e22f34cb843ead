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
     - CI run of d500080, coldstart at tt: EN rose at 35.88 ms and the first switch pulse followed at
       35.89 ms. Seven pulses (least inductor peak 1.81 mA) took VOUT past VP at 35.97 ms, and the 11
       pulses that followed ran with EN high, VDDP above VP, and VOUT above the release voltage (0.444 V),
       so take-over holds (row function_typical met). In fire at tt the burst took VOUT past VP at 5.21 ms,
       but VOUT then dipped 0.1 mV under the release voltage, so takeover_corners fails at tt; the other
       corners give no figure (pending row takeover_corners).
   * - R2
     - The plain ring's on-time moves about 5x with corner and VDDP.
     - high
     - Ring stages timed by poly resistors (half rppd, half rhigh) and MIM capacitors.
     - Bench pulse_gen (``make pulse_gen CORNER=...``), t_on_us at VDDP 0.35, 0.5, 0.8 and 1.2 V.
     - Sim on 67bad41: tt 7.34 to 8.31 us, ff_hot 5.76 to 6.91 us, sf_hot 7.24 to 8.19 us, ss_cold 9.23
       to 14.6 us; sim on the tree of fd269f8: tt 7.34 to 8.31 us, ss_cold 9.23 to 14.6 us. The 14.6 us at
       0.35 V and ss_cold is over the 12 us bound (pending row pulse_gen_on_time_ss_cold); fs_hot was not
       run. A candidate cell timed by rhigh alone kept 4.4 to 11.4 us at all five corners in its own
       bench but does not run in the macro benches (doc/failures.md).
   * - R3
     - Flags are lost after the race rings stop, because a latch that follows its flag pump loses the
       flag when the pump leaks back.
     - high
     - Set-only bistable on VL, reset only at power-on, held by its own feedback; the winner stops once
       VL, lifted by its own flag pump or by VP, passes V_hold (about 0.35 V).
     - Bench race from cold, 380 main-ring cycles past the last race-ring edge (the post script asks
       for 375, 30 ms of the first cut's ring at tt), flags counted only once all three race rings have
       stopped.
     - CI run of d500080: one flag, the right one, at every corner, and the three race rings stopped: the tt
       flag at tt (hand-over 14.57 ms, 420 cycles past it), ss_cold (330.1 ms, 428) and ff_hot (1.29 ms,
       418), SF at sf_hot (5.82 ms, 423) and FS at fs_hot (11.04 ms, 412). VL's least value after the
       hand-over was 0.363 V (ss_cold) to 0.442 V (ff_hot). The first cut's flag pumps set no flag from cold
       on sf and fs dies (doc/failures.md, Corner race).
   * - R4
     - The race was only simulated with its latch already powered.
     - high
     - Power-on reset and VSS-referred set thresholds; race judged from cold (row race_start).
     - Bench race from every node at 0 V at all five corners.
     - As R3: from cold one flag, the right one, at all five corners, and at sf and fs at 0 and 27 C (CI run
       of d500080: SF at sf 0 and 27 C, FS at fs 0 and 27 C; VL's least value 0.342 V at fs 0 C, pending row
       vl_min_after_handover). The latch's first form latched all three flags while VL crept up
       (doc/failures.md). The crossings at 70 and 300 mV were not run (pending row corners_crossings).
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
     - CI run of d500080: at tt VP reached Vdet with every real load in place, in the cold start (EN at
       35.88 ms) and in fire (5.12 ms). At the 70 C corners VP fell from Vdet - 30 mV instead, over the fire
       bench's 330 cycles (ff_hot 0.708 to 0.672 V, sf_hot 0.713 to 0.635 V, fs_hot 0.688 to 0.655 V), so
       the load on VP exceeds what the pump gives there, as in the first cut. Open.
   * - R8
     - A flat ladder pre-set in the fire bench fires the macro by itself.
     - medium
     - Ladder node k pre-set to VIN + k (VP - VIN) / 20 with each flying capacitor's inner node.
     - Bench fire prints vp_rise_ms, the time of VP's first 30 mV rise.
     - The graded pre-set is in place. CI run of d500080: at tt VP first rose 30 mV at 3.91 ms and EN
       followed at 5.12 ms (63.8 ring cycles). At ss_cold EN rose at cycle 11 with VP flat: the detector
       trips below the detect voltage that the 5 V/s ramp reads (0.585 V against 0.608 V in the ss_cold cold
       start), so the preset at Vdet - 30 mV sits over the trip. At 70 C VP fell (R7).
   * - R9
     - A diode-stack shunt cannot span the clamp window.
     - medium
     - Long-L stack over a Vgs = 0 PMOS pull-down, so the shunt gate follows VP about 1:1.
     - Bench clamp at 300 mV: vp_max_v, vp_ripple_mv, i_leak_800mv_na.
     - CI run of d500080 at 300 mV: vp_max_v 1.106 V at tt, 1.128 V at ss_cold, 1.184 V at ff_hot, 1.223 V
       at sf_hot and 1.185 V at fs_hot, ripple 1.5 to 16.8 mV (rows pump_clamp and clamp_stability met); the
       clamp leaks 3.59 nA at 0.8 V at ff_hot.
   * - R10
     - CI time is likely 35 to 40 minutes.
     - medium
     - Few race runs, mismatch only on the ring and detect benches, runs counted in ring cycles or
       switch pulses.
     - The CI wall time in the README and the minutes of each bench below.
     - CI run of d500080: 1796 s of wall time on 8 cores with no other runs on the machine, and about 193
       core-minutes by the runs' folder times: the 30-minute aim is met, but not the 150 core-minutes that
       a 2-core machine gives in 120 minutes with margin (pending row ci_time).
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
     - CI run of d500080: at tt EN rose after the tt flag latched and after VP's 20 mV rise, so the figures
       stand; at ss_cold EN rose at cycle 11 before any flag, and the bench gave no figure and skipped the
       burst. The bench's second detector now settles at the preset on a 24 ms ramp (the 14 ms settle on a
       190 ms ramp had left it at 45 mV and fired the macro at once, doc/failures.md). The pytest cases (a
       flag latching after EN, VP rising after EN, VP flat) give no figure, as they must.
   * - R13
     - Take-over is scored when VOUT crosses VP, before VOUT can power the pulse generator.
     - high
     - Take-over is scored only when 10 switch pulses follow the crossing, EN stays high, VOUT never
       falls below the release voltage and ends 0.1 V higher, and VDDP ends above VP.
     - Benches fire and coldstart (the release voltage is measured in the same bench); pytest cases for
       each condition.
     - CI run of d500080: take-over held under the full rule in the cold start at tt, with 11 switch pulses
       after the crossing. In fire at tt 11 pulses followed the crossing too, but VOUT dipped to 0.4442 V,
       under the release voltage (0.4443 V), so the rule gave 0. Each condition has a pytest case that
       breaks it.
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
     - CI run of d500080, coldstart at tt: the seven pulses that took VOUT past VP left VP at 0.4456 V,
       1.3 mV above the release voltage (0.4443 V). From the fire bench's preset at tt the same seven pulses
       crossed at VP 0.4443 V and VOUT dipped 0.1 mV under release after the crossing. At ss_cold the burst
       drained VP from 0.585 to 0.296 V in 16 pulses with no take-over. The charge a pulse is still the
       first cut's (2.49 pC at 0.5 V, tt), so Cvp (Vdet - release) >= 2 n_p q_p does not hold (19 pC against
       35 pC at tt); open (pending row pulse_gen_charge, doc/budget.md).
   * - R16
     - Input current at tt is about 2.5 uA once Cvp carries the burst.
     - high
     - One charge budget from the TEG step to EN, split by branch.
     - Bench coldstart iin_mean_ua and the charge from the step to EN of each branch (pump, clock
       drivers, main ring, race, boost path), from an ammeter in each branch's VIN feed.
     - First cut: 0.469 uA (CI run of 1f05052). Re-planned charger, CI run of d500080: 0.615 uA (0.490 uA
       into the macro's pin, 0.126 uA into the boost path); charge to EN 0.15 nC pump, 13.62 nC clock
       drivers, 0.89 nC main ring, 2.91 nC race, 4.51 nC boost path.
   * - R17
     - The race cannot finish in 12 ms at ss_cold.
     - high
     - The race runs beside the pump and must latch before VP reaches Vdet - 50 mV.
     - Bench race at every corner; race time against VP's rise.
     - Race bench, CI run of d500080: at tt the tt flag's pump passed half of VL at 1.79 ms (VP 0.09 V) and
       the race rings had stopped at 14.57 ms with VP at 0.43 V, while VP reached Vdet - 50 mV at 26.0 ms;
       at ss_cold 7.62 ms (VP 0.02 V) and 330.1 ms (0.40 V) against 0.565 s. The other corners are in R3's
       row.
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
     - Benches fire and coldstart; make persistence (the fire bench held 15 ms past the crossing).
     - Fire and coldstart end at the 12th rising edge of the switch gate after VOUT passes VP. make
       persistence at tt on the tree of fd269f8 held the take-over for 20 pulses (VOUT to 1.14 V), then
       EN fell at 18.476 ms and ngspice stopped 4 us later, so the 15 ms are not shown (pending row
       takeover_persistence).
   * - R20
     - Bench lengths fixed in milliseconds fit no corner but one.
     - high
     - Every run's length counted in ring cycles or switch pulses.
     - The minutes of each bench at every corner, below.
     - Every bench measures the main ring's period over its first cycles (on n0 less n1, which crosses one
       half whatever the stages' common level) and runs in steps of tens of ring cycles, counted from the
       saved ring node: ring to a latched flag and 40 cycles more (cap 200), race to 380 cycles past the
       last race-ring edge (cap 900, or a stalled VP with no flag), clamp until VP settles (cap 100), fire
       to 330 cycles or EN, coldstart to EN (cap 4000); after EN, fire and coldstart count switch pulses.
       Every run of the CI run of d500080 ended within its minutes; those with no figure stopped on the
       bench's own rule (pending list). The minutes are below.

Minutes of each bench
---------------------

The wall time of each run in the CI run of d500080, from its deck's writing to its last file, with no
other runs on the 8 cores. No run reached its minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes (limit)
     - Runs
     - Time of each run
   * - coldstart
     - 90
     - 1 (tt)
     - 18.2 min
   * - fire
     - 60
     - 5
     - tt 6.8 min, fs_hot 29.7, sf_hot 20.6 and ff_hot 6.2 (330 cycles, no EN), ss_cold 2.4 (EN before a
       flag)
   * - race
     - 45
     - 9 (5 corners; sf and fs at 0 and 27 C)
     - tt 5.1 min, ss_cold 6.3, ff_hot 6.3, sf_hot 10.1, fs_hot 7.5; sf 0 C 7.4, sf 27 C 7.2, fs 0 C 5.0,
       fs 27 C 4.7
   * - ring
     - 20
     - 25 (5 corners, 20 samples)
     - tt 0.5 min, ss_cold 1.1, ff_hot 0.6, sf_hot 1.1, fs_hot 0.6; the 20 samples 0.5 to 0.6 min each
   * - detect
     - 3
     - 35 (5 corners at 0, 27 and 70 C, 20 samples)
     - at most 0.3 min each
   * - clamp
     - 20
     - 5 (at 0.3 V)
     - tt 5.0 min, ss_cold 6.1, ff_hot 5.9, sf_hot 5.3, fs_hot 4.5
   * - pump, pulse_gen
     - 60, 10
     - not run by signoff (no row uses them)
     - pump about 22 min at tt and 26 at ss_cold (signoff sim of 361421d, two loads of 400 cycles each);
       pulse_gen about 10 min a corner
