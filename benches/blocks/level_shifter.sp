* level_shifter block bench: delay, static current, output with VDDL absent


* Supplies, each shifter on its own VDD source for current
Vvss vss 0 0
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}
Vdd_c vdd_c 0 {vdd}
Vddl_a vddl_a 0 {vddl}

* Logic supply that collapses and returns for shifter b
Vddl_b vddl_b 0 pwl(0 {vddl} 3u {vddl} 4u 0 8u 0 18u {vddl})

* Logic supply absent from the start for shifter c
Vddl_c vddl_c 0 0

* Normal operation: kit buffer drives IN, 20 fF gate_driver load
Vin_a drive_a 0 pulse(0 {vddl} 100n 2n 2n 248n 500n)
Rin_a drive_a a_a 1k
Xbuf_a a_a vss vss vddl_a vddl_a in_a sky130_fd_sc_hd__buf_1
Xls_a vddl_a vdd_a vss in_a out_a outb_a level_shifter
Cout_a out_a vss 20f
Coutb_a outb_a vss 2f

* VDDL collapses with IN high, then ramps up over 10 us with IN low
Vin_b drive_b 0 pwl(0 {vddl} 3u {vddl} 4u 0)
Rin_b drive_b a_b 1k
Xbuf_b a_b vss vss vddl_b vddl_b in_b sky130_fd_sc_hd__buf_1
Xls_b vddl_b vdd_b vss in_b out_b outb_b level_shifter
Cout_b out_b vss 20f
Coutb_b outb_b vss 2f

* VDD up with VDDL absent, latch preset to the wrong state
Rin_c a_c vss 1k
Xbuf_c a_c vss vss vddl_c vddl_c in_c sky130_fd_sc_hd__buf_1
Xls_c vddl_c vdd_c vss in_c out_c outb_c level_shifter
Cout_c out_c vss 20f
Coutb_c outb_c vss 2f

.ic v(in_a)=0 v(xls_a.set)={vdd} v(xls_a.reset)=0 v(out_a)=0 v(outb_a)={vdd}
.ic v(in_b)={vddl} v(xls_b.set)=0 v(xls_b.reset)={vdd} v(out_b)={vdd} v(outb_b)=0
.ic v(in_c)=0 v(xls_c.set)=0 v(xls_c.reset)={vdd} v(out_c)={vdd} v(outb_c)=0

.control
set num_threads=1
save v(vddl_a) v(vdd_a) v(in_a) v(out_a) v(outb_a) v(out_b) v(outb_b) v(out_c) v(outb_c) i(Vdd_a) i(Vdd_b) i(Vdd_c) v(vddl_b)
tran 0.1n 20u 0 1n uic
let failed = 0

* Normalize the input and output to their own supplies
meas tran vddl_level find v(vddl_a) at=10n
let in_norm = v(in_a)/vddl_level
let out_norm = v(out_a)/(v(vdd_a))
let outb_norm = v(outb_a)/(v(vdd_a))

* Measure delays after the first microsecond
let delay_rise = -1
let delay_fall = -1
let delay_rise_b = -1
let delay_fall_b = -1
meas tran delay_rise trig in_norm val=0.5 td=1u rise=1 targ out_norm val=0.5 td=1u rise=1
meas tran delay_fall trig in_norm val=0.5 td=1u fall=1 targ out_norm val=0.5 td=1u fall=1
meas tran delay_rise_b trig in_norm val=0.5 td=1u rise=1 targ outb_norm val=0.5 td=1u fall=1
meas tran delay_fall_b trig in_norm val=0.5 td=1u fall=1 targ outb_norm val=0.5 td=1u rise=1
if delay_rise le 0 or delay_fall le 0 or delay_rise_b le 0 or delay_fall_b le 0
  let failed = failed + 1
end

* Measure static current in both states and with VDDL absent
meas tran idd_high avg i(Vdd_a) from=7.2u to=7.3u
meas tran idd_low avg i(Vdd_a) from=7.4u to=7.55u
meas tran idd_absent avg i(Vdd_c) from=1u to=3u

* Check outputs with VDDL absent and while it returns
meas tran out_collapse find v(out_b) at=7u
meas tran outb_collapse find v(outb_b) at=7u
meas tran out_ramp_max max v(out_b) from=8u to=20u
meas tran outb_ramp_min min v(outb_b) from=8u to=20u
meas tran out_absent find v(out_c) at=2u
meas tran outb_absent find v(outb_c) at=2u

* Report
let rise_ns = delay_rise*1e9
let fall_ns = delay_fall*1e9
let riseb_ns = delay_rise_b*1e9
let fallb_ns = delay_fall_b*1e9
let high_na = -idd_high*1e9
let low_na = -idd_low*1e9
let absent_na = -idd_absent*1e9
echo "rise_delay_ns = $&rise_ns"
echo "fall_delay_ns = $&fall_ns"
echo "outb_rise_delay_ns = $&riseb_ns"
echo "outb_fall_delay_ns = $&fallb_ns"
echo "static_current_in_high_na = $&high_na"
echo "static_current_in_low_na = $&low_na"
echo "static_current_vddl_absent_na = $&absent_na"
echo "out_vddl_collapsed_v = $&out_collapse"
echo "outb_vddl_collapsed_v = $&outb_collapse"
echo "out_max_vddl_ramp_v = $&out_ramp_max"
echo "outb_min_vddl_ramp_v = $&outb_ramp_min"
echo "out_vddl_absent_v = $&out_absent"
echo "outb_vddl_absent_v = $&outb_absent"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
