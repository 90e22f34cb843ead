* main_ring: the start-up oscillator, an odd ring of process-tolerant inverters, with two buffered taps.
* Ports: VDD VSS SF FS P PB. P and PB are taps at n0 and n12, 166 degrees apart in a 13-stage ring (the
* nearest to antiphase that the ring offers), each behind the same two-stage buffer, so both ring nodes carry
* the same extra load.
* 13 stages: about 3 us a stage at 100 mV tt (45 fF node, 0.85 nA): 12.2 kHz in the ring bench (tt, CI run), so that the clock
* drivers' 8..12 us edges stay a small part of the 48 us half period (a 9-stage ring at 15 kHz gave clocks so
* rounded and skewed that the pump ran at a quarter of its ideal rate). More than the architecture's 7 to 11.
.subckt main_ring VDD VSS SF FS P PB
x1 n0 n1 VDD VSS SF FS pti_inv k=1
x2 n1 n2 VDD VSS SF FS pti_inv k=1
x3 n2 n3 VDD VSS SF FS pti_inv k=1
x4 n3 n4 VDD VSS SF FS pti_inv k=1
x5 n4 n5 VDD VSS SF FS pti_inv k=1
x6 n5 n6 VDD VSS SF FS pti_inv k=1
x7 n6 n7 VDD VSS SF FS pti_inv k=1
x8 n7 n8 VDD VSS SF FS pti_inv k=1
x9 n8 n9 VDD VSS SF FS pti_inv k=1
x10 n9 n10 VDD VSS SF FS pti_inv k=1
x11 n10 n11 VDD VSS SF FS pti_inv k=1
x12 n11 n12 VDD VSS SF FS pti_inv k=1
x13 n12 n0 VDD VSS SF FS pti_inv k=1
* tap buffers, taper 4-3-3: the first (k=1) doubles a ring node's load, no more (a k=3 first stage made that
* one stage 5x slower than the others and skewed the taps); the last (k=64, 54 nA at 100 mV tt) drives the
* twelve clock-driver inputs of its phase (12 x k=16 = 192 cell inputs, about 8.6 pF) with edges near 8 us
xb1 n0 ta1 VDD VSS SF FS pti_inv k=1
xb2 ta1 ta2 VDD VSS SF FS pti_inv k=4
xb3 ta2 ta3 VDD VSS SF FS pti_inv k=16 ks=2
xb4 ta3 P VDD VSS SF FS pti_inv k=64 ks=8
xb5 n12 tb1 VDD VSS SF FS pti_inv k=1
xb6 tb1 tb2 VDD VSS SF FS pti_inv k=4
xb7 tb2 tb3 VDD VSS SF FS pti_inv k=16 ks=2
xb8 tb3 PB VDD VSS SF FS pti_inv k=64 ks=8
* estimated ring wiring, 2 fF a node until drawn
cw0 n0 VSS 2f
cw1 n1 VSS 2f
cw2 n2 VSS 2f
cw3 n3 VSS 2f
cw4 n4 VSS 2f
cw5 n5 VSS 2f
cw6 n6 VSS 2f
cw7 n7 VSS 2f
cw8 n8 VSS 2f
cw9 n9 VSS 2f
cw10 n10 VSS 2f
cw11 n11 VSS 2f
cw12 n12 VSS 2f
.ends main_ring
