* coldstart: the whole macro from cold at typical (rows function_typical, input_current; design review R1, R5)
* Circuit: hoard_ember with the bench parts: the TEG model into VIN; the inductor from VIN to LX; the output
* network (cout, rload, output clamp) on VOUT. Ammeters: vmacro into the macro's VIN pin, vil into the
* inductor (positive while it charges).
* Start: every node at 0 V (uic), TEG step with a 10 us edge. The run stops once VOUT is 0.2 V past VP (clearly
* past the take-over), or at 100 ms, the row's limit.
* Figures (post script): t_fire_ms (first switch pulse: inductor current >= 0.5 mA), t_takeover_ms (VOUT passes
* VP while EN is still high), takeover, iin_mean_ua (mean TEG current from the step to EN rising) with its split
* into the macro's VIN pin (iin_macro_ua) and the boost path (iin_boost_ua), il_pk_ma; also a plot.
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/cells/hoard_ember.spice
.include $ROOT/benches/parts.spice
* reltol 1e-4 here (the configuration's 1e-3 serves the benches without the boost): at 1e-3 the
* Schottky's inner node stops the transient with 'timestep too small' when it starts to conduct.
.option reltol=1e-4
xteg vin 0 teg_src
vmacro vin vinm 0
xdut vinm lx vout 0 hoard_ember
vil vin ila 0
xl ila lx bench_ind
xout vout 0 bench_out
* bench probe for the stop condition only (reads two nodes, loads none)
bdto dto 0 v=v(vout)-v(xdut.vp)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(xdut.vp) v(xdut.en) v(xdut.xpg.gb) i(vil) i(vmacro) v(vout) v(lx) v(dto)
stop when v(dto) > 0.2
tran 2u 100m 0 4u uic
let vin = v(vin)
let vp = v(xdut.vp)
let en = v(xdut.en)
let gb = v(xdut.xpg.gb)
let il = i(vil)
let imacro = i(vmacro)
let vout = v(vout)
wrdata coldstart.txt vin vp en gb il imacro vout
.endc
.end
