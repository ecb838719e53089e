*ng_script
* Keep only what a channel point stores

.control
save v(vdd) i(vidd) v(vddl) i(viddl) v(ref) i(viref) v(out) v(ret) i(viae)
save v(xdut.xcore.xps.t1) v(xdut.xcore.xps.t2) v(xdut.xcore.xps.t3)
save v(xdut.xcore.xps.b1) v(xdut.xcore.xps.b2) v(xdut.xcore.xps.b3)
save v(clk) v(xdut.xcore.ph1) v(xdut.fire) v(xdut.band_up) v(xdut.band_dn)
save v(dir) v(ratio_0) v(ratio_1) v(ratio_2) v(gear_0) v(gear_1) v(gear_2)
.endc
