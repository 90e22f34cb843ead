* fire: the macro fires from just below its detect voltage (rows fire_300_cycles, takeover_corners; design
* review R1, R8)
* Circuit: hoard_ember with the bench parts (TEG model into VIN, inductor VIN-LX, output network on VOUT;
* ammeter vil into the inductor, positive while it charges), and beside it a second detector (xdm) with its
* 60 fF enable load, which measures this corner's detect voltage first.
* Run 1: the TEG held off (it steps at 1 s), xdm's VP ramped from 0.3 V to 0.95 V over 13 ms through 1 Mohm
* into 20 pF; the detect voltage is VP where xdm's EN first passes half of VP.
* Run 2: VP pre-set to that detect voltage less 30 mV and each pump ladder node k to its graded state VIN + k
* (VP - VIN) / 24 (design review R8, first cut of the loaded state); every other node at 0 V; the TEG steps
* at t = 0 with a 10 us edge. The run stops once VOUT is 0.2 V past VP (clearly past the take-over) or at
* 40 ms.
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
.param tteg=1 vpre=0.62 vramp=0
xteg vin 0 teg_src tdel={tteg}
xdut vin lx vout 0 hoard_ember
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out
* run 1: the detect voltage of this corner, measured on a detector alone
vrm vrms 0 pwl(0 0 0.2m {0.3*vramp} 13.2m {0.95*vramp})
rrm vrms vdm 1meg
xcdm vdm 0 cap_cmim w=115u l=115u
xdm vdm enm 0 detector
xcenm enm 0 cap_cmim w=6.3u l=6.3u
bdm ddm 0 v=v(enm)-0.5*v(vdm)
* bench probe for the stop condition only (reads two nodes, loads none)
bdto dto 0 v=v(vout)-v(xdut.vp)
.ic v(xdut.vp)={vpre} v(xdut.xchg.xpump.xcvp.1)={vpre} v(xdut.xpg.enb)={vpre}
.ic v(xdut.xchg.xpump.n1)={vdd+1*(vpre-vdd)/24} v(xdut.xchg.xpump.xc1.1)={vdd+1*(vpre-vdd)/24} v(xdut.xchg.xpump.n2)={vdd+2*(vpre-vdd)/24} v(xdut.xchg.xpump.xc2.1)={vdd+2*(vpre-vdd)/24} v(xdut.xchg.xpump.n3)={vdd+3*(vpre-vdd)/24} v(xdut.xchg.xpump.xc3.1)={vdd+3*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n4)={vdd+4*(vpre-vdd)/24} v(xdut.xchg.xpump.xc4.1)={vdd+4*(vpre-vdd)/24} v(xdut.xchg.xpump.n5)={vdd+5*(vpre-vdd)/24} v(xdut.xchg.xpump.xc5.1)={vdd+5*(vpre-vdd)/24} v(xdut.xchg.xpump.n6)={vdd+6*(vpre-vdd)/24} v(xdut.xchg.xpump.xc6.1)={vdd+6*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n7)={vdd+7*(vpre-vdd)/24} v(xdut.xchg.xpump.xc7.1)={vdd+7*(vpre-vdd)/24} v(xdut.xchg.xpump.n8)={vdd+8*(vpre-vdd)/24} v(xdut.xchg.xpump.xc8.1)={vdd+8*(vpre-vdd)/24} v(xdut.xchg.xpump.n9)={vdd+9*(vpre-vdd)/24} v(xdut.xchg.xpump.xc9.1)={vdd+9*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n10)={vdd+10*(vpre-vdd)/24} v(xdut.xchg.xpump.xc10.1)={vdd+10*(vpre-vdd)/24} v(xdut.xchg.xpump.n11)={vdd+11*(vpre-vdd)/24} v(xdut.xchg.xpump.xc11.1)={vdd+11*(vpre-vdd)/24} v(xdut.xchg.xpump.n12)={vdd+12*(vpre-vdd)/24} v(xdut.xchg.xpump.xc12.1)={vdd+12*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n13)={vdd+13*(vpre-vdd)/24} v(xdut.xchg.xpump.xc13.1)={vdd+13*(vpre-vdd)/24} v(xdut.xchg.xpump.n14)={vdd+14*(vpre-vdd)/24} v(xdut.xchg.xpump.xc14.1)={vdd+14*(vpre-vdd)/24} v(xdut.xchg.xpump.n15)={vdd+15*(vpre-vdd)/24} v(xdut.xchg.xpump.xc15.1)={vdd+15*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n16)={vdd+16*(vpre-vdd)/24} v(xdut.xchg.xpump.xc16.1)={vdd+16*(vpre-vdd)/24} v(xdut.xchg.xpump.n17)={vdd+17*(vpre-vdd)/24} v(xdut.xchg.xpump.xc17.1)={vdd+17*(vpre-vdd)/24} v(xdut.xchg.xpump.n18)={vdd+18*(vpre-vdd)/24} v(xdut.xchg.xpump.xc18.1)={vdd+18*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n19)={vdd+19*(vpre-vdd)/24} v(xdut.xchg.xpump.xc19.1)={vdd+19*(vpre-vdd)/24} v(xdut.xchg.xpump.n20)={vdd+20*(vpre-vdd)/24} v(xdut.xchg.xpump.xc20.1)={vdd+20*(vpre-vdd)/24} v(xdut.xchg.xpump.n21)={vdd+21*(vpre-vdd)/24} v(xdut.xchg.xpump.xc21.1)={vdd+21*(vpre-vdd)/24}
.ic v(xdut.xchg.xpump.n22)={vdd+22*(vpre-vdd)/24} v(xdut.xchg.xpump.xc22.1)={vdd+22*(vpre-vdd)/24} v(xdut.xchg.xpump.n23)={vdd+23*(vpre-vdd)/24} v(xdut.xchg.xpump.xc23.1)={vdd+23*(vpre-vdd)/24} v(xdut.xchg.xpump.n24)={vdd+24*(vpre-vdd)/24} v(xdut.xchg.xpump.xc24.1)={vdd+24*(vpre-vdd)/24}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam vramp=1
reset
save v(vdm) v(ddm)
tran 5u 13.2m 0 10u uic
meas tran tdm when v(ddm)=0 rise=1 td=0.5m
meas tran vdet_fire_v find v(vdm) at=tdm
let vpre_new = vdet_fire_v - 0.03
alterparam vpre = $&vpre_new
alterparam vramp = 0
alterparam tteg = 0
reset
save v(vin) v(xdut.vp) v(xdut.en) v(xdut.xpg.gb) i(vil) v(vout) v(dto) v(xdut.sf) v(xdut.fs) v(xdut.xchg.xcore.xrace.qt) v(xdut.xchg.xcore.xrace.vl) v(xdut.xchg.xcore.xring.n0)
stop when v(dto) > 0.2
tran 2u 40m 0 4u uic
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
