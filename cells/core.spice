* core: the block that is drawn (architecture, 'Layout'): the main ring and the corner race.
* Ports: VDD (TEG side), VSS, VP (pump output, for the race's hand-over and VL), SF, FS (latched flags, outputs
* to the clock drivers' aux switches), P, PB (the ring's buffered taps, to the clock drivers).
.subckt core VDD VSS VP SF FS P PB
xring VDD VSS SF FS P PB main_ring
xrace VDD VSS VP SF FS corner_detect
.ends core
