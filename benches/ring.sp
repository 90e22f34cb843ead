* ring: main-ring swing and frequency with its real load, after the race
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/benches/parts.spice
.param vpre=0.4
xteg vin 0 teg_src
xdut vin 0 vp sf fs charger
xdet vp en 0 detector
xcen en 0 cap_cmim w=6.3u l=6.3u

* Bench aids outside the macro: tclk follows time (a stop on it sets no breakpoint), n0n is ring node n0
* less n1, over twice VIN's set level, about 0.5 (it crosses 0.5 twice a cycle whatever the stages'
* common level, which an uncompensated ring at a skewed corner moves). flagset is above 0 once a
* flag is over 60% of VL.
vclk tclk 0 pwl(0 0 100 100)
bn0 n0n 0 v=0.5+(v(xdut.xcore.xring.n0)-v(xdut.xcore.xring.n1))/(2*{vdd})
bfl flagset 0 v=(v(xdut.xcore.xrace.vl) > 0.05) ? max(max(v(xdut.xcore.xrace.qt), v(sf)), v(fs)) - 0.6*v(xdut.xcore.xrace.vl) : -1

* VP at vpre, the ladder graded from VIN to it (node k at VIN + k (vpre - VIN) / 20)
.ic v(vp)={vpre} v(xdut.xpump.xcvp.1)={vpre}
.ic v(xdut.xpump.n1)={vdd+1*(vpre-vdd)/20} v(xdut.xpump.xc1.1)={vdd+1*(vpre-vdd)/20} v(xdut.xpump.n2)={vdd+2*(vpre-vdd)/20} v(xdut.xpump.xc2.1)={vdd+2*(vpre-vdd)/20} v(xdut.xpump.n3)={vdd+3*(vpre-vdd)/20} v(xdut.xpump.xc3.1)={vdd+3*(vpre-vdd)/20}
.ic v(xdut.xpump.n4)={vdd+4*(vpre-vdd)/20} v(xdut.xpump.xc4.1)={vdd+4*(vpre-vdd)/20} v(xdut.xpump.n5)={vdd+5*(vpre-vdd)/20} v(xdut.xpump.xc5.1)={vdd+5*(vpre-vdd)/20} v(xdut.xpump.n6)={vdd+6*(vpre-vdd)/20} v(xdut.xpump.xc6.1)={vdd+6*(vpre-vdd)/20}
.ic v(xdut.xpump.n7)={vdd+7*(vpre-vdd)/20} v(xdut.xpump.xc7.1)={vdd+7*(vpre-vdd)/20} v(xdut.xpump.n8)={vdd+8*(vpre-vdd)/20} v(xdut.xpump.xc8.1)={vdd+8*(vpre-vdd)/20} v(xdut.xpump.n9)={vdd+9*(vpre-vdd)/20} v(xdut.xpump.xc9.1)={vdd+9*(vpre-vdd)/20}
.ic v(xdut.xpump.n10)={vdd+10*(vpre-vdd)/20} v(xdut.xpump.xc10.1)={vdd+10*(vpre-vdd)/20} v(xdut.xpump.n11)={vdd+11*(vpre-vdd)/20} v(xdut.xpump.xc11.1)={vdd+11*(vpre-vdd)/20} v(xdut.xpump.n12)={vdd+12*(vpre-vdd)/20} v(xdut.xpump.xc12.1)={vdd+12*(vpre-vdd)/20}
.ic v(xdut.xpump.n13)={vdd+13*(vpre-vdd)/20} v(xdut.xpump.xc13.1)={vdd+13*(vpre-vdd)/20} v(xdut.xpump.n14)={vdd+14*(vpre-vdd)/20} v(xdut.xpump.xc14.1)={vdd+14*(vpre-vdd)/20} v(xdut.xpump.n15)={vdd+15*(vpre-vdd)/20} v(xdut.xpump.xc15.1)={vdd+15*(vpre-vdd)/20}
.ic v(xdut.xpump.n16)={vdd+16*(vpre-vdd)/20} v(xdut.xpump.xc16.1)={vdd+16*(vpre-vdd)/20} v(xdut.xpump.n17)={vdd+17*(vpre-vdd)/20} v(xdut.xpump.xc17.1)={vdd+17*(vpre-vdd)/20} v(xdut.xpump.n18)={vdd+18*(vpre-vdd)/20} v(xdut.xpump.xc18.1)={vdd+18*(vpre-vdd)/20}
.ic v(xdut.xpump.n19)={vdd+19*(vpre-vdd)/20} v(xdut.xpump.xc19.1)={vdd+19*(vpre-vdd)/20} v(xdut.xpump.n20)={vdd+20*(vpre-vdd)/20} v(xdut.xpump.xc20.1)={vdd+20*(vpre-vdd)/20}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
reset

* Run in steps of 25 cycles until a flag has latched, then 40 cycles more; stop at 200 cycles with
* none (the slowest latch seen, at ss_cold, came by cycle 74). The post script judges the last 12 cycles.
save v(vin) v(vp) v(sf) v(fs) v(n0n) v(tclk) v(flagset) v(xdut.xcore.xrace.qt) v(xdut.xcore.xrace.vl) v(xdut.xcore.xring.n0) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.n2) v(xdut.xcore.xring.n3) v(xdut.xcore.xring.n4) v(xdut.xcore.xring.n5) v(xdut.xcore.xring.n6) v(xdut.xcore.xring.n7) v(xdut.xcore.xring.n8) v(xdut.xcore.xring.n9) v(xdut.xcore.xring.n10) v(xdut.xcore.xring.n11) v(xdut.xcore.xring.n12)
let t_next = 25*$per_s
stop when v(tclk) > $&t_next
tran 10n 20 0 $tmax_s uic
let per = $per_s
let c_end = 200
let t_prev = -1
let done = 0
while done < 1
  let len = length(time)
  let t_now = time[len-1]
  let hi = v(n0n) gt 0.5
  let up = hi[1,len-1] gt hi[0,len-2]
  let cycles = mean(up)*(len-1)
  if t_now <= t_prev
    echo "ring: the run stopped at $&t_now s short of its count"
    let done = 1
  end
  let t_prev = t_now
  if c_end > 199
    if vecmax(v(flagset)) > 0
      let c_end = cycles + 40
      echo "ring: a flag latched by cycle $&cycles"
    end
  end
  if cycles ge c_end
    let done = 1
  end
  if done < 1
    let t_next = t_now + 25*per
    if cycles > 3
      let per = t_now/cycles
    end
    if (c_end - cycles) < 25
      let t_next = t_now + (c_end - cycles + 0.5)*per
    end
    delete all
    stop when v(tclk) > $&t_next
    resume
  end
end
echo "ring: ended at cycle $&cycles"
let vin = v(vin)
let vp = v(vp)
let sf = v(sf)
let fs = v(fs)
let qt = v(xdut.xcore.xrace.qt)
let vl = v(xdut.xcore.xrace.vl)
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
wrdata ring.txt vin vp sf fs qt vl n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12
.endc
.end
