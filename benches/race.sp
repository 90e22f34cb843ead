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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vp) v(sf) v(fs) v(xdut.xcore.xrace.qt) v(xdut.xcore.xrace.vl) v(xdut.xcore.xrace.rt0) v(xdut.xcore.xrace.rs0) v(xdut.xcore.xrace.rf0) v(xdut.xcore.xrace.fpt) v(xdut.xcore.xrace.fps) v(xdut.xcore.xrace.fpf)
tran 2u 60m 0 4u uic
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
wrdata race.txt vin vp sf fs qt vl rt0 rs0 rf0 fpt fps fpf
.endc
.end
