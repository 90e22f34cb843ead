pulse_gen bench: on-time, switching rate, charge per pulse and peak inductor current at VDDP 0.35/0.5/0.8/1.2 V; off currents
* The pulse generator with its boost switch and Schottky rectifier, the bench inductor, the TEG at {vdd}
* (100 mV through rteg) and the output network. VP comes from a stiff bench source at the level through
* 10 kohm into a 200 pF MIM reservoir (the pump's Cvp); EN comes from a bench source swinging to the same
* level with a 10 us edge through 100 kohm. Every run starts in a transient: the TEG and VP ramp from 0 V
* with 10 us edges, EN rises at 40 us.
* VOUT starts at 0 V and is held low by a bench-only 2 kohm resistor beside bench_out, so that it stays far
* below VP over the few pulses of each run and the selector keeps feeding VDDP from VP: the bench then
* reads the first pulses of a burst, with VDDP = VP minus the header and selector drop.
* A last run holds VP at 0.65 V (the nominal detect voltage) with EN low for 20 ms, without the 2 kohm
* hold, and reads the settled off currents: from VP (header and EN inverter), into LX (the switch), and
* the whole TEG current before EN (switch plus the TEG - inductor - Schottky - rload path).
.include $ROOT/benches/parts.spice
* reltol 1e-4 here (the configuration's 1e-3 serves the benches without the boost): at 1e-3 the
* Schottky's inner node stops the transient with 'timestep too small' when it starts to conduct.
.option reltol=1e-4
.param vpl=0.5 ten=40u rhold=2k tenoff=1

xteg vin 0 teg_src
vil vin vin_l 0
xind vin_l lx bench_ind
xdut vp en lx vout_b 0 pulse_gen
vio vout_b vout 0
xout vout 0 bench_out
rhold vout 0 {rhold}

* VP: stiff source at the level, 10 kohm, Cvp 200 pF (cap_cmim 365 x 365 um)
vsrc vs 0 pwl(0 0 10u {vpl})
rsrc vs vp 10k
xcvp vp 0 cap_cmim w=365u l=365u
* EN: swings 0 -> vpl with a 10 us edge at ten, 100 kohm source resistance
ven ens 0 pwl(0 0 {ten} 0 {ten+10u} {vpl})
ren ens en 100k

.control
set num_threads=1
save vp xdut.gb xdut.vddp vout vsrc#branch vil#branch vio#branch
* figures per level carry the level in mV: t_on_us_350 is the on-time at VP = 0.35 V
let tonv = vector(4)
let k = 0
foreach mv 350 500 800 1200
  let lvl = $mv/1000
  alterparam vpl = $&lvl
  reset
  tran 20n 300u uic
  let h = lvl/2
  * pulses 2 and 3 (the first runs while VDDP settles)
  meas tran tr2_$mv when v(xdut.gb)=$&h rise=2
  meas tran tf2_$mv when v(xdut.gb)=$&h fall=2
  meas tran tr3_$mv when v(xdut.gb)=$&h rise=3
  meas tran tf3_$mv when v(xdut.gb)=$&h fall=3
  meas tran tr4_$mv when v(xdut.gb)=$&h rise=4
  let r2 = tr2_$mv
  let f2 = tf2_$mv
  let r3 = tr3_$mv
  let f3 = tf3_$mv
  let r4 = tr4_$mv
  let ton = ((f2-r2)+(f3-r3))/2*1e6
  let fsw = 2/(r4-r2)/1e3
  meas tran qsrc_$mv integ vsrc#branch from=$&r2 to=$&r4
  meas tran ilpk_$mv max vil#branch from=$&r2 to=$&r4
  meas tran vdmin_$mv min v(xdut.vddp) from=$&r2 to=$&r4
  meas tran vomax_$mv max v(vout) from=$&r2 to=$&r4
  let qp = -qsrc_$mv
  let qp = qp/2*1e12
  let ilp = ilpk_$mv
  let ilp = ilp*1e3
  let vdm = vdmin_$mv
  let vom = vomax_$mv
  echo "t_on_us_$mv = $&ton"
  echo "f_sw_khz_$mv = $&fsw"
  echo "q_pulse_pc_$mv = $&qp"
  echo "il_pk_ma_$mv = $&ilp"
  echo "vddp_min_v_$mv = $&vdm"
  echo "vout_max_v_$mv = $&vom"
  let tonv[k] = ton
  let k = k + 1
end
let tmin = vecmin(tonv)
let tmax = vecmax(tonv)
echo "t_on_us_min = $&tmin"
echo "t_on_us_max = $&tmax"
* off currents: VP at 0.65 V, EN held low, no VOUT hold
alterparam vpl = 0.65
alterparam ten = 1
alterparam rhold = 1e12
reset
tran 1u 20m uic
meas tran ivp avg vsrc#branch from=19m to=20m
meas tran ilx avg vil#branch from=19m to=20m
meas tran iout avg vio#branch from=19m to=20m
let ioff = -ivp*1e9
let ilxoff = (ilx - iout)*1e9
let iteg = ilx*1e9
echo "i_off_na = $&ioff"
echo "i_lx_off_na = $&ilxoff"
echo "i_vin_off_na = $&iteg"
.endc
.end
