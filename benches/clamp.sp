* clamp: the pump output at the highest input
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/benches/parts.spice

* reltol 1e-4: at the configuration's 1e-3 the ss_cold run drifted (VP fell from 1.3 to 0.89 V in 40
* cycles, where it settles at 1.10 V at 1e-4) and then stopped with 'timestep too small' at VIN
.option reltol=1e-4
.param vpre=1.3 vtop=1.4 tteg=0
xteg vin 0 teg_src tdel={tteg}
xdut vin 0 vp sf fs charger
xdet vp en 0 detector
xcen en 0 cap_cmim w=6.3u l=6.3u

* the leak at 0.8 V: 0.8 V rising in 10 us, 1 kohm, ammeter, clamp
vlk lks 0 pwl(0 0 10u 0.8)
rlk lks lkm 1k
vilk lkm lk 0
xclk lk 0 clamp

* Bench aids outside the macro: tclk follows time (a stop on it sets no breakpoint), n0n is ring node n0
* less n1, over twice VIN's set level, about 0.5. It crosses 0.5 twice a cycle whatever the stages'
* common level, which an uncompensated ring at a skewed corner moves.
vclk tclk 0 pwl(0 0 100 100)
bn0 n0n 0 v=0.5+(v(xdut.xcore.xring.n0)-v(xdut.xcore.xring.n1))/(2*{vdd})

* VP at vpre above the clamp's level, the ladder graded from VIN to vtop (node k at VIN + k (vtop - VIN) / 20)
.ic v(vp)={vpre} v(xdut.xpump.xcvp.1)={vpre}
.ic v(xdut.xpump.n1)={vdd+1*(vtop-vdd)/20} v(xdut.xpump.xc1.1)={vdd+1*(vtop-vdd)/20} v(xdut.xpump.n2)={vdd+2*(vtop-vdd)/20} v(xdut.xpump.xc2.1)={vdd+2*(vtop-vdd)/20} v(xdut.xpump.n3)={vdd+3*(vtop-vdd)/20} v(xdut.xpump.xc3.1)={vdd+3*(vtop-vdd)/20}
.ic v(xdut.xpump.n4)={vdd+4*(vtop-vdd)/20} v(xdut.xpump.xc4.1)={vdd+4*(vtop-vdd)/20} v(xdut.xpump.n5)={vdd+5*(vtop-vdd)/20} v(xdut.xpump.xc5.1)={vdd+5*(vtop-vdd)/20} v(xdut.xpump.n6)={vdd+6*(vtop-vdd)/20} v(xdut.xpump.xc6.1)={vdd+6*(vtop-vdd)/20}
.ic v(xdut.xpump.n7)={vdd+7*(vtop-vdd)/20} v(xdut.xpump.xc7.1)={vdd+7*(vtop-vdd)/20} v(xdut.xpump.n8)={vdd+8*(vtop-vdd)/20} v(xdut.xpump.xc8.1)={vdd+8*(vtop-vdd)/20} v(xdut.xpump.n9)={vdd+9*(vtop-vdd)/20} v(xdut.xpump.xc9.1)={vdd+9*(vtop-vdd)/20}
.ic v(xdut.xpump.n10)={vdd+10*(vtop-vdd)/20} v(xdut.xpump.xc10.1)={vdd+10*(vtop-vdd)/20} v(xdut.xpump.n11)={vdd+11*(vtop-vdd)/20} v(xdut.xpump.xc11.1)={vdd+11*(vtop-vdd)/20} v(xdut.xpump.n12)={vdd+12*(vtop-vdd)/20} v(xdut.xpump.xc12.1)={vdd+12*(vtop-vdd)/20}
.ic v(xdut.xpump.n13)={vdd+13*(vtop-vdd)/20} v(xdut.xpump.xc13.1)={vdd+13*(vtop-vdd)/20} v(xdut.xpump.n14)={vdd+14*(vtop-vdd)/20} v(xdut.xpump.xc14.1)={vdd+14*(vtop-vdd)/20} v(xdut.xpump.n15)={vdd+15*(vtop-vdd)/20} v(xdut.xpump.xc15.1)={vdd+15*(vtop-vdd)/20}
.ic v(xdut.xpump.n16)={vdd+16*(vtop-vdd)/20} v(xdut.xpump.xc16.1)={vdd+16*(vtop-vdd)/20} v(xdut.xpump.n17)={vdd+17*(vtop-vdd)/20} v(xdut.xpump.xc17.1)={vdd+17*(vtop-vdd)/20} v(xdut.xpump.n18)={vdd+18*(vtop-vdd)/20} v(xdut.xpump.xc18.1)={vdd+18*(vtop-vdd)/20}
.ic v(xdut.xpump.n19)={vdd+19*(vtop-vdd)/20} v(xdut.xpump.xc19.1)={vdd+19*(vtop-vdd)/20} v(xdut.xpump.n20)={vdd+20*(vtop-vdd)/20} v(xdut.xpump.xc20.1)={vdd+20*(vtop-vdd)/20}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The clamp's leak at 0.8 V first, with the TEG held off: that clamp is not clocked, and its nodes
* settle in milliseconds whatever the ring's speed. A 20 us step bound stopped this run at ff_hot at
* 2.6 ms ('timestep too small' at VIN); 5 us runs through.
alterparam tteg=1
reset
save i(vilk)
tran 1n 4m 0 5u uic
meas tran ilk avg i(vilk) from=3m to=4m
let i_leak_800mv_na = ilk*1e9
echo "i_leak_800mv_na = $&i_leak_800mv_na"

* period from the 2nd to the 6th rising edge of n0n, for the step bound and the run's length
alterparam tteg=0
reset
save v(n0n)
stop when v(n0n) < 0.4
tran 10n 20 0 0.2u uic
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

* Start at the row's 1.3 V, above the clamp's level, and run in steps of 25 ring cycles until VP's mean
* over a step lies within 2 mV of the step before, then 25 cycles more; stop at 100 cycles in any case.
* From below, VP would climb at the pump's rate, hundreds of cycles at about 7 s of CPU each (1.1 MHz
* ring at tt); from above, the clamp pulls it down within tens of cycles, and a VP that falls from 1.3 V
* settles below it.
save v(vin) v(vp) v(n0n) v(tclk) v(xdut.xcore.xring.n0)
let t_next = 25*$per_s
stop when v(tclk) > $&t_next
tran 10n 20 0 $tmax_s uic
let per = $per_s
let c_end = 100
let t_prev = 0
let m_prev = -1
let done = 0
while done < 1
  let len = length(time)
  let t_now = time[len-1]
  let hi = v(n0n) gt 0.5
  let up = hi[1,len-1] gt hi[0,len-2]
  let cycles = mean(up)*(len-1)
  if t_now <= t_prev
    echo "clamp: the run stopped at $&t_now s short of its count"
    let done = 1
  end

  * VP's time-weighted mean over this step
  let late = time gt t_prev
  let dt = time[1,len-1] - time[0,len-2]
  let wt = late[1,len-1]*dt
  let m_now = mean(v(vp)[1,len-1]*wt)/mean(wt)
  if c_end > 99
    if abs(m_now - m_prev) < 2e-3
      let c_end = cycles + 25
      echo "clamp: VP settled by cycle $&cycles"
    end
  end
  let m_prev = m_now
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
echo "clamp: ended at cycle $&cycles"
let vin = v(vin)
let vp = v(vp)
let n0 = v(xdut.xcore.xring.n0)
wrdata clamp.txt vin vp n0
.endc
.end
