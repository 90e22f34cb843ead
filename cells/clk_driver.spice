* Pump clock driver
.subckt clk_driver A CK VDD VSS SF FS stages=10
* Size the driver for the charge a stage passes, not for a full swing of its flying capacitor. What it
* swings is the top plate's own parasitic and the transferred charge. Sizes below are per stage driven.
* k=32 a stage, taper 4, loads the tap with 1.4 pF for ten stages
x1 A m VDD VSS SF FS pti_inv k={32*stages} ks={4*stages}
* k=128 a stage, 108 nA a stage at 100 mV tt
* k=64 left the clock at 80 mV of a 93 mV tap with the 20-stage NMOS ladder, and VP rose 30% slower
x2 m CK VDD VSS SF FS pti_inv k={128*stages} ks={16*stages}
.ends clk_driver
