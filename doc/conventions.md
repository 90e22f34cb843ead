# Design conventions

How cells and benches are written in hoard-ember, and the traps of the kit met here.

## Cells
- One block a file under cells/, a hand-written SPICE subcircuit on the IHP SG13G2 kit: sg13_lv_nmos and
  sg13_lv_pmos (PSP, subcircuit pins d g s b), cap_cmim (PLUS MINUS), rppd and rhigh (1 2 bn), the kit's
  diodes and schottky_nbl1 (A C S). No ideal source, switch, delay, controlled source or amplifier inside or
  between the blocks.
- Every device has the reason for its size in a comment beside it.
- A MOS finger is at most 10 um wide (the model's range; wider fingers give wrong currents without a
  warning): wide devices are written with ng fingers of at most 5 um.
- The kit's MOS subcircuits compute junction areas and perimeters (as, ad, ps, pd) from w and ng when they
  are not given; the cells leave them so. Long nets carry estimated wire loads as small capacitors, marked
  as estimates, until the block is drawn.
- SPICE is case-blind: an inner node never shares a name with a port (fs and FS are one node).

## Benches
- Plain ngspice decks under benches/, run by `signoff`, which prepends the corner's models, `.temp`,
  `.param vdd=...`, the corner parameters (rteg, lind, qind, fqind, cout, rload, vclamp) and the leaf cells
  listed in signoff/hoard_ember.toml. A deck loads no model itself; it includes the levels above the leaf
  cells with `.include $ROOT/cells/NAME.spice` and the bench parts with `.include $ROOT/benches/parts.spice`.
- Bench parts (TEG, inductor, output network) are models of what sits outside the IP; signals and supplies
  reach a block through a real source impedance with real edges, and each block is loaded by its next stage.
- Every bench starts from a transient with the supplies rising (`tran ... uic`, the TEG stepping with a
  10 us edge), never from an operating point: a failed operating point silently becomes a transient one.
- Give tran a print step of 10 ns or less (`tran 10n 100m 0 4u uic`). The first step is a tenth of it,
  and a first step that fails Newton ends the run, because ngspice retries from the diverged iterate and
  the kit's PSP models never recover (doc/failures.md).
- A deck with the boost adds the time-step pacer of the fire and coldstart benches: an XSPICE oscillator
  forces a time point every 25 ns while EN is up and while a detector node or a corner flag moves fast
  (over 1 mV/us, slopes from ddt probes), and every 250 ns while one moves over 0.1 mV/us. A deck in
  which VP only passes the detect voltage (race) paces on the detector's nodes alone. A pacer on a node's
  level, without its slope, crawls wherever the detector rests mid-rail. Such a deck sets `xtrtol=7`,
  since ngspice otherwise drops trtol to 1 for the whole run.
- Runs end on a condition or a count (`stop when`, ring cycles, switch pulses), never on a fixed time
  that fits one corner only. A deck first measures the main ring's period over its first cycles (stops on
  n0n, ring node n0 less n1 over twice VIN, about 0.5, which crosses 0.5 twice a cycle whatever the
  stages' common level), bounds the step at a twentieth of it and at 40 us, then runs in steps of
  tens of cycles, counting rising edges of the saved n0n in the control language; it stops on a bench node
  tclk that follows time, because a stop on time itself sets a breakpoint. A vector made by `let` before a
  tran lives in that run's plot, so a value carried to a later run goes through `set NAME = "$&vector"`.
- One thread per ngspice run (`set num_threads=1`); only the vectors a bench needs are saved.
- Figures are printed as `name = number` (.meas, echo) or by the bench's post script (`python3 -m
  hoard.post BENCH`, which reads the deck's wrdata file). A failed .meas keeps its old value: a name is never
  reused after a measurement that may fail.
- While designing, one bench at one corner: `make sim BENCH=ring CORNER=tt` (signoff sim).

## Style and language
Everything in the project is in English. Figures in the docs name the run that made them and say whether
they come from the model, the schematic or an extracted layout.
