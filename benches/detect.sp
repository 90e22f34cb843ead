* detect: the detector alone on a slow VP ramp through a real source (schematic)
*
* VP is fed like the pump feeds it: a ramp source behind 10 Mohm into the 200 pF reservoir (Cvp,
* cap_cmim). 10 Mohm makes the source's current depend on VP as the pump's does (a detector that
* draws tens of nA near its trip point visibly stalls VP here, as it would on the pump's few nA),
* while its 2 ms time constant with Cvp still lets VP track the slow ramp within ~5 mV. EN carries
* the pulse generator's enable input as a 60 fF cap_cmim (6.3u x 6.3u).
* Ramp: 0 -> 0.4 V in 20 ms (VP rises at <= 20 V/s, like the pump's VP at ss_cold), hold 0.4 V to
* 40 ms (the 0.4 V supply current is averaged over 30-40 ms, once settled), 0.4 -> 0.52 V by 52 ms,
* 0.52 -> 0.78 V at 2.5 V/s (Vdet lies in 0.57-0.75 V at every corner and temperature), 1.0 V by
* 176 ms, hold, back to 0.55 V by 204 ms, then 0.55 -> 0.37 V at 2.5 V/s for the release
* (0.39-0.52 V).
* The time step is capped at 3 us: with steps of 15-120 us ngspice aborted ('timestep too small',
* NaN out of the PSP gate-current model at the detector's regenerative edge) in about 3 % of runs;
* with smaller steps the rate fell (0 of 120 scratch runs at <= 9 us, 1 of 20 mismatch samples at
* 5 us before the 1 fF on the detector's MF/MF2 node). About 27 s of CPU at tt.
*
* The detector's nodes carry pA: this bench keeps reltol at 1e-4 (the project's 1e-3 let a tt 70 C run
* abort at the regenerative edge); the deck's option follows the configuration's and overrides it.
.option reltol=1e-4
vramp src 0 pwl(0 0 20m 0.4 40m 0.4 52m 0.52 156m 0.78 176m 1.0 186m 1.0 204m 0.55 276m 0.37)
rsrc src vp 10meg
xcvp vp 0 cap_cmim w=365u l=365u
* 1 kohm of wiring from the reservoir to the detector pin (1 nA -> 1 uV)
rpin vp vpw 1k
* zero-volt sense source: the detector's supply current
vsense vpw vpd 0
xdut vpd en 0 detector
xcen en 0 cap_cmim w=6.3u l=6.3u
.save v(vpd) v(en) i(vsense)

.control
set num_threads=1
tran 10n 276m 0 3u uic
let idet = i(vsense)
* first rise of EN through half its rail (the first millisecond, VP < 20 mV, is skipped)
meas tran t_cross when v(en)=v(vpd)/2 rise=1 td=1m
meas tran vdet_v find v(vpd) at=t_cross
meas tran i400 avg idet from=30m to=40m
let vlo = vdet_v - 0.04
let vhi = vdet_v - 0.02
meas tran t_lo when v(vpd)=vlo rise=1 td=40m
meas tran t_hi when v(vpd)=vhi rise=1 td=40m
meas tran ivdet avg idet from=t_lo to=t_hi
meas tran t_rel when v(en)=v(vpd)/2 fall=1 td=186m
meas tran v_release_v find v(vpd) at=t_rel
let i_400mv_na = i400*1e9
let i_vdet_na = ivdet*1e9
echo "vdet_v = $&vdet_v"
echo "i_400mv_na = $&i_400mv_na"
echo "i_vdet_na = $&i_vdet_na"
echo "v_release_v = $&v_release_v"
.endc
.end
