* race: the corner race from cold
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/benches/parts.spice
xteg vin 0 teg_src
xdut vin 0 vp sf fs charger
xdet vp en 0 detector
xcen en 0 cap_cmim w=6.3u l=6.3u

* Time-step pacer, a simulator aid outside the macro. While VP is above 0.45 V and the detector's
* comparator output or one of its buffers is in the middle of its swing (a fifth to four fifths of VP), a
* digital oscillator forces a time point every 50 ns while that node moves faster than 1 mV/us and every
* 250 ns while it moves faster than 0.1 mV/us, because ngspice retries a failed Newton step from the
* diverged iterate and the PSP models never recover from a step that jumps a fast edge of the detector
* (VP reaches the detect voltage in this run at tt and ss_cold). The slope terms matter at ss_cold, where
* the comparator output rests mid-rail for hundreds of ring cycles on the way to Vdet and a pacer on the
* level alone crawled at 50 ns steps. The probes dy, dz and den carry the slopes. It reads four nodes and
* drives an isolated dummy net.
bdy dy 0 v=ddt(v(xdet.y))
bdz dz 0 v=ddt(v(xdet.z))
bden den 0 v=ddt(v(en))
bpc pc 0 v=(((v(vp) > 0.45) && ((((v(xdet.y) > 0.2*v(vp)) && (v(xdet.y) < 0.8*v(vp))) && (abs(v(dy)) > 1e3)) || (((v(xdet.z) > 0.2*v(vp)) && (v(xdet.z) < 0.8*v(vp))) && (abs(v(dz)) > 1e3)) || (((v(en) > 0.2*v(vp)) && (v(en) < 0.8*v(vp))) && (abs(v(den)) > 1e3))))) ? 2 : ((((v(vp) > 0.45) && ((((v(xdet.y) > 0.2*v(vp)) && (v(xdet.y) < 0.8*v(vp))) && (abs(v(dy)) > 1e2)) || (((v(xdet.z) > 0.2*v(vp)) && (v(xdet.z) < 0.8*v(vp))) && (abs(v(dz)) > 1e2)) || (((v(en) > 0.2*v(vp)) && (v(en) < 0.8*v(vp))) && (abs(v(den)) > 1e2))))) ? 1 : 0)
apace pc pclk pacer
adac [pclk] [pdum] pacer_dac
rpdum pdum 0 1meg
.model pacer d_osc(cntl_array=[0 0.5 0.6 1.5 1.6 2] freq_array=[1 1 2e6 2e6 1e7 1e7] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)
.model pacer_dac dac_bridge(out_low=0 out_high=0 out_undef=0 t_rise=1n t_fall=1n)

* Bench aids outside the macro: tclk follows time (a stop on it sets no breakpoint), n0n is ring node n0
* less n1, over twice VIN's set level, about 0.5. It crosses 0.5 twice a cycle whatever the stages'
* common level, which an uncompensated ring at a skewed corner moves.
vclk tclk 0 pwl(0 0 100 100)
bn0 n0n 0 v=0.5+(v(xdut.xcore.xring.n0)-v(xdut.xcore.xring.n1))/(2*{vdd})
.control
set num_threads=1

* Keep trtol at 7: ngspice drops it to 1 when XSPICE devices are present.
set xtrtol=7
set wr_singlescale
set wr_vecnames

* period from the 2nd to the 6th rising edge of n0n, for the step bound and the run's length
save v(n0n)
stop when v(n0n) < 0.4
tran 10n 50 0 1u uic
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
reset

