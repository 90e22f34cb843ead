* Main ring with buffered taps
.subckt main_ring VDD VSS SF FS P PB
* ring, 13 stages of k=1
* about 3 us a stage at 100 mV tt (45 fF, 0.85 nA), 12.2 kHz in the ring bench (tt, CI run)
* 13 stages keep the drivers' 8..12 us edges a small part of the half period. A 9-stage ring (15 kHz)
* rounded and skewed the clocks, and the pump ran at a quarter of its ideal rate.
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

* tap P at n0
* k=1 first, doubles a ring node's load, no more (k=3 slowed its stage 5x and skewed the taps)
xb1 n0 ta1 VDD VSS SF FS pti_inv k=1
* taper 4
xb2 ta1 ta2 VDD VSS SF FS pti_inv k=4
xb3 ta2 ta3 VDD VSS SF FS pti_inv k=16 ks=2
* k=64, 54 nA at 100 mV tt, drives 12 driver inputs of k=16 (8.6 pF) with edges near 8 us
xb4 ta3 P VDD VSS SF FS pti_inv k=64 ks=8

* tap PB at n12, as tap P
* 166 degrees from n0, the nearest to antiphase, and the same load on both ring nodes
xb5 n12 tb1 VDD VSS SF FS pti_inv k=1
xb6 tb1 tb2 VDD VSS SF FS pti_inv k=4
xb7 tb2 tb3 VDD VSS SF FS pti_inv k=16 ks=2
xb8 tb3 PB VDD VSS SF FS pti_inv k=64 ks=8

* wiring estimate until drawn, 2 fF a node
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
