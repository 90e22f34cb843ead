* fire: the macro fires from just below its detect voltage
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/cells/hoard_ember.spice
.include $ROOT/benches/parts.spice
.param tteg=1 vpre=0.62 vramp=0 vtop=0.95 tramp=190m run3=0 persist_ms=0 d_x=0 d_n1=0 d_n2=0 d_n3=0 d_nf=0 d_y=0 d_z=0 d_en=0 d_xcx1=0
xteg vin 0 teg_src tdel={tteg}
xdut vin lx vout 0 hoard_ember
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out
* the detector alone: its detect voltage (run 1) and its state at vpre (run 2)
vrm vrms 0 pwl(0 0 {tramp} {vtop*vramp} {tramp+8m} {vtop*vramp} {tramp+138m} {0.3*vramp})
rrm vrms vdm 1meg
xcdm vdm 0 cap_cmim w=115u l=115u
xdm vdm enm 0 detector
xcenm enm 0 cap_cmim w=6.3u l=6.3u
bdm ddm 0 v=v(enm)-0.5*v(vdm)
* stop probe: VOUT over VP once EN is up, reads three nodes
bdto dto 0 v=(v(xdut.en) > 0.3) ? v(vout)-v(xdut.vp) : -1

* Bench aids outside the macro: tclk follows time (a stop on it sets no breakpoint), n0n is ring node n0
* less n1, over twice VIN's set level, about 0.5. It crosses 0.5 twice a cycle whatever the stages'
* common level, which an uncompensated ring at a skewed corner moves. npers carries persist_ms to the
* control section.
vclk tclk 0 pwl(0 0 100 100)
vpers npers 0 {persist_ms}
bn0 n0n 0 v=0.5+(v(xdut.xchg.xcore.xring.n0)-v(xdut.xchg.xcore.xring.n1))/(2*{vdd})

