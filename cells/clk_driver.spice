* Pump-stage clock driver
.subckt clk_driver A CK VDD VSS SF FS
* Size the driver for the charge a stage passes, not for a full swing of its flying capacitor. What it
* swings is the top plate's own parasitic, about 0.5 pF of transfer devices.
* k=16, taper 4, loads the tap with 0.7 pF
x1 A m VDD VSS SF FS pti_inv k=16 ks=2
* k=64, 54 nA at 100 mV tt, twice the pump current (about 8 nA near Vdet) in a small part of the half period
* k=16 gave 40 us rising edges, the transfer charge slowing the edge
x2 m CK VDD VSS SF FS pti_inv k=64 ks=8
.ends clk_driver
