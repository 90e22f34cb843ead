* pump: output current at two loads, stage gain, and the load on VP
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/benches/parts.spice
.param vload=0.3 tteg=0 vramp=0

* charger into a stiff source on VP through an ammeter
xteg vin 0 teg_src tdel={tteg}
xdut vin 0 vpc sf fs charger
viout vpc vps 0
vload vps 0 {vload}

* the other loads on VP before EN, alone on a slow ramp: detector, pulse generator with EN held low,
* and the race's flag-rail OR (its rings stopped, VDD at 0 V); held at 0.5 V in the pump's runs, where
* at 0 V they stopped ngspice ('timestep too small' at 2.7 ms, tt)
vlr lrs 0 pwl(0 {0.5-0.1*vramp} 2m {0.5-0.1*vramp} 72m {0.5+0.25*vramp})
vilr lrs lvp 0
xldet lvp len 0 detector
xcen len 0 cap_cmim w=6.3u l=6.3u
xlpg lvp 0 lxl voutl 0 pulse_gen
rlxl lxl 0 1k
rvol voutl 0 470k
xlrace 0 0 lvp sfl fsl corner_detect

* Bench aids outside the macro: tclk follows time (a stop on it sets no breakpoint), n0n is ring node n0
* less n1, over twice VIN's set level, about 0.5. It crosses 0.5 twice a cycle whatever the stages'
* common level, which an uncompensated ring at a skewed corner moves.
vclk tclk 0 pwl(0 0 100 100)
bn0 n0n 0 v=0.5+(v(xdut.xcore.xring.n0)-v(xdut.xcore.xring.n1))/(2*{vdd})

* the ladder graded from VIN to the load (node k at VIN + k (vload - VIN) / 20)
.ic v(xdut.xpump.n1)={vdd+1*(vload-vdd)/20} v(xdut.xpump.xc1.1)={vdd+1*(vload-vdd)/20} v(xdut.xpump.n2)={vdd+2*(vload-vdd)/20} v(xdut.xpump.xc2.1)={vdd+2*(vload-vdd)/20} v(xdut.xpump.n3)={vdd+3*(vload-vdd)/20} v(xdut.xpump.xc3.1)={vdd+3*(vload-vdd)/20}
.ic v(xdut.xpump.n4)={vdd+4*(vload-vdd)/20} v(xdut.xpump.xc4.1)={vdd+4*(vload-vdd)/20} v(xdut.xpump.n5)={vdd+5*(vload-vdd)/20} v(xdut.xpump.xc5.1)={vdd+5*(vload-vdd)/20} v(xdut.xpump.n6)={vdd+6*(vload-vdd)/20} v(xdut.xpump.xc6.1)={vdd+6*(vload-vdd)/20}
.ic v(xdut.xpump.n7)={vdd+7*(vload-vdd)/20} v(xdut.xpump.xc7.1)={vdd+7*(vload-vdd)/20} v(xdut.xpump.n8)={vdd+8*(vload-vdd)/20} v(xdut.xpump.xc8.1)={vdd+8*(vload-vdd)/20} v(xdut.xpump.n9)={vdd+9*(vload-vdd)/20} v(xdut.xpump.xc9.1)={vdd+9*(vload-vdd)/20}
.ic v(xdut.xpump.n10)={vdd+10*(vload-vdd)/20} v(xdut.xpump.xc10.1)={vdd+10*(vload-vdd)/20} v(xdut.xpump.n11)={vdd+11*(vload-vdd)/20} v(xdut.xpump.xc11.1)={vdd+11*(vload-vdd)/20} v(xdut.xpump.n12)={vdd+12*(vload-vdd)/20} v(xdut.xpump.xc12.1)={vdd+12*(vload-vdd)/20}
.ic v(xdut.xpump.n13)={vdd+13*(vload-vdd)/20} v(xdut.xpump.xc13.1)={vdd+13*(vload-vdd)/20} v(xdut.xpump.n14)={vdd+14*(vload-vdd)/20} v(xdut.xpump.xc14.1)={vdd+14*(vload-vdd)/20} v(xdut.xpump.n15)={vdd+15*(vload-vdd)/20} v(xdut.xpump.xc15.1)={vdd+15*(vload-vdd)/20}
.ic v(xdut.xpump.n16)={vdd+16*(vload-vdd)/20} v(xdut.xpump.xc16.1)={vdd+16*(vload-vdd)/20} v(xdut.xpump.n17)={vdd+17*(vload-vdd)/20} v(xdut.xpump.xc17.1)={vdd+17*(vload-vdd)/20} v(xdut.xpump.n18)={vdd+18*(vload-vdd)/20} v(xdut.xpump.xc18.1)={vdd+18*(vload-vdd)/20}
.ic v(xdut.xpump.n19)={vdd+19*(vload-vdd)/20} v(xdut.xpump.xc19.1)={vdd+19*(vload-vdd)/20} v(xdut.xpump.n20)={vdd+20*(vload-vdd)/20} v(xdut.xpump.xc20.1)={vdd+20*(vload-vdd)/20}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the load on VP against VP, with the TEG held off
alterparam tteg=1
alterparam vramp=1
reset
save i(vilr) v(lvp)
tran 1n 72m 0 50u uic
foreach mv 450 500 550 600 650 700
  let lv = $mv/1000
  meas tran tl_$mv when v(lvp)=$&lv
  let t1 = tl_$mv - 1m
  let t2 = tl_$mv + 1m
  meas tran il_$mv avg i(vilr) from=$&t1 to=$&t2
  let ina = il_$mv*1e9
  echo "i_load_$mv = $&ina"
end

* period from the 2nd to the 6th rising edge of n0n, for the step bound and the run's length
alterparam tteg=0
alterparam vramp=0
reset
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

* two loads, 400 cycles each (the ladder settles in a few N^2 / 3 cycles); means over the last 100
foreach mv 300 500
  let lv = $mv/1000
  alterparam vload = $&lv
  reset
  save v(n0n) i(viout) v(xdut.xpump.n20) v(vin) v(sf) v(fs)
  let t_end = 400*$per_s
  tran 10n $&t_end 0 $tmax_s uic
  let len = length(time)
  let hi = v(n0n) gt 0.5
  let up = hi[1,len-1] gt hi[0,len-2]
  let tt_up = time[1,len-1]*up
  let t_last = vecmax(tt_up)
  let cyc = mean(up)*(len-1)
  let t_from = t_last - 100*t_last/cyc
  meas tran io avg i(viout) from=$&t_from to=$&t_last
  meas tran vn avg v(xdut.xpump.n20) from=$&t_from to=$&t_last
  meas tran vi avg v(vin) from=$&t_from to=$&t_last
  let ina = io*1e9
  let g = (vn - vi)/20*1e3
  let fk = cyc/t_last/1e3
  echo "i_out_na_$mv = $&ina"
  set io_$mv = "$&ina"
  echo "stage_gain_mv_$mv = $&g"
  echo "ring_khz_$mv = $&fk"
  let sfl = v(sf)[len-1]
  let fsl = v(fs)[len-1]
  echo "sf_v_$mv = $&sfl"
  echo "fs_v_$mv = $&fsl"
end

* Thevenin source of the two loads
let r_out = 0.2/(($io_300 - $io_500)*1e-9)
let v_oc = 0.3 + $io_300*1e-9*r_out
let r_mohm = r_out/1e6
echo "r_out_mohm = $&r_mohm"
echo "v_oc_v = $&v_oc"
.endc
.end