* Time-step pacer, a simulator aid outside the macro. A digital oscillator forces a time point every
* 25 ns while EN is up (the burst), while a corner flag moves faster than 1 mV/us, and, with VP above
* 0.45 V, while the detector's comparator output or a buffer is in the middle of its swing and moving
* faster than 1 mV/us; it forces one every 250 ns while one of them moves faster than 0.1 mV/us.
* ngspice retries a failed Newton step from the diverged iterate, and the PSP models never recover from
* a step that jumps a fast edge of the detector, a flag latch or the pulse generator (every 50 ns still
* stopped one cold start at tt in the burst, and the tt flag's latch edge stopped the fire bench at tt
* with 'timestep too small' at the Schottky). The slope terms matter at ss_cold and from the fire
* bench's preset, where the comparator output rests mid-rail for hundreds of ring cycles below Vdet and a
* pacer on the level alone crawled at 25 ns steps. The probes dy, dz, dqt, dsf and dfs carry the slopes.
* It reads seven nodes and drives an isolated dummy net.
bdy dy 0 v=ddt(v(xdut.xdet.y))
bdz dz 0 v=ddt(v(xdut.xdet.z))
bdqt dqt 0 v=ddt(v(xdut.xchg.xcore.xrace.qt))
bdsf dsf 0 v=ddt(v(xdut.sf))
bdfs dfs 0 v=ddt(v(xdut.fs))
bpc pc 0 v=(((v(xdut.en) > 0.5*v(xdut.vp)) && (v(xdut.vp) > 0.3)) || ((v(xdut.vp) > 0.45) && ((((v(xdut.xdet.y) > 0.2*v(xdut.vp)) && (v(xdut.xdet.y) < 0.8*v(xdut.vp))) && (abs(v(dy)) > 1e3)) || (((v(xdut.xdet.z) > 0.2*v(xdut.vp)) && (v(xdut.xdet.z) < 0.8*v(xdut.vp))) && (abs(v(dz)) > 1e3)))) || (abs(v(dqt)) > 1e3) || (abs(v(dsf)) > 1e3) || (abs(v(dfs)) > 1e3)) ? 2 : ((((v(xdut.vp) > 0.45) && ((((v(xdut.xdet.y) > 0.2*v(xdut.vp)) && (v(xdut.xdet.y) < 0.8*v(xdut.vp))) && (abs(v(dy)) > 1e2)) || (((v(xdut.xdet.z) > 0.2*v(xdut.vp)) && (v(xdut.xdet.z) < 0.8*v(xdut.vp))) && (abs(v(dz)) > 1e2)))) || (abs(v(dqt)) > 1e2) || (abs(v(dsf)) > 1e2) || (abs(v(dfs)) > 1e2)) ? 1 : 0)
apace pc pclk pacer
adac [pclk] [pdum] pacer_dac
rpdum pdum 0 1meg
.model pacer d_osc(cntl_array=[0 0.5 0.6 1.5 1.6 2] freq_array=[1 1 2e6 2e6 2e7 2e7] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
.model pacer_dac dac_bridge(out_low=0 out_high=0 out_undef=0 t_rise=1n t_fall=1n)
.ic v(xdut.vp)={run3*(vpre)} v(xdut.xchg.xpump.xcvp.1)={run3*(vpre)} v(xdut.xpg.enb)={run3*(vpre)}
.ic v(xdut.xchg.xpump.n1)={run3*(vdd+1*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc1.1)={run3*(vdd+1*(vpre-vdd)/20)} v(xdut.xchg.xpump.n2)={run3*(vdd+2*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc2.1)={run3*(vdd+2*(vpre-vdd)/20)} v(xdut.xchg.xpump.n3)={run3*(vdd+3*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc3.1)={run3*(vdd+3*(vpre-vdd)/20)}
.ic v(xdut.xchg.xpump.n4)={run3*(vdd+4*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc4.1)={run3*(vdd+4*(vpre-vdd)/20)} v(xdut.xchg.xpump.n5)={run3*(vdd+5*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc5.1)={run3*(vdd+5*(vpre-vdd)/20)} v(xdut.xchg.xpump.n6)={run3*(vdd+6*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc6.1)={run3*(vdd+6*(vpre-vdd)/20)}
.ic v(xdut.xchg.xpump.n7)={run3*(vdd+7*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc7.1)={run3*(vdd+7*(vpre-vdd)/20)} v(xdut.xchg.xpump.n8)={run3*(vdd+8*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc8.1)={run3*(vdd+8*(vpre-vdd)/20)} v(xdut.xchg.xpump.n9)={run3*(vdd+9*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc9.1)={run3*(vdd+9*(vpre-vdd)/20)}
.ic v(xdut.xchg.xpump.n10)={run3*(vdd+10*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc10.1)={run3*(vdd+10*(vpre-vdd)/20)} v(xdut.xchg.xpump.n11)={run3*(vdd+11*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc11.1)={run3*(vdd+11*(vpre-vdd)/20)} v(xdut.xchg.xpump.n12)={run3*(vdd+12*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc12.1)={run3*(vdd+12*(vpre-vdd)/20)}
.ic v(xdut.xchg.xpump.n13)={run3*(vdd+13*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc13.1)={run3*(vdd+13*(vpre-vdd)/20)} v(xdut.xchg.xpump.n14)={run3*(vdd+14*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc14.1)={run3*(vdd+14*(vpre-vdd)/20)} v(xdut.xchg.xpump.n15)={run3*(vdd+15*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc15.1)={run3*(vdd+15*(vpre-vdd)/20)}
.ic v(xdut.xchg.xpump.n16)={run3*(vdd+16*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc16.1)={run3*(vdd+16*(vpre-vdd)/20)} v(xdut.xchg.xpump.n17)={run3*(vdd+17*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc17.1)={run3*(vdd+17*(vpre-vdd)/20)} v(xdut.xchg.xpump.n18)={run3*(vdd+18*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc18.1)={run3*(vdd+18*(vpre-vdd)/20)}
.ic v(xdut.xchg.xpump.n19)={run3*(vdd+19*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc19.1)={run3*(vdd+19*(vpre-vdd)/20)} v(xdut.xchg.xpump.n20)={run3*(vdd+20*(vpre-vdd)/20)} v(xdut.xchg.xpump.xc20.1)={run3*(vdd+20*(vpre-vdd)/20)}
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
tran 1n 328m 0 100u uic
let vdet_fire_v = 0
meas tran tdm when v(ddm)=0 rise=1 td=2m
meas tran vdet_fire_v find v(vdm) at=tdm
meas tran trm when v(ddm)=0 fall=1 td=198m
meas tran vrel_fire_v find v(vdm) at=trm

* end the deck when the ramp gave no detect voltage: runs 2 and 3 would start from a made-up preset
if vdet_fire_v < 0.3
  echo "fire: the detector did not fire on the ramp; runs 2 and 3 skipped"
  quit
end
set vrel_value = "$&vrel_fire_v"

* settle xdm at 30 mV below the detect voltage, EN low
let vpre_new = vdet_fire_v - 0.03
* ramp it there at 25 V/s, under the pump's slope, and hold it 6 ms
alterparam vpre = $&vpre_new
alterparam vtop = $&vpre_new
alterparam tramp = 24m
reset
save v(xdm.x) v(xdm.n1) v(xdm.n2) v(xdm.n3) v(xdm.nf) v(xdm.y) v(xdm.z) v(enm) v(xdm.xcx.1) v(vdm)
tran 1n 30m 0 10u uic
if v(enm)[length(time)-1] > 0.5*v(vdm)[length(time)-1]
  echo "fire: the detector fired on its way to the preset; run 3 skipped"
  quit
end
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

* Step the TEG with VP and the ladder graded there (node k at VIN + k (VP - VIN) / 20, each with its
* capacitor's inner node) and the macro's detector in xdm's state. A detector whose nodes start at 0 V
* with VP at 0.6 V reads as fired.
alterparam vramp = 0
alterparam tteg = 0
alterparam run3 = 1

* period from the 2nd to the 6th rising edge of n0n, for the step bound and the run's length
* EN rising here, before any flag can latch, ends the deck with no figure.
reset
save v(n0n) v(xdut.en)
stop when v(n0n) < 0.4
stop when v(xdut.en) > 0.3
tran 1n 20 0 1u uic
let edges = 0
let t_first = 0
while edges < 6
  if vecmax(v(xdut.en)) > 0.3
    let t_pre = time[length(time)-1]
    echo "fire: EN rose during the period pre-run at $&t_pre s; no figure"
    quit
  end
  delete all
  stop when v(n0n) > 0.6
  stop when v(xdut.en) > 0.3
  resume
  delete all
  if vecmax(v(xdut.en)) > 0.3
    let t_pre = time[length(time)-1]
    echo "fire: EN rose during the period pre-run at $&t_pre s; no figure"
    quit
  end
  let edges = edges + 1
  if edges = 2
    let t_first = time[length(time)-1]
  end
  if edges < 6
    stop when v(n0n) < 0.4
    stop when v(xdut.en) > 0.3
    resume
  end
end
let per = (time[length(time)-1] - t_first)/4
let tmax = per/20
if tmax > 40e-6
  let tmax = 40e-6
end
set per_s = "$&per"
set tmax_s = "$&tmax"

reset
save v(vin) v(xdut.vp) v(xdut.en) v(xdut.xpg.gb) i(vil) v(vout) v(dto) v(n0n) v(tclk) v(npers) v(xdut.sf) v(xdut.fs) v(xdut.xchg.xcore.xrace.qt) v(xdut.xchg.xcore.xrace.vl) v(xdut.xchg.xcore.xring.n0) v(xdut.xpg.vddp)

* Run in steps of 25 ring cycles to the first crossing of VOUT over VP, or to 330 cycles (the row's
* 300 and a margin).
let t_next = 25*$per_s
stop when v(dto) > 0
stop when v(xdut.en) > 0.3
stop when v(tclk) > $&t_next
tran 1n 10 0 $tmax_s uic
let per = $per_s
let t_prev = 0
let done = 0
while done < 1
  let len = length(time)
  let t_now = time[len-1]
  let hi = v(n0n) gt 0.5
  let up = hi[1,len-1] gt hi[0,len-2]
  let cycles = mean(up)*(len-1)
  if t_now <= t_prev
    echo "fire: the run stopped at $&t_now s short of its count"
    let done = 1
  end
  let t_prev = t_now
  if v(dto)[len-1] > 0
    let done = 1
  end
  if v(xdut.en)[len-1] > 0.3
    let done = 1
  end
  if cycles ge 330
    let done = 1
  end
  if done < 1
    if cycles > 3
      let per = t_now/cycles
    end
    let t_next = t_now + 25*per
    delete all
    stop when v(dto) > 0
    stop when v(xdut.en) > 0.3
    stop when v(tclk) > $&t_next
    resume
  end
end
echo "fire: main run ended at cycle $&cycles"

* After EN: run pulse by pulse to the first crossing of VOUT over VP, for at most 40 rising edges of
* the switch gate and 3 ms; after a crossing, to the 12th rising edge of the gate (the take-over is
* scored on the 10 pulses that follow the crossing). EN with no flag over half of VL gives no figure
* (design review R12), so the burst is not run then.
let len = length(time)
let t_guard = time[len-1] + 3m
let crossed = 0
if v(dto)[len-1] > 0
  let crossed = 1
end
let burst = 0
if v(xdut.en)[len-1] > 0.3
  let burst = 1
  let fl_now = v(xdut.xchg.xcore.xrace.qt)[len-1]
  if v(xdut.sf)[len-1] > fl_now
    let fl_now = v(xdut.sf)[len-1]
  end
  if v(xdut.fs)[len-1] > fl_now
    let fl_now = v(xdut.fs)[len-1]
  end
  if fl_now < 0.5*v(xdut.xchg.xcore.xrace.vl)[len-1]
    echo "fire: EN rose before any flag latched; the burst is not run"
    let burst = 0
  end
end
if burst > 0
  let pulses = 0
  while pulses < 40
    if crossed > 0
      let pulses = 40
    else
      delete all
      stop when v(dto) > 0
      stop when v(tclk) > $&t_guard
      stop when v(xdut.xpg.gb) > 0.2
      resume
      let len = length(time)
      if v(dto)[len-1] > 0
        let crossed = 1
      end
      if time[len-1] > t_guard - 1n
        echo "fire: no crossing of VOUT over VP within 3 ms of EN"
        let pulses = 40
      end
      delete all
      stop when v(dto) > 0
      stop when v(tclk) > $&t_guard
      stop when v(xdut.xpg.gb) < 0.1
      resume
      let len = length(time)
      if v(dto)[len-1] > 0
        let crossed = 1
      end
      let pulses = pulses + 1
    end
  end
end
if crossed > 0
  let t_cross = time[length(time)-1]
  let t_guard = t_cross + 3m
  let pulses = 0
  while pulses < 12
    delete all
    stop when v(xdut.xpg.gb) < 0.1
    stop when v(tclk) > $&t_guard
    resume
    delete all
    stop when v(xdut.xpg.gb) > 0.2
    stop when v(tclk) > $&t_guard
    resume
    let pulses = pulses + 1
  end

  * with persist_ms set (make persistence), on to that time after the crossing
  let persist = v(npers)[0]
  if persist > 0
    let t_hold = t_cross + persist*1e-3
    echo "fire: holding the take-over to $&t_hold s"
    delete all
    stop when v(tclk) > $&t_hold
    resume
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
