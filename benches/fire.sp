* fire: the macro fires from just below its detect voltage (rows fire_300_cycles, takeover_corners; design
* review R1, R8)
* Circuit: hoard_ember with the bench parts (TEG model into VIN, inductor VIN-LX, output network on VOUT;
* ammeter vil into the inductor, positive while it charges), and beside it a second detector (xdm) with its
* 60 fF enable load, fed by a bench ramp through 1 Mohm into 20 pF.
* Run 1: the TEG held off (it steps at 1 s) and the macro's presets at 0 V (run3 = 0), so the macro rests;
* xdm's VP ramps from 0.3 V to 0.95 V over 13 ms; this corner's
* detect voltage is VP where xdm's EN first passes half of VP.
* Run 2: xdm's VP ramps to that detect voltage less 30 mV (vpre) and holds; xdm's inner nodes at the end are
* the state of a detector that has seen VP rise slowly to vpre.
* Run 3: VP pre-set to vpre and each pump ladder node k to its graded state VIN + k (VP - VIN) / 24 (design
* review R8, first cut of the loaded state), each with its capacitor's inner node; the macro's detector
* pre-set to the state of run 2 (a detector whose nodes all start at 0 V with VP at 0.6 V reads as fired);
* the pulse generator's enable inverter output at VP; every other node at 0 V; the TEG steps at t = 0 with
* a 10 us edge. The run stops once VOUT is 0.2 V past VP (clearly past the take-over) or at 40 ms.
* Figures: vdet_fire_v (run 1); from the post script: cycles (main-ring cycles from the TEG step to the first
* switch pulse, the ring frequency taken after the race), t_fire_ms, takeover (1 if VOUT passes VP before the
* detector releases), t_takeover_ms, il_pk_ma (least inductor peak of the first burst), vp_rise_ms (VP's
* first 30 mV rise, design review R8).
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/cells/hoard_ember.spice
.include $ROOT/benches/parts.spice
* reltol 1e-4 here (the configuration's 1e-3 serves the benches without the boost): at 1e-3 the
* Schottky's inner node stops the transient with 'timestep too small' when it starts to conduct.
.option reltol=1e-4
.param tteg=1 vpre=0.62 vramp=0 vtop=0.95 run3=0 d_x=0 d_n1=0 d_n2=0 d_n3=0 d_nf=0 d_y=0 d_z=0 d_en=0 d_xcx1=0
xteg vin 0 teg_src tdel={tteg}
xdut vin lx vout 0 hoard_ember
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out
* the detector alone: its detect voltage (run 1) and its state at vpre (run 2)
vrm vrms 0 pwl(0 0 0.2m {0.3*vramp} 13.2m {vtop*vramp} 14m {vtop*vramp})
rrm vrms vdm 1meg
xcdm vdm 0 cap_cmim w=115u l=115u
xdm vdm enm 0 detector
xcenm enm 0 cap_cmim w=6.3u l=6.3u
bdm ddm 0 v=v(enm)-0.5*v(vdm)
* bench probe for the stop condition only (reads two nodes, loads none)
bdto dto 0 v=v(vout)-v(xdut.vp)
.ic v(xdut.vp)={run3*(vpre)} v(xdut.xchg.xpump.xcvp.1)={run3*(vpre)} v(xdut.xpg.enb)={run3*(vpre)}
.ic v(xdut.xchg.xpump.n1)={run3*(vdd+1*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc1.1)={run3*(vdd+1*(vpre-vdd)/24)} v(xdut.xchg.xpump.n2)={run3*(vdd+2*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc2.1)={run3*(vdd+2*(vpre-vdd)/24)} v(xdut.xchg.xpump.n3)={run3*(vdd+3*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc3.1)={run3*(vdd+3*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n4)={run3*(vdd+4*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc4.1)={run3*(vdd+4*(vpre-vdd)/24)} v(xdut.xchg.xpump.n5)={run3*(vdd+5*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc5.1)={run3*(vdd+5*(vpre-vdd)/24)} v(xdut.xchg.xpump.n6)={run3*(vdd+6*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc6.1)={run3*(vdd+6*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n7)={run3*(vdd+7*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc7.1)={run3*(vdd+7*(vpre-vdd)/24)} v(xdut.xchg.xpump.n8)={run3*(vdd+8*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc8.1)={run3*(vdd+8*(vpre-vdd)/24)} v(xdut.xchg.xpump.n9)={run3*(vdd+9*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc9.1)={run3*(vdd+9*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n10)={run3*(vdd+10*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc10.1)={run3*(vdd+10*(vpre-vdd)/24)} v(xdut.xchg.xpump.n11)={run3*(vdd+11*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc11.1)={run3*(vdd+11*(vpre-vdd)/24)} v(xdut.xchg.xpump.n12)={run3*(vdd+12*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc12.1)={run3*(vdd+12*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n13)={run3*(vdd+13*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc13.1)={run3*(vdd+13*(vpre-vdd)/24)} v(xdut.xchg.xpump.n14)={run3*(vdd+14*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc14.1)={run3*(vdd+14*(vpre-vdd)/24)} v(xdut.xchg.xpump.n15)={run3*(vdd+15*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc15.1)={run3*(vdd+15*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n16)={run3*(vdd+16*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc16.1)={run3*(vdd+16*(vpre-vdd)/24)} v(xdut.xchg.xpump.n17)={run3*(vdd+17*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc17.1)={run3*(vdd+17*(vpre-vdd)/24)} v(xdut.xchg.xpump.n18)={run3*(vdd+18*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc18.1)={run3*(vdd+18*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n19)={run3*(vdd+19*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc19.1)={run3*(vdd+19*(vpre-vdd)/24)} v(xdut.xchg.xpump.n20)={run3*(vdd+20*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc20.1)={run3*(vdd+20*(vpre-vdd)/24)} v(xdut.xchg.xpump.n21)={run3*(vdd+21*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc21.1)={run3*(vdd+21*(vpre-vdd)/24)}
.ic v(xdut.xchg.xpump.n22)={run3*(vdd+22*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc22.1)={run3*(vdd+22*(vpre-vdd)/24)} v(xdut.xchg.xpump.n23)={run3*(vdd+23*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc23.1)={run3*(vdd+23*(vpre-vdd)/24)} v(xdut.xchg.xpump.n24)={run3*(vdd+24*(vpre-vdd)/24)} v(xdut.xchg.xpump.xc24.1)={run3*(vdd+24*(vpre-vdd)/24)}
.ic v(xdut.xdet.x)={run3*(d_x)} v(xdut.xdet.n1)={run3*(d_n1)} v(xdut.xdet.n2)={run3*(d_n2)} v(xdut.xdet.n3)={run3*(d_n3)} v(xdut.xdet.nf)={run3*(d_nf)} v(xdut.xdet.y)={run3*(d_y)} v(xdut.xdet.z)={run3*(d_z)} v(xdut.en)={run3*(d_en)} v(xdut.xdet.xcx.1)={run3*(d_xcx1)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam vramp=1
reset
save v(vdm) v(ddm)
tran 1n 13.2m 0 10u uic
meas tran tdm when v(ddm)=0 rise=1 td=0.5m
meas tran vdet_fire_v find v(vdm) at=tdm
let vpre_new = vdet_fire_v - 0.03
alterparam vpre = $&vpre_new
alterparam vtop = $&vpre_new
reset
save v(xdm.x) v(xdm.n1) v(xdm.n2) v(xdm.n3) v(xdm.nf) v(xdm.y) v(xdm.z) v(enm) v(xdm.xcx.1) v(vdm)
tran 1n 14m 0 10u uic
let dv = v(xdm.x)[length(time)-1]
alterparam d_x = $&dv
let dv = v(xdm.n1)[length(time)-1]
alterparam d_n1 = $&dv
let dv = v(xdm.n2)[length(time)-1]
alterparam d_n2 = $&dv
let dv = v(xdm.n3)[length(time)-1]
alterparam d_n3 = $&dv
let dv = v(xdm.nf)[length(time)-1]
alterparam d_nf = $&dv
let dv = v(xdm.y)[length(time)-1]
alterparam d_y = $&dv
let dv = v(xdm.z)[length(time)-1]
alterparam d_z = $&dv
let dv = v(enm)[length(time)-1]
alterparam d_en = $&dv
let dv = v(xdm.xcx.1)[length(time)-1]
alterparam d_xcx1 = $&dv
alterparam vramp = 0
alterparam tteg = 0
alterparam run3 = 1
reset
save v(vin) v(xdut.vp) v(xdut.en) v(xdut.xpg.gb) i(vil) v(vout) v(dto) v(xdut.sf) v(xdut.fs) v(xdut.xchg.xcore.xrace.qt) v(xdut.xchg.xcore.xrace.vl) v(xdut.xchg.xcore.xring.n0)
stop when v(dto) > 0.2
tran 1n 40m 0 4u uic
let vin = v(vin)
let vp = v(xdut.vp)
let en = v(xdut.en)
let gb = v(xdut.xpg.gb)
let il = i(vil)
let vout = v(vout)
let sf = v(xdut.sf)
let fs = v(xdut.fs)
let qt = v(xdut.xchg.xcore.xrace.qt)
let vl = v(xdut.xchg.xcore.xrace.vl)
let n0 = v(xdut.xchg.xcore.xring.n0)
wrdata fire.txt vin vp en gb il vout sf fs qt vl n0
.endc
.end
