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
.ic v(vp)={vpre} v(xdut.xpump.xcvp.1)={vpre}
.ic v(xdut.xpump.n1)={vdd+1*(vpre-vdd)/24} v(xdut.xpump.xc1.1)={vdd+1*(vpre-vdd)/24} v(xdut.xpump.n2)={vdd+2*(vpre-vdd)/24} v(xdut.xpump.xc2.1)={vdd+2*(vpre-vdd)/24} v(xdut.xpump.n3)={vdd+3*(vpre-vdd)/24} v(xdut.xpump.xc3.1)={vdd+3*(vpre-vdd)/24}
.ic v(xdut.xpump.n4)={vdd+4*(vpre-vdd)/24} v(xdut.xpump.xc4.1)={vdd+4*(vpre-vdd)/24} v(xdut.xpump.n5)={vdd+5*(vpre-vdd)/24} v(xdut.xpump.xc5.1)={vdd+5*(vpre-vdd)/24} v(xdut.xpump.n6)={vdd+6*(vpre-vdd)/24} v(xdut.xpump.xc6.1)={vdd+6*(vpre-vdd)/24}
.ic v(xdut.xpump.n7)={vdd+7*(vpre-vdd)/24} v(xdut.xpump.xc7.1)={vdd+7*(vpre-vdd)/24} v(xdut.xpump.n8)={vdd+8*(vpre-vdd)/24} v(xdut.xpump.xc8.1)={vdd+8*(vpre-vdd)/24} v(xdut.xpump.n9)={vdd+9*(vpre-vdd)/24} v(xdut.xpump.xc9.1)={vdd+9*(vpre-vdd)/24}
.ic v(xdut.xpump.n10)={vdd+10*(vpre-vdd)/24} v(xdut.xpump.xc10.1)={vdd+10*(vpre-vdd)/24} v(xdut.xpump.n11)={vdd+11*(vpre-vdd)/24} v(xdut.xpump.xc11.1)={vdd+11*(vpre-vdd)/24} v(xdut.xpump.n12)={vdd+12*(vpre-vdd)/24} v(xdut.xpump.xc12.1)={vdd+12*(vpre-vdd)/24}
.ic v(xdut.xpump.n13)={vdd+13*(vpre-vdd)/24} v(xdut.xpump.xc13.1)={vdd+13*(vpre-vdd)/24} v(xdut.xpump.n14)={vdd+14*(vpre-vdd)/24} v(xdut.xpump.xc14.1)={vdd+14*(vpre-vdd)/24} v(xdut.xpump.n15)={vdd+15*(vpre-vdd)/24} v(xdut.xpump.xc15.1)={vdd+15*(vpre-vdd)/24}
.ic v(xdut.xpump.n16)={vdd+16*(vpre-vdd)/24} v(xdut.xpump.xc16.1)={vdd+16*(vpre-vdd)/24} v(xdut.xpump.n17)={vdd+17*(vpre-vdd)/24} v(xdut.xpump.xc17.1)={vdd+17*(vpre-vdd)/24} v(xdut.xpump.n18)={vdd+18*(vpre-vdd)/24} v(xdut.xpump.xc18.1)={vdd+18*(vpre-vdd)/24}
.ic v(xdut.xpump.n19)={vdd+19*(vpre-vdd)/24} v(xdut.xpump.xc19.1)={vdd+19*(vpre-vdd)/24} v(xdut.xpump.n20)={vdd+20*(vpre-vdd)/24} v(xdut.xpump.xc20.1)={vdd+20*(vpre-vdd)/24} v(xdut.xpump.n21)={vdd+21*(vpre-vdd)/24} v(xdut.xpump.xc21.1)={vdd+21*(vpre-vdd)/24}
.ic v(xdut.xpump.n22)={vdd+22*(vpre-vdd)/24} v(xdut.xpump.xc22.1)={vdd+22*(vpre-vdd)/24} v(xdut.xpump.n23)={vdd+23*(vpre-vdd)/24} v(xdut.xpump.xc23.1)={vdd+23*(vpre-vdd)/24} v(xdut.xpump.n24)={vdd+24*(vpre-vdd)/24} v(xdut.xpump.xc24.1)={vdd+24*(vpre-vdd)/24}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vp) v(sf) v(fs) v(xdut.xcore.xrace.qt) v(xdut.xcore.xrace.vl) v(xdut.xcore.xring.n0) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.n2) v(xdut.xcore.xring.n3) v(xdut.xcore.xring.n4) v(xdut.xcore.xring.n5) v(xdut.xcore.xring.n6) v(xdut.xcore.xring.n7) v(xdut.xcore.xring.n8) v(xdut.xcore.xring.n9) v(xdut.xcore.xring.n10) v(xdut.xcore.xring.n11) v(xdut.xcore.xring.n12)
tran 1n 12m 0 4u uic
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
