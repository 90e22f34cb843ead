* coldstart: the whole macro from cold
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/benches/parts.spice
.param tteg=0 vramp=0

* macro and bench parts
* The macro is built here from its blocks, as cells/charger.spice and cells/hoard_ember.spice connect
* them, so that an ammeter sits in the VIN feed of each branch: main ring, race, clock drivers, pump.
* Keep the two in step with those cells.
xteg vin 0 teg_src tdel={tteg}
vir vin vinr 0
vic vin vinc 0
vid vin vind 0
viq vin vinq 0
xring vinr 0 sf fs p pb main_ring
xrace vinc 0 vp sf fs corner_detect
xdrva p ck vind 0 sf fs clk_driver stages=10
xdrvb pb ckb vind 0 sf fs clk_driver stages=10
xpump vinq vp 0 ck ckb pump
xclamp vp 0 clamp
cwp p 0 20f
cwpb pb 0 20f
cwvp vp 0 50f
cwck ck 0 200f
cwckb ckb 0 200f
xdet vp en 0 detector
xpg vp en lx vout 0 pulse_gen
cwen en 0 10f
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out

* Bench aids outside the macro: tclk follows time (a stop on it sets no breakpoint), n0n is ring node n0
* less n1, over twice VIN's set level, about 0.5. It crosses 0.5 twice a cycle whatever the stages'
* common level, which an uncompensated ring at a skewed corner moves.
vclk tclk 0 pwl(0 0 100 100)
bn0 n0n 0 v=0.5+(v(xring.n0)-v(xring.n1))/(2*{vdd})

* release voltage: a second detector on a slow ramp up and down, with its enable load
vrm vrms 0 pwl(0 0 190m {0.95*vramp} 198m {0.95*vramp} 328m {0.3*vramp})
rrm vrms vdm 1meg
xcdm vdm 0 cap_cmim w=115u l=115u
xdm vdm enm 0 detector
xcenm enm 0 cap_cmim w=6.3u l=6.3u
bdm ddm 0 v=v(enm)-0.5*v(vdm)

