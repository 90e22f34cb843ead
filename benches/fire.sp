* fire: the macro fires from just below its detect voltage
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/cells/hoard_ember.spice
.include $ROOT/benches/parts.spice
.param tteg=1 vpre=0.62 vramp=0 vtop=0.95 run3=0 d_x=0 d_n1=0 d_n2=0 d_n3=0 d_nf=0 d_y=0 d_z=0 d_en=0 d_xcx1=0
xteg vin 0 teg_src tdel={tteg}
xdut vin lx vout 0 hoard_ember
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out
* the detector alone: its detect voltage (run 1) and its state at vpre (run 2)
vrm vrms 0 pwl(0 0 0.2m {0.3*vramp} 13.2m {vtop*vramp} 14m {vtop*vramp} 27m {0.3*vramp})
rrm vrms vdm 1meg
xcdm vdm 0 cap_cmim w=115u l=115u
xdm vdm enm 0 detector
xcenm enm 0 cap_cmim w=6.3u l=6.3u
bdm ddm 0 v=v(enm)-0.5*v(vdm)
* stop probe: VOUT over VP once EN is up, reads three nodes
bdto dto 0 v=(v(xdut.en) > 0.3) ? v(vout)-v(xdut.vp) : -1

* Time-step pacer, a simulator aid outside the macro. Once the detector's comparator output rises, a
* digital oscillator forces a time point every 50 ns, because ngspice retries a failed Newton step from
* the diverged iterate and the PSP models never recover from a step that jumps a fast edge of the
* detector or the pulse generator. It reads one node and drives an isolated dummy net.
bpc pc 0 v=v(xdut.xdet.y)
apace pc pclk pacer
adac [pclk] [pdum] pacer_dac
rpdum pdum 0 1meg
.model pacer d_osc(cntl_array=[0 0.05 0.1 2] freq_array=[1 1 1e7 1e7] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
.model pacer_dac dac_bridge(out_low=0 out_high=0 out_undef=0 t_rise=1n t_fall=1n)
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

* Keep trtol at 7: ngspice drops it to 1 when XSPICE devices are present, which nearly triples the
* time points before the burst, and the pacer already bounds the step during it.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* measure the detect and release voltages on xdm, the macro at rest (its TEG steps at 1 s)
alterparam vramp=1
reset
save v(vdm) v(ddm)
tran 1n 27m 0 10u uic
let vdet_fire_v = 0
meas tran tdm when v(ddm)=0 rise=1 td=0.5m
meas tran vdet_fire_v find v(vdm) at=tdm
meas tran trm when v(ddm)=0 fall=1 td=14m
meas tran vrel_fire_v find v(vdm) at=trm

* end the deck when the ramp gave no detect voltage: runs 2 and 3 would start from a made-up preset
if vdet_fire_v < 0.3
  echo "fire: the detector did not fire on the ramp; runs 2 and 3 skipped"
  quit
end
set vrel_value = "$&vrel_fire_v"

* settle xdm at 30 mV below the detect voltage, EN low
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

* Step the TEG with VP and the ladder graded there (node k at VIN + k (VP - VIN) / 24, each with its
* capacitor's inner node) and the macro's detector in xdm's state. A detector whose nodes start at 0 V
* with VP at 0.6 V reads as fired.
alterparam vramp = 0
alterparam tteg = 0
alterparam run3 = 1
reset
save v(vin) v(xdut.vp) v(xdut.en) v(xdut.xpg.gb) i(vil) v(vout) v(dto) v(xdut.sf) v(xdut.fs) v(xdut.xchg.xcore.xrace.qt) v(xdut.xchg.xcore.xrace.vl) v(xdut.xchg.xcore.xring.n0) v(xdut.xpg.vddp)

* count the ring's rising edges over the first 0.5 ms, then run to 330 ring cycles (the row's 300 and
* a margin) or 40 ms, whichever is first, or to the first crossing of VOUT over VP
stop when time > 0.5m
tran 1n 40m 0 4u uic
let n0 = v(xdut.xchg.xcore.xring.n0)
let len = length(n0)
let jumps = (n0[1,len-1] gt 0.05) - (n0[0,len-2] gt 0.05)
let nrise = mean(jumps gt 0.5) * (len - 1)
let t_stop = 40e-3
if nrise >= 2
  let t_stop = 330 * time[len-1] / nrise
end
if t_stop > 40e-3
  let t_stop = 40e-3
end
delete all
stop when v(dto) > 0
stop when time > $&t_stop
resume

* on a crossing, run to the 12th rising edge of the switch gate after it
let len = length(time)
if v(dto)[len-1] > 0
  let pulses = 0
  while pulses < 12
    delete all
    stop when v(xdut.xpg.gb) < 0.1
    resume
    delete all
    stop when v(xdut.xpg.gb) > 0.2
    resume
    let pulses = pulses + 1
  end
end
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
let vddp = v(xdut.xpg.vddp)
let vrel = 0*vp + $vrel_value
wrdata fire.txt vin vp en gb il vout sf fs qt vl n0 vddp vrel
.endc
.end
