* Charger: core, drivers, pump and clamp
.subckt charger VIN VSS VP SF FS
xcore VIN VSS VP SF FS P PB core

* clock drivers, one a phase
* Each drives the bottom plates of ten stages on one clock line.
xdrva P CK VIN VSS SF FS clk_driver stages=10
xdrvb PB CKB VIN VSS SF FS clk_driver stages=10

* pump and clamp on VP
xpump VIN VP VSS CK CKB pump
xclamp VP VSS clamp

* wire load estimates until drawn, taps 20 fF, VP 50 fF, clock lines 200 fF
cwp P VSS 20f
cwpb PB VSS 20f
cwvp VP VSS 50f
cwck CK VSS 200f
cwckb CKB VSS 200f
.ends charger
