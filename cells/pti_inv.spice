* pti_inv: process-tolerant inverter (main ring cell and clock-driver stage).
* Ports: A (in), Y (out), VDD, VSS, SF, FS (latched corner flags on the flag rail VL, 0 V or 0.35..1.3 V).
* Cell after the process-tolerant inverter of Dezyani et al., "A 60 mV Input Voltage, Process Tolerant Start-Up
* System for Thermoelectric Energy Harvesting" (IEEE TCAS-I, 2018), section III-A: main inverter M1/M2; an aux
* pull-down M3 switched in by SF and an aux pull-up M4 switched in by FS, each behind an input switch (gate path)
* and an output switch (drain path). Flags low: the aux gates float down through the switches' n+ junctions, the
* output switches are off, and the aux branches carry no current.
* Parameter k scales the inverter and aux devices by m=k (clock-driver stages use k > 1); k=1 is the ring cell.
* Parameter ks scales the four switches: a switch of m=1 passes 220 nA at 50 mV and Vgs 0.35 V (sf 70 C), so a
* stage needs ks of about k/8, not k; every switch gate hangs on SF or FS, whose rail VL is charged by the race's
* flag pumps, so switch area is kept to what the aux current needs.
* Sizes from subthreshold currents of the kit's PSP models at |Vgs| = |Vds| = 100 mV, per um of width:
*   NMOS L=1u: 2.82 nA tt27, 0.145 nA ss0, 46.6 nA ff70, 6.23 nA sf70, 24.5 nA fs70
*   PMOS L=0.25u: 0.123 nA tt27, 4.5 pA ss0, 3.37 nA ff70, 1.61 nA sf70, 0.357 nA fs70
* so a 0.3u NMOS balances a 7u PMOS at tt (0.85 nA each). Against tt, the pull-down is 5.9x weaker at sf 70 C
* and 3.0x stronger at fs 70 C; ss 0 C and ff 70 C move both sides within 1.7x.
* L: NMOS 1u sits on the reverse-short-channel peak (strongest per um and 19x tt-to-ss0 spread, against 79x at
* 0.13u); PMOS 0.25u trades 28x spread (0.5u: 23x, 0.13u: 71x) for half the gate area of 0.5u.
* Junction areas and perimeters: the kit's sg13_lv_* subcircuits compute as/ad/ps/pd from w and ng when they are
* not given (left so here). Fingers are at most 3.5u wide: the kit's model is not valid past 10u a finger.
.subckt pti_inv A Y VDD VSS SF FS k=1 ks=1
* main inverter: balanced at tt, 0.85 nA each side at 100 mV
xm1 Y A VSS VSS sg13_lv_nmos w=0.3u l=1u m={k}
xm2 Y A VDD VDD sg13_lv_pmos w=7u l=0.25u ng=2 m={k}
* aux pull-down for sf: 4x M1, so pull-down/pull-up at sf 70 C goes from 1/5.9 to 5/5.9 of its tt ratio
xm3 y3 a3 VSS VSS sg13_lv_nmos w=1.2u l=1u m={k}
* aux pull-up for fs: 2x M2, so the fs 70 C skew of 3.0x becomes 1.0x
xm4 y4 a4 VDD VDD sg13_lv_pmos w=14u l=0.25u ng=4 m={k}
* switches: small NMOS gated by the flags (0.35..1.3 V). L=0.5u rather than 0.13u: the reverse short-channel
* effect lowers their threshold, 286 nA at Vgs 0.35 V tt (0.13u: 18 nA) and 34 nA at ss0, far above the aux
* branch currents, while their 0.075 um2 gates add little load to A and Y.
xms1 Y SF y3 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
xms3 A SF a3 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
xms2 Y FS y4 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
xms4 A FS a4 VSS sg13_lv_nmos w=0.15u l=0.5u m={ks}
* estimated wire load on the output until the cell is drawn
cw Y VSS {1f*k}
.ends pti_inv
