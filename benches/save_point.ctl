*ng_script
* Store one channel point for the figures script

.control
* accumulate energies on the simulator's own time points
let e_vdd = integ(v(vdd)*i(vidd))
let e_vddl = integ(v(vddl)*i(viddl))
let e_ref = integ(v(ref)*i(viref))
let e_cell = integ((v(out)-v(ret))*i(viae))

* keep plate extremes after reset release, before resampling loses the spikes
let after = time gt 0.4e-6
let before = 1 - after
let over_t1 = maximum((v(xdut.xcore.xps.t1)-v(vdd))*after - before)
let over_t2 = maximum((v(xdut.xcore.xps.t2)-v(vdd))*after - before)
let over_t3 = maximum((v(xdut.xcore.xps.t3)-v(vdd))*after - before)
let over_b1 = maximum((v(xdut.xcore.xps.b1)-v(vdd))*after - before)
let over_b2 = maximum((v(xdut.xcore.xps.b2)-v(vdd))*after - before)
let over_b3 = maximum((v(xdut.xcore.xps.b3)-v(vdd))*after - before)
let under_t1 = minimum(v(xdut.xcore.xps.t1)*after + before)
let under_t2 = minimum(v(xdut.xcore.xps.t2)*after + before)
let under_t3 = minimum(v(xdut.xcore.xps.t3)*after + before)
let under_b1 = minimum(v(xdut.xcore.xps.b1)*after + before)
let under_b2 = minimum(v(xdut.xcore.xps.b2)*after + before)
let under_b3 = minimum(v(xdut.xcore.xps.b3)*after + before)
print over_t1 over_t2 over_t3 over_b1 over_b2 over_b3 > {$label}.ext
print under_t1 under_t2 under_t3 under_b1 under_b2 under_b3 >> {$label}.ext

* resample to the tran step and write one table
let vcell = v(out)-v(ret)
let vtarget = v(ref)-v(ret)
let vout_abs = v(out)
let vdd_pin = v(vdd)
let clk = v(clk)
let ph1 = v(xdut.xcore.ph1)
let fire = v(xdut.fire)
let band_up = v(xdut.band_up)
let band_dn = v(xdut.band_dn)
let dir = v(dir)
let ratio_0 = v(ratio_0)
let ratio_1 = v(ratio_1)
let ratio_2 = v(ratio_2)
let vddl_pin = v(vddl)
let gear_0 = v(gear_0)
let gear_1 = v(gear_1)
let gear_2 = v(gear_2)
linearize e_vdd e_vddl e_ref e_cell vcell vtarget vout_abs vdd_pin vddl_pin clk ph1 fire band_up band_dn dir ratio_0 ratio_1 ratio_2 gear_0 gear_1 gear_2
wrdata {$label}.txt e_vdd e_vddl e_ref e_cell vcell vtarget vout_abs vdd_pin vddl_pin clk ph1 fire band_up band_dn dir ratio_0 ratio_1 ratio_2 gear_0 gear_1 gear_2
destroy all
.endc
