* Cold-start macro
.subckt hoard_ember VIN LX VOUT VSS
xchg VIN VSS VP SF FS charger
xdet VP EN VSS detector
xpg VP EN LX VOUT VSS pulse_gen
* wire load estimate of EN until drawn, 10 fF
cwen EN VSS 10f
.ends hoard_ember
