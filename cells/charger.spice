* Charger: core, drivers, pump and clamp
.subckt charger VIN VSS VP SF FS
xcore VIN VSS VP SF FS P PB core

* clock drivers, odd stages on P, even on PB
xdrv1 P CK1 VIN VSS SF FS clk_driver
xdrv2 PB CK2 VIN VSS SF FS clk_driver
xdrv3 P CK3 VIN VSS SF FS clk_driver
xdrv4 PB CK4 VIN VSS SF FS clk_driver
xdrv5 P CK5 VIN VSS SF FS clk_driver
xdrv6 PB CK6 VIN VSS SF FS clk_driver
xdrv7 P CK7 VIN VSS SF FS clk_driver
xdrv8 PB CK8 VIN VSS SF FS clk_driver
xdrv9 P CK9 VIN VSS SF FS clk_driver
xdrv10 PB CK10 VIN VSS SF FS clk_driver
xdrv11 P CK11 VIN VSS SF FS clk_driver
xdrv12 PB CK12 VIN VSS SF FS clk_driver
xdrv13 P CK13 VIN VSS SF FS clk_driver
xdrv14 PB CK14 VIN VSS SF FS clk_driver
xdrv15 P CK15 VIN VSS SF FS clk_driver
xdrv16 PB CK16 VIN VSS SF FS clk_driver
xdrv17 P CK17 VIN VSS SF FS clk_driver
xdrv18 PB CK18 VIN VSS SF FS clk_driver
xdrv19 P CK19 VIN VSS SF FS clk_driver
xdrv20 PB CK20 VIN VSS SF FS clk_driver

* pump and clamp on VP
xpump VIN VP VSS CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CK16 CK17 CK18 CK19 CK20 pump
xclamp VP VSS clamp

* wire load estimates until drawn, taps 20 fF, VP 50 fF, stage clocks 20 fF
cwp P VSS 20f
cwpb PB VSS 20f
cwvp VP VSS 50f
cwck1 CK1 VSS 20f
cwck2 CK2 VSS 20f
cwck3 CK3 VSS 20f
cwck4 CK4 VSS 20f
cwck5 CK5 VSS 20f
cwck6 CK6 VSS 20f
cwck7 CK7 VSS 20f
cwck8 CK8 VSS 20f
cwck9 CK9 VSS 20f
cwck10 CK10 VSS 20f
cwck11 CK11 VSS 20f
cwck12 CK12 VSS 20f
cwck13 CK13 VSS 20f
cwck14 CK14 VSS 20f
cwck15 CK15 VSS 20f
cwck16 CK16 VSS 20f
cwck17 CK17 VSS 20f
cwck18 CK18 VSS 20f
cwck19 CK19 VSS 20f
cwck20 CK20 VSS 20f
.ends charger