* Run in steps of 25 main-ring cycles. Once no race ring has made a rising edge for a whole step (after
* the first 50 cycles), run 380 cycles more; stop at 900 cycles in any case (VP reaches the detect
* voltage near 450 cycles at tt and the race must be over well before). Stop also when, with the race
* rings still running, no flag is over half of VL and VP has risen less than 5 mV over the last 100
* cycles: VP has stalled under the detect voltage. A flag latching after that would not be counted.
save v(vin) v(vp) v(sf) v(fs) v(n0n) v(tclk) v(xdut.xcore.xrace.qt) v(xdut.xcore.xrace.vl) v(xdut.xcore.xrace.rt0) v(xdut.xcore.xrace.rs0) v(xdut.xcore.xrace.rf0) v(xdut.xcore.xrace.fpt) v(xdut.xcore.xrace.fps) v(xdut.xcore.xrace.fpf) v(xdut.xcore.xring.n0) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.n2) v(xdut.xcore.xring.n3) v(xdut.xcore.xring.n4) v(xdut.xcore.xring.n5) v(xdut.xcore.xring.n6) v(xdut.xcore.xring.n7) v(xdut.xcore.xring.n8) v(xdut.xcore.xring.n9) v(xdut.xcore.xring.n10) v(xdut.xcore.xring.n11) v(xdut.xcore.xring.n12)
let t_next = 25*$per_s
stop when v(tclk) > $&t_next
tran 10n 50 0 $tmax_s uic
let per = $per_s
let c_end = 900
let t_prev = 0
let c_ref = 0
let vp_ref = 0
let stop_seen = 0
let done = 0
while done < 1
  let len = length(time)
  let t_now = time[len-1]
  let hi = v(n0n) gt 0.5
  let up = hi[1,len-1] gt hi[0,len-2]
  let cycles = mean(up)*(len-1)
  if t_now <= t_prev
    echo "race: the run stopped at $&t_now s short of its count"
    let done = 1
  end

  * race-ring rising edges in this step
  let half = 0.5*v(vin)
  let late = time[1,len-1] gt t_prev
  let hi = v(xdut.xcore.xrace.rt0) gt half
  let r_edges = mean(late*(hi[1,len-1] gt hi[0,len-2]))*(len-1)
  let hi = v(xdut.xcore.xrace.rs0) gt half
  let r_edges = r_edges + mean(late*(hi[1,len-1] gt hi[0,len-2]))*(len-1)
  let hi = v(xdut.xcore.xrace.rf0) gt half
  let r_edges = r_edges + mean(late*(hi[1,len-1] gt hi[0,len-2]))*(len-1)
  if stop_seen < 1
    if cycles > 50
      if r_edges < 0.5
        let c_end = cycles + 380
        let stop_seen = 1
        echo "race: race rings stopped by cycle $&cycles"
      end
    end
  end

  * stall check every 100 cycles while the race rings run
  if stop_seen < 1
    if cycles - c_ref >= 100
      let vp_now = v(vp)[len-1]
      let vl_now = v(xdut.xcore.xrace.vl)[len-1]
      let fl_now = v(xdut.xcore.xrace.qt)[len-1]
      if v(sf)[len-1] > fl_now
        let fl_now = v(sf)[len-1]
      end
      if v(fs)[len-1] > fl_now
        let fl_now = v(fs)[len-1]
      end
      if c_ref > 0
        if vp_now - vp_ref < 0.005
          if fl_now < 0.5*vl_now
            echo "race: no flag and VP stalled at $&vp_now V by cycle $&cycles"
            let c_end = cycles
          end
        end
      end
      let c_ref = cycles
      let vp_ref = vp_now
    end
  end
  let t_prev = t_now
  if cycles ge c_end
    let done = 1
  end
  if done < 1
    if cycles > 3
      let per = t_now/cycles
    end
    let t_next = t_now + 25*per
    if (c_end - cycles) < 25
      let t_next = t_now + (c_end - cycles + 0.5)*per
    end
    delete all
    stop when v(tclk) > $&t_next
    resume
  end
end
echo "race: ended at cycle $&cycles"
let vin = v(vin)
let vp = v(vp)
let sf = v(sf)
let fs = v(fs)
let qt = v(xdut.xcore.xrace.qt)
let vl = v(xdut.xcore.xrace.vl)
let rt0 = v(xdut.xcore.xrace.rt0)
let rs0 = v(xdut.xcore.xrace.rs0)
let rf0 = v(xdut.xcore.xrace.rf0)
let fpt = v(xdut.xcore.xrace.fpt)
let fps = v(xdut.xcore.xrace.fps)
let fpf = v(xdut.xcore.xrace.fpf)
let n0 = v(xdut.xcore.xring.n0)
let n1 = v(xdut.xcore.xring.n1)
let n2 = v(xdut.xcore.xring.n2)
let n3 = v(xdut.xcore.xring.n3)
let n4 = v(xdut.xcore.xring.n4)
let n5 = v(xdut.xcore.xring.n5)
let n6 = v(xdut.xcore.xring.n6)
let n7 = v(xdut.xcore.xring.n7)
let n8 = v(xdut.xcore.xring.n8)
let n9 = v(xdut.xcore.xring.n9)
let n10 = v(xdut.xcore.xring.n10)
let n11 = v(xdut.xcore.xring.n11)
let n12 = v(xdut.xcore.xring.n12)
wrdata race.txt vin vp sf fs qt vl rt0 rs0 rf0 fpt fps fpf n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12
.endc
.end
