* hoard_ember: the cold-start macro.
* Ports: VIN (from the TEG, 70..300 mV behind 5..27 ohm), LX (boost switch node; the inductor runs from VIN to
* LX off-chip), VOUT (boost output, with the output capacitor and load off-chip), VSS.
* Blocks: the charger (core, clock drivers, pump, clamp), the level detector, and the pulse generator with the
* boost switch and the Schottky rectifier. Nothing but the blocks' own devices sits between them.
.subckt hoard_ember VIN LX VOUT VSS
xchg VIN VSS VP SF FS charger
xdet VP EN VSS detector
xpg VP EN LX VOUT VSS pulse_gen
* estimated wire load of EN until drawn, 10 fF
cwen EN VSS 10f
.ends hoard_ember