* stop probe: VOUT over VP once EN is up, reads three nodes
bdto dto 0 v=(v(en) > 0.3) ? v(vout)-v(vp) : -1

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
bdy dy 0 v=ddt(v(xdet.y))
bdz dz 0 v=ddt(v(xdet.z))
bdqt dqt 0 v=ddt(v(xrace.qt))
bdsf dsf 0 v=ddt(v(sf))
bdfs dfs 0 v=ddt(v(fs))
bpc pc 0 v=(((v(en) > 0.5*v(vp)) && (v(vp) > 0.3)) || ((v(vp) > 0.45) && ((((v(xdet.y) > 0.2*v(vp)) && (v(xdet.y) < 0.8*v(vp))) && (abs(v(dy)) > 1e3)) || (((v(xdet.z) > 0.2*v(vp)) && (v(xdet.z) < 0.8*v(vp))) && (abs(v(dz)) > 1e3)))) || (abs(v(dqt)) > 1e3) || (abs(v(dsf)) > 1e3) || (abs(v(dfs)) > 1e3)) ? 2 : ((((v(vp) > 0.45) && ((((v(xdet.y) > 0.2*v(vp)) && (v(xdet.y) < 0.8*v(vp))) && (abs(v(dy)) > 1e2)) || (((v(xdet.z) > 0.2*v(vp)) && (v(xdet.z) < 0.8*v(vp))) && (abs(v(dz)) > 1e2)))) || (abs(v(dqt)) > 1e2) || (abs(v(dsf)) > 1e2) || (abs(v(dfs)) > 1e2)) ? 1 : 0)
apace pc pclk pacer
adac [pclk] [pdum] pacer_dac
rpdum pdum 0 1meg
.model pacer d_osc(cntl_array=[0 0.5 0.6 1.5 1.6 2] freq_array=[1 1 2e6 2e6 2e7 2e7] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
.model pacer_dac dac_bridge(out_low=0 out_high=0 out_undef=0 t_rise=1n t_fall=1n)

.control
set num_threads=1

* Keep trtol at 7: ngspice drops it to 1 when XSPICE devices are present, which nearly triples the
* time points before the burst, and the pacer already bounds the step during it.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* release voltage with the macro at rest
alterparam tteg=1
alterparam vramp=1
reset
save v(vdm) v(ddm)
tran 1n 328m 0 100u uic
meas tran t_det when v(ddm)=0 rise=1 td=2m
meas tran vdet_v find v(vdm) at=t_det
meas tran t_rel when v(ddm)=0 fall=1 td=198m
meas tran v_release_v find v(vdm) at=t_rel
set vrel_value = "$&v_release_v"

alterparam tteg=0
alterparam vramp=0
reset
* period from the 2nd to the 6th rising edge of n0n, for the step bound and the run's length
save v(n0n)
stop when v(n0n) < 0.4
tran 10n 20 0 1u uic
let edges = 0
let t_first = 0
while edges < 6
  delete all
  stop when v(n0n) > 0.6
  resume
  delete all
  let edges = edges + 1
  if edges = 2
    let t_first = time[length(time)-1]
  end
  if edges < 6
    stop when v(n0n) < 0.4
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

* Cold start: run in steps of 100 ring cycles to the first crossing of VOUT over VP, or to 4000 cycles;
* after a crossing, run to the 12th rising edge of the switch gate (the take-over is scored on the 10
* pulses that follow the crossing).
reset
save v(vin) v(vp) v(en) v(xpg.gb) i(vil) i(vir) i(vic) i(vid) i(viq) v(vout) v(xpg.vddp) v(dto) v(n0n) v(tclk)
let t_next = 100*$per_s
stop when v(dto) > 0
stop when v(en) > 0.3
stop when v(tclk) > $&t_next
tran 10n 20 0 $tmax_s uic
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
    echo "coldstart: the run stopped at $&t_now s short of its count"
    let done = 1
  end
  let t_prev = t_now
  if v(dto)[len-1] > 0
    let done = 1
  end
  if v(en)[len-1] > 0.3
    let done = 1
  end
  if cycles ge 4000
    let done = 1
  end
  if done < 1
    if cycles > 3
      let per = t_now/cycles
    end
    let t_next = t_now + 100*per
    let vp_now = v(vp)[len-1]
    echo "coldstart: cycle $&cycles, VP $&vp_now V"
    delete all
    stop when v(dto) > 0
    stop when v(en) > 0.3
    stop when v(tclk) > $&t_next
    resume
  end
end
echo "coldstart: main run ended at cycle $&cycles"

* After EN: run pulse by pulse to the first crossing of VOUT over VP, for at most 40 rising edges of
* the switch gate and 3 ms; after a crossing, to the 12th rising edge of the gate (the take-over is
* scored on the 10 pulses that follow the crossing).
let len = length(time)
let t_guard = time[len-1] + 3m
let crossed = 0
if v(dto)[len-1] > 0
  let crossed = 1
end
if v(en)[len-1] > 0.3
  let pulses = 0
  while pulses < 40
    if crossed > 0
      let pulses = 40
    else
      delete all
      stop when v(dto) > 0
      stop when v(tclk) > $&t_guard
      stop when v(xpg.gb) > 0.2
      resume
      let len = length(time)
      if v(dto)[len-1] > 0
        let crossed = 1
      end
      if time[len-1] > t_guard - 1n
        echo "coldstart: no crossing of VOUT over VP within 3 ms of EN"
        let pulses = 40
      end
      delete all
      stop when v(dto) > 0
      stop when v(tclk) > $&t_guard
      stop when v(xpg.gb) < 0.1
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
  let t_guard = time[length(time)-1] + 3m
  let pulses = 0
  while pulses < 12
    delete all
    stop when v(xpg.gb) < 0.1
    stop when v(tclk) > $&t_guard
    resume
    delete all
    stop when v(xpg.gb) > 0.2
    stop when v(tclk) > $&t_guard
    resume
    let pulses = pulses + 1
  end
end

let vin = v(vin)
let vp = v(vp)
let en = v(en)
let gb = v(xpg.gb)
let il = i(vil)
let iring = i(vir)
let irace = i(vic)
let idrv = i(vid)
let ipump = i(viq)
let imacro = iring + irace + idrv + ipump
let vout = v(vout)
let vddp = v(xpg.vddp)
let vrel = 0*vp + $vrel_value
wrdata coldstart.txt vin vp en gb il imacro iring irace idrv ipump vout vddp vrel
.endc
.end
