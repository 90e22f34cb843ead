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
- **The Schottky's inner node stops the transient.** schottky_nbl1 puts its diode behind 34 ohm (40 units)
  on a node with femtofarads of its own; when it starts to conduct, ngspice at reltol 1e-3 ends with
  'timestep too small' (pulse generator bench, fire bench). Fix: chgtol=1e-15 in the configuration's spice
  options (abstol=1e-10 also passed, but 100 pA of current tolerance is too coarse for nA circuits).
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
  carries about 0.5 pF, and VL's reservoir is 5 pF.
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
