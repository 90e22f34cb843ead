* coldstart: the whole macro from cold at typical
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/cells/hoard_ember.spice
.include $ROOT/benches/parts.spice
.param tteg=0 vramp=0

* macro and bench parts
xteg vin 0 teg_src tdel={tteg}
vmacro vin vinm 0
xdut vinm lx vout 0 hoard_ember
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out

* release voltage: a second detector on a slow ramp up and down, with its enable load
vrm vrms 0 pwl(0 0 0.2m {0.3*vramp} 13.2m {0.95*vramp} 14m {0.95*vramp} 27m {0.3*vramp})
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
tran 1n 27m 0 10u uic
meas tran t_det when v(ddm)=0 rise=1 td=0.5m
meas tran vdet_v find v(vdm) at=t_det
meas tran t_rel when v(ddm)=0 fall=1 td=14m
meas tran v_release_v find v(vdm) at=t_rel
set vrel_value = "$&v_release_v"

* cold start: run to the first crossing of VOUT over VP, then to the 12th rising edge of the switch gate
* after it (the take-over is scored on the 10 pulses that follow the crossing)
alterparam tteg=0
alterparam vramp=0
reset
save v(vin) v(xdut.vp) v(xdut.en) v(xdut.xpg.gb) i(vil) i(vmacro) v(vout) v(xdut.xpg.vddp) v(dto)
stop when v(dto) > 0
tran 10n 100m 0 4u uic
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
let imacro = i(vmacro)
let vout = v(vout)
let vddp = v(xdut.xpg.vddp)
let vrel = 0*vp + $vrel_value
wrdata coldstart.txt vin vp en gb il imacro vout vddp vrel
.endc
.end
