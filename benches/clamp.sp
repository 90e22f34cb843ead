* clamp: the pump output at the highest input
.include $ROOT/cells/main_ring.spice
.include $ROOT/cells/clk_driver.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/charger.spice
.include $ROOT/benches/parts.spice
.param vpre=1.1 vtop=1.25
xteg vin 0 teg_src
xdut vin 0 vp sf fs charger
xdet vp en 0 detector
xcen en 0 cap_cmim w=6.3u l=6.3u
* the leak at 0.8 V: 0.8 V rising in 10 us, 1 kohm, ammeter, clamp
vlk lks 0 pwl(0 0 10u 0.8)
rlk lks lkm 1k
vilk lkm lk 0
xclk lk 0 clamp
.ic v(vp)={vpre} v(xdut.xpump.xcvp.1)={vpre}
.ic v(xdut.xpump.n1)={vdd+1*(vtop-vdd)/24} v(xdut.xpump.xc1.1)={vdd+1*(vtop-vdd)/24} v(xdut.xpump.n2)={vdd+2*(vtop-vdd)/24} v(xdut.xpump.xc2.1)={vdd+2*(vtop-vdd)/24} v(xdut.xpump.n3)={vdd+3*(vtop-vdd)/24} v(xdut.xpump.xc3.1)={vdd+3*(vtop-vdd)/24}
.ic v(xdut.xpump.n4)={vdd+4*(vtop-vdd)/24} v(xdut.xpump.xc4.1)={vdd+4*(vtop-vdd)/24} v(xdut.xpump.n5)={vdd+5*(vtop-vdd)/24} v(xdut.xpump.xc5.1)={vdd+5*(vtop-vdd)/24} v(xdut.xpump.n6)={vdd+6*(vtop-vdd)/24} v(xdut.xpump.xc6.1)={vdd+6*(vtop-vdd)/24}
.ic v(xdut.xpump.n7)={vdd+7*(vtop-vdd)/24} v(xdut.xpump.xc7.1)={vdd+7*(vtop-vdd)/24} v(xdut.xpump.n8)={vdd+8*(vtop-vdd)/24} v(xdut.xpump.xc8.1)={vdd+8*(vtop-vdd)/24} v(xdut.xpump.n9)={vdd+9*(vtop-vdd)/24} v(xdut.xpump.xc9.1)={vdd+9*(vtop-vdd)/24}
.ic v(xdut.xpump.n10)={vdd+10*(vtop-vdd)/24} v(xdut.xpump.xc10.1)={vdd+10*(vtop-vdd)/24} v(xdut.xpump.n11)={vdd+11*(vtop-vdd)/24} v(xdut.xpump.xc11.1)={vdd+11*(vtop-vdd)/24} v(xdut.xpump.n12)={vdd+12*(vtop-vdd)/24} v(xdut.xpump.xc12.1)={vdd+12*(vtop-vdd)/24}
.ic v(xdut.xpump.n13)={vdd+13*(vtop-vdd)/24} v(xdut.xpump.xc13.1)={vdd+13*(vtop-vdd)/24} v(xdut.xpump.n14)={vdd+14*(vtop-vdd)/24} v(xdut.xpump.xc14.1)={vdd+14*(vtop-vdd)/24} v(xdut.xpump.n15)={vdd+15*(vtop-vdd)/24} v(xdut.xpump.xc15.1)={vdd+15*(vtop-vdd)/24}
.ic v(xdut.xpump.n16)={vdd+16*(vtop-vdd)/24} v(xdut.xpump.xc16.1)={vdd+16*(vtop-vdd)/24} v(xdut.xpump.n17)={vdd+17*(vtop-vdd)/24} v(xdut.xpump.xc17.1)={vdd+17*(vtop-vdd)/24} v(xdut.xpump.n18)={vdd+18*(vtop-vdd)/24} v(xdut.xpump.xc18.1)={vdd+18*(vtop-vdd)/24}
.ic v(xdut.xpump.n19)={vdd+19*(vtop-vdd)/24} v(xdut.xpump.xc19.1)={vdd+19*(vtop-vdd)/24} v(xdut.xpump.n20)={vdd+20*(vtop-vdd)/24} v(xdut.xpump.xc20.1)={vdd+20*(vtop-vdd)/24} v(xdut.xpump.n21)={vdd+21*(vtop-vdd)/24} v(xdut.xpump.xc21.1)={vdd+21*(vtop-vdd)/24}
.ic v(xdut.xpump.n22)={vdd+22*(vtop-vdd)/24} v(xdut.xpump.xc22.1)={vdd+22*(vtop-vdd)/24} v(xdut.xpump.n23)={vdd+23*(vtop-vdd)/24} v(xdut.xpump.xc23.1)={vdd+23*(vtop-vdd)/24} v(xdut.xpump.n24)={vdd+24*(vtop-vdd)/24} v(xdut.xpump.xc24.1)={vdd+24*(vtop-vdd)/24}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin) v(vp) v(xdut.xcore.xring.n0) i(vilk)
tran 1n 4m 0 0.5u uic
meas tran ilk avg i(vilk) from=3m to=4m
let i_leak_800mv_na = ilk*1e9
echo "i_leak_800mv_na = $&i_leak_800mv_na"
let vin = v(vin)
let vp = v(vp)
let n0 = v(xdut.xcore.xring.n0)
wrdata clamp.txt vin vp n0
.endc
.end
