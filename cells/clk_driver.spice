* clk_driver: tapered process-tolerant clock driver for one pump stage.
* Ports: A (from the ring tap P or PB), CK (to the stage's flying capacitor), VDD VSS SF FS.
* Sized for the charge a stage passes, not for a full swing of its 5 pF: near Vdet the pump delivers a few nA,
* i.e. about 0.2 pC a cycle per stage at 20 kHz, and the top plate's own parasitic (transfer devices, about
* 0.5 pF) is what the driver swings. A stage's transfer device conducts for about half a period, so the driver
* must source twice the pump's output current, about 8 nA near Vdet, and do it in a small part of the half
* period: the last stage is k=32 (27 nA at 100 mV tt; k=16 gave 40 us rising edges, the transfer charge
* itself slowing the edge). Two stages, taper 4: the first (k=16) loads the tap with 0.7 pF.
.subckt clk_driver A CK VDD VSS SF FS
x1 A m VDD VSS SF FS pti_inv k=16 ks=2
x2 m CK VDD VSS SF FS pti_inv k=64 ks=8
.ends clk_driver
