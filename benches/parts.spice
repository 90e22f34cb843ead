* Bench parts of hoard-ember: models of the parts outside the IP (TEG, inductor, output network).
* Not part of the macro. They read the corner parameters that the sign-off configuration defines as
* global .params: vdd (TEG open-circuit voltage), rteg, lind, qind, fqind, cout, rload, vclamp.

* TEG: open-circuit voltage {vdd} stepping up from 0 V with a 10 us edge at tdel (default 0; a bench
* may pass another start time, e.g. "xteg vin 0 teg_src tdel=50u"), behind the module resistance {rteg}.
.subckt teg_src VIN VSS tdel=0
vteg voc VSS pulse(0 {vdd} {tdel} 10u 10u 10 20)
rteg voc VIN {rteg}
.ends teg_src

* Inductor {lind} with its series loss 2 pi fqind lind / qind (quality factor qind quoted at fqind,
* 6.9 ohm for 220 uH, Q 20 at 100 kHz) and 2 pF across A-B (estimate of the winding capacitance).
.subckt bench_ind A B
lw A m {lind}
rw m B {2*3.14159265*fqind*lind/qind}
cw A B 2p
.ends bench_ind

* Output network: storage capacitor {cout}, load {rload}, and a bench-only clamp that holds VOUT near
* {vclamp}: an ordinary diode (n = 1, 1e-14 A, about 0.6 V at 0.1 mA) into a stiff source 0.6 V below
* {vclamp}, so VOUT sits near vclamp for 0.1 to 1 mA. Its saturation current is held constant over
* temperature (xti = 0, eg = 0) so the clamp level does not move with the corner. (A sharper diode with
* n = 0.1 stopped ngspice with 'timestep too small'.) It stands for the harvester's regulated output; it
* is not a circuit of the macro.
.subckt bench_out VOUT VSS
cout VOUT VSS {cout}
rload VOUT VSS {rload}
dclamp VOUT vc dclamp_bench
vclamp vc VSS {vclamp-0.6}
.model dclamp_bench d(is=1e-14 n=1 xti=0 eg=0)
.ends bench_out
