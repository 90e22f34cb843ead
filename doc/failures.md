# Design failures met on the way

Each note: what failed, why, and the fix. Figures are from scratch ngspice runs of the schematic at tt,
27 C, 100 mV behind 27 ohm unless a note says otherwise (kit PSP models; scratch decks, not committed).

## Kit and simulator

- **A MOS finger wider than 10 um gives almost no current.** A diode-connected PMOS of 100u/0.13u in one
  finger passed 77 pA where ten 10u fingers passed 26 nA (100 mV, tt): the kit's PSP model is valid for
  W = 0.15..10 um per finger and does not warn. Fix: every device has ng fingers of at most 5 um (pump
  transfer devices 400u as ng=80; pti_inv widths 3.5 um a finger).
- **The operating point of a pump does not converge.** gmin and source stepping fail on an 18-stage Dickson
  ladder and ngspice silently goes on from a bad point (ladder nodes at 7 mV). Fix: every bench starts from
  a transient with all nodes at 0 V (uic) and the TEG rising, never from an operating point.
- **A preset on a capacitor's node did not preset the capacitor.** The kit's cap_cmim is a subcircuit: 55
  mohm from PLUS to an inner node, then the capacitor. `.ic v(vp)=0.62` with uic set the outer node only;
  the inner node started at 0 V, so Cvp emptied VP through 55 mohm in the first step (the ring bench's VP
  preset was lost) and in the fire bench the surge stopped ngspice at its first time point ('timestep too
  small' at the Schottky). Fix: each preset also names the capacitor's inner node (`v(...xcvp.1)`).
- **A failed Newton step ends the run ('timestep too small').** Whole-macro transients stopped with that
  message, named at the kit Schottky's inner node, at quiet moments and at the detector's first trip (the
  first cut's CI cold start at 67.3 ms, with VP at the detect voltage). The Schottky was not the cause: a
  deck of the detector alone, with VP preset to 0.7 V and its inner nodes at 0 V, stopped at its first time
  point with the message named at VP, and passed when any one of three devices was removed or when the
  first step was 10 ns instead of 100 ns. ngspice retries a failed step from the diverged iterate instead
  of the last solution, and the kit's PSP models (Verilog-A through OSDI) have no voltage limiting, so once
  a step jumps a fast edge and Newton diverges, every smaller step fails too and the element named is
  arbitrary. Fix: every bench gives tran a small print step (10 ns or less), because the first step is a
  tenth of it; the benches with the boost add a time-step pacer (an XSPICE oscillator reading the
  detector's comparator node) that forces a time point every 25 ns once the detector trips (every 50 ns
  ran the first cut's bursts through but stopped the re-planned macro's cold start at tt in its
  take-over tail, at the Schottky, signoff sim). Scratch runs
  of the burst (VP preset to 0.7 V, 150 us, 12 pulses, trtol 7): reltol 1e-3 with no pacer stopped at
  3.8 us, at the first edge of the switch gate; reltol 1e-4 with no pacer stopped at 196 us; reltol 1e-3
  with a time point forced every 250 ns stopped at 4.3 us, and with one every 50 ns or 25 ns it ran
  through.
- **XSPICE devices cost a factor of three before the burst.** ngspice sets trtol to 1 when a deck holds an
  XSPICE device, and a charger run then took 2.8 times the Newton iterations of trtol 7 (3 ms at tt,
  scratch). Fix: the benches with the pacer set `xtrtol=7`; the pacer bounds the step during the burst.
- **The boost's off-phase costs thousands of time points a pulse.** After each pulse the switch node rings
  with the inductor's 2 pF and the switch and Schottky capacitance at about 6.7 MHz, and the bench
  inductor's series loss (6.9 ohm, Q 20 at 100 kHz) barely damps it, so the steps fall to a few ns over the
  whole off-phase (about 0.3 us of simulated time a second of CPU through a burst). Not changed: it is the
  bench part's stated model; the benches keep the boost part of a run short, about 20 switch periods past
  the take-over.
- **A node named like a port is that port.** Inside corner_detect the sf flag pump's output was named `fs`,
  which SPICE (case-blind) joined to the port FS: the sf pump drove the fs flag. Fix: flag-pump outputs are
  fpt, fps, fpf.

## Main ring, drivers and pump

- **Rounded, skewed clocks ran the pump at a quarter of its ideal rate.** A 9-stage ring (15 kHz) with
  two-stage drivers of k=8 gave clocks of 70 mV with 40 us rising edges and the two phases only ~120
  degrees apart; VP reached 31 mV after 10 ms where ideal 100 mV square clocks at the same frequency gave
  220 mV. Causes: the driver's last stage must source the transfer charge itself, so its rising edge
  crept; and a k=3 tap buffer on one ring node made that stage 5x slower than the others, which skewed the
  taps. Fixes: 13-stage ring (about 12.9 kHz), tap buffers that start at k=1 and taper 4-4-4 to k=64,
  drivers k=16 -> k=64, transfer devices 400u, flying capacitors 10 pF, Cvp 150 pF. VP after 10 ms went
  31 mV -> 53 -> 60 -> 110 -> 197 -> 222 mV over these steps.
- **VP stalled just under the detect voltage.** With 18 stages the whole macro's VP crept to 0.631 V at
  100 ms in a cold start at tt (scratch run with the detector, pulse generator and a stand-in clamp), under
  the detector's 0.642 V: a diode-connected stage gains the coupled swing (about 72 mV) less the drop that
  balances forward charge against its reverse leakage at Vgs = 0 (about 35 mV), so Voc was near 0.7 V, and
  near it the pump's current fell to the 0.3-0.4 nA that the detector and the pulse generator's off header
  draw. Fix: 24 stages (and drivers), Voc near 0.95 V.

## Measurements

- **Power-up read as an event.** At power-up every node sits within a few mV of 0 V: in a cold-start record
  EN read above VP/2 at 0.5 ms, and in a race record the tt flag read above VL/2 at 21 us, long before any
  latch set. Fix: EN counts as risen only while VP > 0.3 V, and a flag as latched only while VL > 0.05 V
  (the race's latch sets near VL = 0.09 V at tt); each rule has a test with such a glitch.

## Corner race

- **All three flags latched while VL crept up.** The latch's keeper NMOS (0.15u/2u, meant to be weak) was
  30x stronger than the hold PMOS (0.15u/0.5u) at VL = 0.1 V, because a long NMOS is the strong device of
  this kit at low voltage; as VL rose over ms every QB was pulled low. Fix: keeper 0.15u/0.13u (14 pA),
  hold PMOS 1u/0.13u (0.2 nA): the reset state is the only one a slow VL ramp reaches.
- **The flag pumps could not charge VL.** With a 20 pF reservoir and 3.6 pF of switch gates on each flag,
  VL reached 0.1 V only after 10 ms. Fix: pti_inv switches scale with ks (about k/8), not k, so each flag
  carries about 0.5 pF, and VL's reservoir is 5 pF (first cut; now 1 pF, see the skewed-die note below).
- **A reverse-biased OR device drained VL.** The 10u diode-connected PMOS from VP to VL sat at Vgs = 0 while
  VP < VL and leaked more than the flag pumps delivered (VL followed VP). Fix: all four OR devices 1u/0.5u.
- **Buffers decided the race, not the rings' balance.** With a two-stage buffer between each race ring and
  its flag pump, the fs ring (3x PMOS) and its buffers drove the pump hardest and the fs flag latched at
  tt. A buffer restores the swing; what it passes on is its own drive. Fix: each ring's nodes drive their
  flag pump directly (ring devices m=4, 0.1 pF stages spread over four ring nodes: four 0.25 pF stages on
  one node gave 20 us edges and a pump that did not pump; 10u transfer devices cost a quarter of the
  coupling, now 2u).
- **The tt and fs rings tied at tt.** At 100 mV a 3x skew costs a ring little swing (Ion/Ioff is 22 at
  27 C), and the fs flag latched in one tt run. Fix (first cut): the sf and fs pumps feed F from stage 7,
  the tt pump from stage 8, so a skewed flag must win by about one stage's gain; its cost at sf and fs
  70 C is for the corner runs.
- **No flag latched from cold on sf and fs dies** (race bench, sims on c399ecf: no flag at sf and fs at 0,
  27 and 70 C; at fs the main ring swung 56 to 58 mV against 80). Cause: the eight-stage PMOS flag pumps of
  0.1 pF stalled near 0.15 V at 70 C, VL, fed from stage 6, stayed at 0.09 to 0.19 V, and VP, which would
  have fed VL, rose slowly because the uncompensated ring clocks the pump weakly. A flag must also stand at
  0.2 V or more: FS forced to 0.15 V on the charger without the race gave 84.9 mV of swing at fs 70 C but
  less VP than no flag (0.232 against 0.369 V at 16 ms; 0.2 V gave 89.1 mV and 0.535 V). Fix: race rings
  m=16 on twelve NMOS-diode stages of 0.4 pF (0.44 V into 400 pA at fs 70 C, where 0.1 pF stages gave 0.31
  V into 200 pA), VL ORed from each pump's top stage into 1 pF, and the latch and stop changes below.
- **The mend's first form: VL ORed from the top stage with the first cut's latch.** The three flag
  outputs rose close together and under the first cut's set thresholds, so no flag set on a skewed die.
  What changed next is in the notes below: F through its own diode into 20 fF, early stops on the other
  pumps' F, and the latch's set and hold on pb.
- **A set path of five devices was starved at VL 0.2 V.** With a 0.15u enable, no latch set below F 0.5 V
  at fs 0 C, fs 27 C, sf 70 C and ss 0 C (slow F ramps at fixed VL). Fix: enable 1u/0.13u; set thresholds
  at VL 0.2 V then 0.16 V (fs 70 C) to 0.34 V (sf 0 C).
- **A set latch's output NMOS drained VL.** One 0.15u/0.5u leaked 0.72 nA at fs 70 C and 2.5 nA at ff 70 C
  once set (VL 0.25 V), more than the flag pump gives. Fix: two in series (0.34 and 1.15 nA); two of
  0.15u/0.13u let every latch set at fs 70 C with VL near 0.1 V.
- **VL sat under VP through a small VP OR.** At fs 0 C a 2u/0.5u OR left VL 76 mV under VP (0.22 against
  0.30 V) and no flag set. Fix: 8u/0.5u, two fingers.
- **The winning fs ring kept running.** With stop devices of m=1 the fs ring still swung 38 mV at fs 0 C
  after the hand-over, against its threefold pull-up. Fix: the fs ring's stop devices m=3; the race at
  fs_hot, fs 27 C and fs 0 C then latched FS with 91.2, 92.7 and 93.1 mV of main-ring swing (sims on a
  worktree of this cell).

## Detector (first cut)

- **Narrow diodes spread Vdet from 0.39 to 0.85 V across corners**: narrow-width threshold shifts do not
  cancel in the diode stack. Fix: every core finger 1 um wide.
- **A long cut-off device lost the release at 0 C**: its gate-to-drain tunnelling current made the stack
  climb with VP. Fix: cut-off device L = 0.5 um.
- **A soft seven-diode stack followed the hysteresis switch's leakage** (Vdet 0.45 V at fs). Fix: three
  diodes plus one long one, and a stacked switch.
- **The detector held VP at 0.66 V at 70 C (design review R6)**: with the hysteresis taken from the second
  inverter, the comparator output sat mid-rail and that inverter's crowbar current (34 nA) took the pump's
  surplus. Fix: the feedback is taken straight from the comparator output, early and regenerative.
- **It fired at 0.31 V on fast ramps at ss 0 C**: the core node lagged VP. Fix: more cut-off current and a
  15 fF MIM on that node; it still fires early (0.55 V) above about 40 V/s, against a pump that rises 10 to
  20 V/s there.
- **'Timestep too small' in 1 to 3% of runs** at the regenerative edge, from the PSP gate-current model.
  Fix: a 3 us step cap, 1 fF on the stacked switches' middle node, and reltol 1e-4 in the detect bench.

## Clamp (first cut)

- **The stack is PTAT**: VP reached 1.32 V at ss 70 C against a 3.5 V, 2 Mohm pump model. Fix: shorter
  diodes (1u/12u): 1.28 V there.
- **A high-ohmic resistor cannot pull the shunt gate down**: following VP 1:1 with under 0.1 nA at the knee
  needs about 1 Gohm, some 370 mm of 0.5 um rhigh. Fix: a PMOS at Vgs = 0 as the pull-down.

## Pulse generator (first cut)

- **A plain RC ring's on-time moved 2x with VDDP**: the RC nodes never swung rail to rail. Fix: each timed
  node starts from its rail and the on-time is one falling plus one rising crossing read by identical
  stages, so their trip-point shifts partly cancel.
- **Repeated switch pulses at 0.8 V**: slow ring edges and VDDP bounce from the switch's gate charge. Fix:
  0.1 Mohm limits the GB edge current; heavy loads moved off slow nodes.
- **Up to 140 pC of crossover charge a pulse at 1.2 V**: resistors on both sides of the readers made them
  dividers with slow outputs. Fix: one series resistor in the source of the slow readers only.
- **A plain cross-coupled selector has a dead zone** while |VOUT - VPH| is under a PMOS threshold, most of
  the first burst, and VDDP collapsed there. Fix: a clocked comparator and a NAND latch drive the main
  pair; a small plain pair stays for power-up.
- **The comparator picked VOUT at ss 0 C** (up to 72 pC a pulse lost into VOUT): its nodes drove the large
  selector gates, whose charge biased the decision. Fix: the comparator drives the latch, the latch the gates.
- **rhigh alone gave a 2.3x on-time spread** between ss_cold and ff_hot. Fix: half rppd, half rhigh.
- **The bench's sharp output-clamp diode (n = 0.1) became a short at 70 C** with ngspice's temperature
  scaling, and later stopped transients. Fix: an ordinary diode (n = 1) into vclamp - 0.6 V, with
  temperature scaling off.

## Charger re-plan (start-up at ss_cold)

The first cut's charger (13-stage ring, 24 drivers of k=16/64, 24 stages of 10 pF with 400u/0.13u
diode-connected PMOS, Cvp 150 pF) gives VP 0.097 V after 120 ms at ss_cold from cold (scratch run of
the charger with the race and the detector, 0.45 kHz ring), about 1.7 s to the detect voltage by its
charging curve. The row asks for 100 ms. Three attempts were made; each is a scratch netlist of the
charger with its race, run from every node at 0 V at tt and ss_cold.

- **Attempt 1: seven-stage ring, 12 stages of 20 pF with NMOS 100u/2u.** A long-L NMOS sits at the
  reverse short-channel peak, the lowest threshold of the lv devices, and with ideal 90 mV clocks it gave
  twice the ss_cold current of the 400u PMOS at a tenth of the width. In the charger it did not: with the
  first-cut drivers (k=16/64) the clocks swung 54 to 77 mV instead of 93 mV, because a transfer device
  that conducts in both phases holds the top plate and the driver then swings the whole 20 pF. VP reached
  0.133 V at 6 ms (tt) and 0.116 V at 120 ms (ss_cold); with drivers of k=32/128, 0.199 V and 0.153 V.
  Bound by the stage gain: each stage kept about 20 mV of its clock.
- **Attempt 2: 16 stages of 15 pF with NMOS 10u to 200u / 2u.** Narrower devices leak back less in the
  off phase: 20u gave 0.236 V and 50u 0.200 V at 150 ms (ss_cold), 200u only 0.123 V, and at tt 200u
  stalled VP at 0.16 V. At tt the 50u ladder stalled at 0.637 V after 60 ms (Voc about 0.67 V), under the
  detector's 0.650 V: the macro would never fire at tt. Bound by the stage gain (about 36 mV at tt),
  which left too little open-circuit voltage for 16 stages.
- **Attempt 3 (kept): the first cut's 13-stage ring, 20 stages of 10 pF with NMOS 20u/2u, drivers
  k=32/128.** The 13-stage ring's taps swing 93 mV against 86 mV for seven stages, which the pump values
  more than the seven-stage ring's speed (VP 0.463 V against 0.427 V at 18 ms, tt, same pump). VP
  reaches 0.60 V at 30.0 ms and 0.643 V at 36 ms at tt (first cut: 58.5 ms to 0.60 V) and 0.211 V at
  150 ms at ss_cold (first cut 0.097 V at 120 ms). Input charge at tt 24.5 nC in 60 ms (0.41 uA).
- **A gate-boosted ladder was studied and not built.** With ideal clocks, a Dickson ladder whose NMOS
  transfer gates are driven by a separate 0.25 V clock through 0.25 pF (DC-restored to the node below by
  a small diode) reached 0.566 V in 82 cycles at ss_cold (8 stages of 30 pF), where the same ladder with
  90 mV gate clocks reached 0.34 V in 100 cycles. The gate clock needs a rail above VIN: a capacitive
  doubler made of VIN-level switches gave 0.11 V of swing instead of 0.18 V (scratch, tt), because its own
  switches have the same on/off ratio as the ladder's.

The term that binds is the stage gain g at VIN-level clocks. A transfer device gated from the ladder (a
diode, or a gate on a neighbouring node) has an on/off ratio of exp((a - g) / n Vt), with a the clock
swing (at most VIN, about 90 mV): a stage gain near 35 to 40 mV leaves a ratio of 4 to 6, and the
reverse charge eats the rest. With g = 36 mV, N = 20 and C = 10 pF the Dickson time constant is
N (Cvp / C + N / 3) = 333 cycles for Cvp = 100 pF, and reaching 0.566 V takes about 1.3 time constants:
about 430 cycles, a second at the 0.44 kHz ring of ss_cold, against 85 ms. The ss_cold cold start on
transistors is a make target; its result and the budget are in the budget note.

## Bench lengths

- **The race bench ran to its cap once the race rings stopped late.** The stop on the last race-ring edge
  set the end to 380 cycles past it on every pass while the end was still above the cap of 900, so a stop
  after about cycle 520 pushed the end on for ever. Fix: the stop is taken once.
- **A capacitor counter of ring edges undercounted.** A bench B-source that integrated the clipped
  derivative of a ring node into 1e-18 F counted 14.8 edges in 5 ms at tt where the ring made 62 (gear
  integration of a one-step current pulse). Fix: the benches count rising edges of the saved ring node in
  the control language and stop on a bench node that follows time (a stop on time sets a breakpoint).
- **The period pre-run never ended at fs_hot.** The race bench's pre-run waited for ring node n0 to pass
  30% and 70% of VIN, but the uncompensated ring at fs_hot (flags low) never swings above 70%, so the
  run spent its minutes there (CI run of 361421d). Fix: every bench counts on n0 less n1, over twice
  VIN, which crosses one half twice a cycle whatever the stages' common level, with stops at 40% and 60%.
- **A step bound of a twentieth of the ring period stopped the ss_cold runs.** The race and ring benches
  at ss_cold ('timestep too small' at VIN at 2.7 ms, and an aborted ring run) ran with a 110 us bound; a
  fiftieth (44 us) and a hundredth both ran 30 ms through. Fix: every bench bounds the step at a
  twentieth of the period measured over its first cycles (4 us at tt, as before) and at 40 us.
- **The detector did not fire on the fire bench's 50 V/s ramp at ss_cold**, and on a ramp that first
  jumped to 0.3 V in 2 ms (150 V/s) it fired at 0.30 V there (coldstart runs at ss_cold, signoff sim).
  Fix: the detect and release voltages of the fire and coldstart benches come from a 5 V/s ramp from
  0 V (0.95 V at 190 ms, back to 0.3 V at 328 ms).
- **The fire bench fired from its own preset.** In the CI run of 361421d the macro's EN rose within
  0.2 us of the TEG step at every corner, during the bench's period pre-run, and ngspice then stopped in
  the burst at tt, ss_cold and fs_hot. Cause: the detector ramp had been slowed to 5 V/s (190 ms to 0.95 V),
  but the run that settles the bench's second detector at the preset still lasted 14 ms, so that detector
  settled at 45 mV and the macro's detector was preset from that state (output high) with VP at 0.6 V.
  Fix: the settling run ramps the second detector to the preset at 25 V/s over 24 ms and holds it 6 ms,
  and the deck ends with no figure when that detector's EN is high at the end; the period pre-run stops
  on EN too. With the fix the fire bench met fire_300_cycles at tt (221 cycles, with the first cut's
  pulse generator, in a signoff sim).
- **The time-step pacer crawled wherever the detector sat near its trip.** The pacer of the race,
  fire and coldstart benches forced a time point every 25 or 50 ns while the detector's comparator output
  or a buffer was mid-swing with VP above 0.45 V. At ss_cold that output rests mid-rail for hundreds of
  ring cycles on the way to Vdet, and from the fire bench's preset it rests there from the start, so the
  race at ss_cold reached its 45 minutes at 0.59 s, the ss_cold cold start was stopped by hand before
  EN, and the fire bench at ss_cold ran out of its minutes (CI run of 361421d). Fix: the pacer also
  needs the node to move, faster than 0.1 mV/us for a point every 250 ns and faster than 1 mV/us for
  the fine rate (slopes from ddt probes). In signoff sims with a first form of it (the fine rate above
  1 mV/us only) the race at ss_cold met race_start in 5.5 minutes and the ss_cold cold start reached EN
  at ring cycle 331.
- **A flag latch's edge stopped the fire bench once the pacer stood still.** With the slope-gated pacer
  the fire bench at tt stopped at 2.7 ms with 'timestep too small' at the Schottky's inner node, on the
  regenerative edge of the tt flag (which the level-gated pacer had covered by chance). Fix: the fire and
  coldstart pacers also run while a corner flag moves faster than 0.1 mV/us; fire then met
  fire_300_cycles at tt (225.6 cycles).
- **The clamp bench drifted at ss_cold once one driver a phase drove the pump.** At the configuration's
  reltol 1e-3, VP fell from its 1.3 V preset to 0.89 V within 40 ring cycles at 300 mV and the run then
  stopped with 'timestep too small' at VIN (CI run of 30916b3), where the twenty-driver charger had
  settled at 1.099 V. The same deck at reltol 1e-4 settles at 1.102 V (ripple 30.6 mV, signoff sim). Fix:
  the clamp bench runs at reltol 1e-4.
- **The clamp bench's leak run stopped at ff_hot at reltol 1e-4** ('timestep too small' at VIN at 2.6 ms
  with the TEG off, CI run of fd269f8), so that corner gave no figure. Fix: that run bounds its step at
  5 us instead of 20 us; the leak is 3.59 nA at 0.8 V as before.

## Still open

- **The pump cannot hold VP near Vdet at 70 C.** In the fire bench of the CI run of 1f05052, VP preset to 30
  mV below the detect voltage fell instead of rising: ff_hot 0.707 to 0.331 V in 1.3 ms, sf_hot 0.714 to
  0.124 V in 5.9 ms (no flag latched), fs_hot 0.676 to 0.633 V in 8.3 ms. The diode-connected ladder's
  reverse leakage and the loads on VP outgrow its forward charge at 70 C (first cut).
- **The start-up at ss_cold** is bound by the stage gain (above); the row stays open.
- **The fire bench stops at quiet moments at 70 C.** At ff_hot and sf_hot the fire bench stops with
  'timestep too small' at the Schottky's inner node (d.xdut.xpg.xd1.dmain) at 0.47 and 0.87 ms, with
  EN low, VOUT near 50 mV and every node of the pulse generator steady (a run that saved every node,
  sf_hot). It stops the same way with the pacer off, with reltol 1e-4 (ff_hot) and at a 0.16 us step.
  In those runs VP fell from its preset at Vdet - 30 mV (0.71 to 0.48 V at sf_hot, 0.60 to 0.54 V at
  ff_hot), so the pump does not hold VP there (see the first item) and the row would miss anyway. Cause
  not found. In the CI run of d500080, on the mended race, neither stopped: both ran their 330 cycles
  with VP falling and EN low.
- **A pulse generator of a fifth of the charge a pulse does not run in the macro.** A candidate cell
  (360u/0.3u switch, rhigh-timed ring; 0.61 to 1.01 pC a pulse at VDDP 0.35 to 0.5 V at tt, on-time
  6.1 to 11.2 us at tt and ss_cold in its own bench at reltol 1e-4) stops every macro bench at its first
  turn-off with 'timestep too small' at the Schottky's inner node at the configuration's reltol 1e-3,
  also with a 10 ns step bound (pulse_gen bench at reltol 1e-3, coldstart and fire at tt). The first
  cut's generator runs there. The candidate is not in the product. At 0.8 V it still draws 2.1 pC at tt
  and 1.7 pC at ss_cold in its own bench: the switch gate (0.77 pC) and the three rhigh-timed nodes
  (0.60 pC, each resistor's own 0.24 pF swung once a cycle) already exceed 1.2 pC there. A ring on its own
  rail near 0.5 V, fed from the gate charge at each turn-off, halved that in a scratch deck with ideal
  regulator and level shifters (1.03 pC at 0.8 V, tt); it is not built.
- **From the fire bench's preset at tt the take-over misses by 0.1 mV.** In the CI run of d500080 EN rose
  at 5.12 ms (63.8 ring cycles), with VOUT at 0.029 V. Seven pulses brought VOUT past VP at 5.21 ms with
  VP at 0.4443 V, and VOUT dipped to 0.4442 V, under the 0.4443 V release, just after the crossing. In a
  sim of the fire bench on c399ecf, before the race was mended, EN came at 18.15 ms with VOUT at 0.031 V,
  and the same seven pulses crossed at VP 0.4456 V with VOUT's least value 0.4453 V. The burst has about
  1 mV of margin at tt (R15, the charge a pulse); the cold start at tt keeps the rule. Not fixed.
- **The take-over does not yet persist for 15 ms.** make persistence at tt (fire bench held 15 ms past the
  crossing, the tree of fd269f8) took VOUT past VP at 18.23 ms and ran 20 switch pulses with VOUT rising to
  1.14 V, but EN fell at 18.476 ms with VP at 0.443 V, about the release voltage, and ngspice stopped 4 us
  later ('timestep too small' at the Schottky's inner node). The burst leaves VP at the release voltage and
  the detector still reads VP, so it can release while VOUT is high; that cause is read from the run, not
  tested. Not fixed.
- **The fire bench's preset sits only 7 mV under the detector's trip at ss_cold.** Read on the bench's
  5 V/s ramp, the ss_cold detector gives 0.608 V, but EN rose at 0.585 V on the pump's slow rise in the
  cold start, so from the preset at Vdet - 30 mV EN rose at cycle 19, before any flag latched (CI run of
  fd269f8). A 0.5 V/s ramp reads 0.586 V at ss_cold and 0.641 V at tt (signoff sim), but it did not help:
  EN at ss_cold still rose before a flag, at cycle 33, since from 30 mV under the trip the pump gets there
  faster than the race at ss_cold latches; and its release voltage at tt, 0.4475 V against 0.4443 V on
  the 5 V/s ramp, put the crossing's VOUT (0.4454 V) under release, so take-over failed its rule at tt.
  The burst has no margin there (design review R15). Not changed: the bench keeps the 5 V/s ramp.
