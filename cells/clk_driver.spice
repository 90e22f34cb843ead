* Pump-stage clock driver
.subckt clk_driver A CK VDD VSS SF FS
* Size the driver for the charge a stage passes, not for a full swing of its flying capacitor. What it
* swings is the top plate's own parasitic and the transferred charge.
* k=32, taper 4, loads the tap with 1.4 pF (ten drivers a tap)
x1 A m VDD VSS SF FS pti_inv k=32 ks=4
* k=128, 108 nA at 100 mV tt
* k=64 left the clock at 80 mV of a 93 mV tap with the 20-stage NMOS ladder, and VP rose 30% slower
x2 m CK VDD VSS SF FS pti_inv k=128 ks=16
.ends clk_driver
