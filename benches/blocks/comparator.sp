* comparator block bench: decision time, offset, band offsets, supply current

.param cm_low=0.3 cm_high=1.2

* Supplies, one comparator on ammeter sources for its current
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vdd_meter vdd vdd_m 0
Vddl_meter vddl vddl_m 0
Vdd_shift vdd_s 0 {vdd+0.1}

* Comparator clock through the level shifter's output impedance, 2 MHz, 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 2.49e-07 1n 1n 249n 500n)
Rclk clk_src clk 1k
Cclk clk vss 10f

* Clock with gaps for the decision time: samples at 0.25, 0.75, then 3.25 and 6.25 us
Vclk_gap clkg_src 0 pwl(0 0 0.249u 0 0.25u {vdd} 0.499u {vdd} 0.5u 0 0.749u 0 0.75u {vdd} 0.999u {vdd} 1u 0
+ 3.249u 0 3.25u {vdd} 3.499u {vdd} 3.5u 0 6.249u 0 6.25u {vdd} 6.499u {vdd} 6.5u 0)
Rclk_gap clkg_src clkg 1k
Cclk_gap clkg vss 10f

* Controller clock on VDDL, registering DEC on CMP clock falling
Vclk_reg clk_reg 0 pulse({vddl} 0 2.49e-07 1n 1n 249n 500n)

* Band controls, asserted and low
Vband_on band_on 0 {vddl}
Rband_on band_on band_hi 1k
Rband_off vss band_lo 1k

* Comparator speed_low
Vinp_speed_low inp_src_speed_low 0 pwl(0 {cm_low-0.5m} 1.1u {cm_low-0.5m} 1.101u {cm_low+0.5m} 4.1u {cm_low+0.5m} 4.101u {cm_low-0.5m})
Vinn_speed_low inn_src_speed_low 0 pwl(0 {cm_low+0.5m} 1.1u {cm_low+0.5m} 1.101u {cm_low-0.5m} 4.1u {cm_low-0.5m} 4.101u {cm_low+0.5m})
Rinp_speed_low inp_src_speed_low inp_speed_low 667k
Rinn_speed_low inn_src_speed_low inn_speed_low 667k
Ctap_p_speed_low inp_speed_low vss 0.35p
Ctap_n_speed_low inn_speed_low vss 0.35p
Xcmp_speed_low vdd vddl vss clkg inp_speed_low inn_speed_low band_lo band_lo dec_speed_low comparator
Xreg_speed_low clk_reg dec_speed_low vddl vss vss vddl vddl q_speed_low sky130_fd_sc_hd__dfrtp_1

* Comparator offset_low
Vinp_offset_low inp_src_offset_low 0 pwl(0 {cm_low+-2m} 2.25e-06 {cm_low+-2m} 2.225e-05 {cm_low+2m})
Vinn_offset_low inn_src_offset_low 0 {cm_low}
Rinp_offset_low inp_src_offset_low inp_offset_low 667k
Rinn_offset_low inn_src_offset_low inn_offset_low 667k
Ctap_p_offset_low inp_offset_low vss 0.35p
Ctap_n_offset_low inn_offset_low vss 0.35p
Xcmp_offset_low vdd_m vddl_m vss clk inp_offset_low inn_offset_low band_lo band_lo dec_offset_low comparator
Xreg_offset_low clk_reg dec_offset_low vddl vss vss vddl vddl q_offset_low sky130_fd_sc_hd__dfrtp_1

* Comparator up_low
Vinp_up_low inp_src_up_low 0 pwl(0 {cm_low+-6m} 2.25e-06 {cm_low+-6m} 2.225e-05 {cm_low+2m})
Vinn_up_low inn_src_up_low 0 {cm_low}
Rinp_up_low inp_src_up_low inp_up_low 667k
Rinn_up_low inn_src_up_low inn_up_low 667k
Ctap_p_up_low inp_up_low vss 0.35p
Ctap_n_up_low inn_up_low vss 0.35p
Xcmp_up_low vdd vddl vss clk inp_up_low inn_up_low band_hi band_lo dec_up_low comparator
Xreg_up_low clk_reg dec_up_low vddl vss vss vddl vddl q_up_low sky130_fd_sc_hd__dfrtp_1

* Comparator dn_low
Vinp_dn_low inp_src_dn_low 0 pwl(0 {cm_low+-2m} 2.25e-06 {cm_low+-2m} 2.225e-05 {cm_low+6m})
Vinn_dn_low inn_src_dn_low 0 {cm_low}
Rinp_dn_low inp_src_dn_low inp_dn_low 667k
Rinn_dn_low inn_src_dn_low inn_dn_low 667k
Ctap_p_dn_low inp_dn_low vss 0.35p
Ctap_n_dn_low inn_dn_low vss 0.35p
Xcmp_dn_low vdd vddl vss clk inp_dn_low inn_dn_low band_lo band_hi dec_dn_low comparator
Xreg_dn_low clk_reg dec_dn_low vddl vss vss vddl vddl q_dn_low sky130_fd_sc_hd__dfrtp_1

* Comparator speed_high
Vinp_speed_high inp_src_speed_high 0 pwl(0 {cm_high-0.5m} 1.1u {cm_high-0.5m} 1.101u {cm_high+0.5m} 4.1u {cm_high+0.5m} 4.101u {cm_high-0.5m})
Vinn_speed_high inn_src_speed_high 0 pwl(0 {cm_high+0.5m} 1.1u {cm_high+0.5m} 1.101u {cm_high-0.5m} 4.1u {cm_high-0.5m} 4.101u {cm_high+0.5m})
Rinp_speed_high inp_src_speed_high inp_speed_high 667k
Rinn_speed_high inn_src_speed_high inn_speed_high 667k
Ctap_p_speed_high inp_speed_high vss 0.35p
Ctap_n_speed_high inn_speed_high vss 0.35p
Xcmp_speed_high vdd vddl vss clkg inp_speed_high inn_speed_high band_lo band_lo dec_speed_high comparator
Xreg_speed_high clk_reg dec_speed_high vddl vss vss vddl vddl q_speed_high sky130_fd_sc_hd__dfrtp_1

* Comparator offset_high
Vinp_offset_high inp_src_offset_high 0 pwl(0 {cm_high+-2m} 2.25e-06 {cm_high+-2m} 2.225e-05 {cm_high+2m})
Vinn_offset_high inn_src_offset_high 0 {cm_high}
Rinp_offset_high inp_src_offset_high inp_offset_high 667k
Rinn_offset_high inn_src_offset_high inn_offset_high 667k
Ctap_p_offset_high inp_offset_high vss 0.35p
Ctap_n_offset_high inn_offset_high vss 0.35p
Xcmp_offset_high vdd vddl vss clk inp_offset_high inn_offset_high band_lo band_lo dec_offset_high comparator
Xreg_offset_high clk_reg dec_offset_high vddl vss vss vddl vddl q_offset_high sky130_fd_sc_hd__dfrtp_1

* Comparator up_high
Vinp_up_high inp_src_up_high 0 pwl(0 {cm_high+-6m} 2.25e-06 {cm_high+-6m} 2.225e-05 {cm_high+2m})
Vinn_up_high inn_src_up_high 0 {cm_high}
Rinp_up_high inp_src_up_high inp_up_high 667k
Rinn_up_high inn_src_up_high inn_up_high 667k
Ctap_p_up_high inp_up_high vss 0.35p
Ctap_n_up_high inn_up_high vss 0.35p
Xcmp_up_high vdd vddl vss clk inp_up_high inn_up_high band_hi band_lo dec_up_high comparator
Xreg_up_high clk_reg dec_up_high vddl vss vss vddl vddl q_up_high sky130_fd_sc_hd__dfrtp_1

* Comparator dn_high
Vinp_dn_high inp_src_dn_high 0 pwl(0 {cm_high+-2m} 2.25e-06 {cm_high+-2m} 2.225e-05 {cm_high+6m})
Vinn_dn_high inn_src_dn_high 0 {cm_high}
Rinp_dn_high inp_src_dn_high inp_dn_high 667k
Rinn_dn_high inn_src_dn_high inn_dn_high 667k
Ctap_p_dn_high inp_dn_high vss 0.35p
Ctap_n_dn_high inn_dn_high vss 0.35p
Xcmp_dn_high vdd vddl vss clk inp_dn_high inn_dn_high band_lo band_hi dec_dn_high comparator
Xreg_dn_high clk_reg dec_dn_high vddl vss vss vddl vddl q_dn_high sky130_fd_sc_hd__dfrtp_1

* Comparator supply
Vinp_supply inp_src_supply 0 pwl(0 {cm_low+-2m} 2.25e-06 {cm_low+-2m} 2.225e-05 {cm_low+2m})
Vinn_supply inn_src_supply 0 {cm_low}
Rinp_supply inp_src_supply inp_supply 667k
Rinn_supply inn_src_supply inn_supply 667k
Ctap_p_supply inp_supply vss 0.35p
Ctap_n_supply inn_supply vss 0.35p
Xcmp_supply vdd_s vddl vss clk inp_supply inn_supply band_lo band_lo dec_supply comparator
Xreg_supply clk_reg dec_supply vddl vss vss vddl vddl q_supply sky130_fd_sc_hd__dfrtp_1

* Start in reset with DEC low and every tap at its source
.ic v(xcmp_speed_low.di_p)=0 v(xcmp_speed_low.di_n)=0 v(xcmp_speed_low.lat_p)={vddl} v(xcmp_speed_low.lat_n)={vddl} v(xcmp_speed_low.hold)=0 v(xcmp_speed_low.hold_b)={vddl} v(xcmp_speed_low.set)=0 v(xcmp_speed_low.reset)=0 v(dec_speed_low)=0
.ic v(xcmp_offset_low.di_p)=0 v(xcmp_offset_low.di_n)=0 v(xcmp_offset_low.lat_p)={vddl} v(xcmp_offset_low.lat_n)={vddl} v(xcmp_offset_low.hold)=0 v(xcmp_offset_low.hold_b)={vddl} v(xcmp_offset_low.set)=0 v(xcmp_offset_low.reset)=0 v(dec_offset_low)=0
.ic v(xcmp_up_low.di_p)=0 v(xcmp_up_low.di_n)=0 v(xcmp_up_low.lat_p)={vddl} v(xcmp_up_low.lat_n)={vddl} v(xcmp_up_low.hold)=0 v(xcmp_up_low.hold_b)={vddl} v(xcmp_up_low.set)=0 v(xcmp_up_low.reset)=0 v(dec_up_low)=0
.ic v(xcmp_dn_low.di_p)=0 v(xcmp_dn_low.di_n)=0 v(xcmp_dn_low.lat_p)={vddl} v(xcmp_dn_low.lat_n)={vddl} v(xcmp_dn_low.hold)=0 v(xcmp_dn_low.hold_b)={vddl} v(xcmp_dn_low.set)=0 v(xcmp_dn_low.reset)=0 v(dec_dn_low)=0
.ic v(xcmp_speed_high.di_p)=0 v(xcmp_speed_high.di_n)=0 v(xcmp_speed_high.lat_p)={vddl} v(xcmp_speed_high.lat_n)={vddl} v(xcmp_speed_high.hold)=0 v(xcmp_speed_high.hold_b)={vddl} v(xcmp_speed_high.set)=0 v(xcmp_speed_high.reset)=0 v(dec_speed_high)=0
.ic v(xcmp_offset_high.di_p)=0 v(xcmp_offset_high.di_n)=0 v(xcmp_offset_high.lat_p)={vddl} v(xcmp_offset_high.lat_n)={vddl} v(xcmp_offset_high.hold)=0 v(xcmp_offset_high.hold_b)={vddl} v(xcmp_offset_high.set)=0 v(xcmp_offset_high.reset)=0 v(dec_offset_high)=0
.ic v(xcmp_up_high.di_p)=0 v(xcmp_up_high.di_n)=0 v(xcmp_up_high.lat_p)={vddl} v(xcmp_up_high.lat_n)={vddl} v(xcmp_up_high.hold)=0 v(xcmp_up_high.hold_b)={vddl} v(xcmp_up_high.set)=0 v(xcmp_up_high.reset)=0 v(dec_up_high)=0
.ic v(xcmp_dn_high.di_p)=0 v(xcmp_dn_high.di_n)=0 v(xcmp_dn_high.lat_p)={vddl} v(xcmp_dn_high.lat_n)={vddl} v(xcmp_dn_high.hold)=0 v(xcmp_dn_high.hold_b)={vddl} v(xcmp_dn_high.set)=0 v(xcmp_dn_high.reset)=0 v(dec_dn_high)=0
.ic v(xcmp_supply.di_p)=0 v(xcmp_supply.di_n)=0 v(xcmp_supply.lat_p)={vddl} v(xcmp_supply.lat_n)={vddl} v(xcmp_supply.hold)=0 v(xcmp_supply.hold_b)={vddl} v(xcmp_supply.set)=0 v(xcmp_supply.reset)=0 v(dec_supply)=0
.ic v(inp_speed_low)={cm_low} v(inn_speed_low)={cm_low}
.ic v(inp_offset_low)={cm_low} v(inn_offset_low)={cm_low}
.ic v(inp_up_low)={cm_low} v(inn_up_low)={cm_low}
.ic v(inp_dn_low)={cm_low} v(inn_dn_low)={cm_low}
.ic v(inp_speed_high)={cm_high} v(inn_speed_high)={cm_high}
.ic v(inp_offset_high)={cm_high} v(inn_offset_high)={cm_high}
.ic v(inp_up_high)={cm_high} v(inn_up_high)={cm_high}
.ic v(inp_dn_high)={cm_high} v(inn_dn_high)={cm_high}
.ic v(inp_supply)={cm_low} v(inn_supply)={cm_low}

.control
set num_threads=1
save v(vddl) v(clk) v(clkg) i(Vdd_meter) i(Vddl_meter) v(dec_speed_low) v(dec_offset_low) v(inp_offset_low) v(inn_offset_low) v(dec_up_low) v(inp_up_low) v(inn_up_low) v(dec_dn_low) v(inp_dn_low) v(inn_dn_low) v(dec_speed_high) v(dec_offset_high) v(inp_offset_high) v(inn_offset_high) v(dec_up_high) v(inp_up_high) v(inn_up_high) v(dec_dn_high) v(inp_dn_high) v(inn_dn_high) v(dec_supply) v(inp_supply) v(inn_supply)
* Keep the step at 0.2 ns, because a 1 ns step gave wrong decisions at the millivolt level
tran 0.2n 2.325e-05 0 0.2n uic
let failed = 0

* Normalize the logic levels
meas tran vddl_level find v(vddl) at=10n
meas tran vdd_level find v(clk) at=400n
let dec_norm_speed_low = v(dec_speed_low)/vddl_level
let dec_norm_offset_low = v(dec_offset_low)/vddl_level
let dec_norm_up_low = v(dec_up_low)/vddl_level
let dec_norm_dn_low = v(dec_dn_low)/vddl_level
let dec_norm_speed_high = v(dec_speed_high)/vddl_level
let dec_norm_offset_high = v(dec_offset_high)/vddl_level
let dec_norm_up_high = v(dec_up_high)/vddl_level
let dec_norm_dn_high = v(dec_dn_high)/vddl_level
let dec_norm_supply = v(dec_supply)/vddl_level
let clk_norm = v(clk)/vdd_level
let clkg_norm = v(clkg)/vdd_level

* Measure decision time for 1 mV both ways
let rise_low = -1
let fall_low = -1
meas tran rise_low trig clkg_norm val=0.5 td=3u rise=1 targ dec_norm_speed_low val=0.5 td=3u rise=1
meas tran fall_low trig clkg_norm val=0.5 td=6u rise=1 targ dec_norm_speed_low val=0.5 td=6u fall=1
if rise_low le 0 or rise_low gt 250n or fall_low le 0 or fall_low gt 250n
  let failed = failed + 1
end
let decision_ns_low = max(rise_low, fall_low)*1e9
let rise_high = -1
let fall_high = -1
meas tran rise_high trig clkg_norm val=0.5 td=3u rise=1 targ dec_norm_speed_high val=0.5 td=3u rise=1
meas tran fall_high trig clkg_norm val=0.5 td=6u rise=1 targ dec_norm_speed_high val=0.5 td=6u fall=1
if rise_high le 0 or rise_high gt 250n or fall_high le 0 or fall_high gt 250n
  let failed = failed + 1
end
let decision_ns_high = max(rise_high, fall_high)*1e9

* Find each ramp's switching threshold between the last two samples
meas tran clk_first when clk_norm=0.5 rise=1
let vdiff_offset_low = v(inp_offset_low) - v(inn_offset_low)
let flip_offset_low = -1
meas tran flip_offset_low when dec_norm_offset_low=0.5 td=2.25e-06 rise=1
if flip_offset_low le 0
  let failed = failed + 1
end
let at_offset_low = clk_first + floor((flip_offset_low - clk_first)/5e-07)*5e-07 - 5n
let before_offset_low = at_offset_low - 5e-07
meas tran diff_offset_low find vdiff_offset_low at=$&at_offset_low
meas tran diffb_offset_low find vdiff_offset_low at=$&before_offset_low
let threshold_offset_low = (diff_offset_low + diffb_offset_low)/2*1e3
let vdiff_up_low = v(inp_up_low) - v(inn_up_low)
let flip_up_low = -1
meas tran flip_up_low when dec_norm_up_low=0.5 td=2.25e-06 rise=1
if flip_up_low le 0
  let failed = failed + 1
end
let at_up_low = clk_first + floor((flip_up_low - clk_first)/5e-07)*5e-07 - 5n
let before_up_low = at_up_low - 5e-07
meas tran diff_up_low find vdiff_up_low at=$&at_up_low
meas tran diffb_up_low find vdiff_up_low at=$&before_up_low
let threshold_up_low = (diff_up_low + diffb_up_low)/2*1e3
let vdiff_dn_low = v(inp_dn_low) - v(inn_dn_low)
let flip_dn_low = -1
meas tran flip_dn_low when dec_norm_dn_low=0.5 td=2.25e-06 rise=1
if flip_dn_low le 0
  let failed = failed + 1
end
let at_dn_low = clk_first + floor((flip_dn_low - clk_first)/5e-07)*5e-07 - 5n
let before_dn_low = at_dn_low - 5e-07
meas tran diff_dn_low find vdiff_dn_low at=$&at_dn_low
meas tran diffb_dn_low find vdiff_dn_low at=$&before_dn_low
let threshold_dn_low = (diff_dn_low + diffb_dn_low)/2*1e3
let vdiff_offset_high = v(inp_offset_high) - v(inn_offset_high)
let flip_offset_high = -1
meas tran flip_offset_high when dec_norm_offset_high=0.5 td=2.25e-06 rise=1
if flip_offset_high le 0
  let failed = failed + 1
end
let at_offset_high = clk_first + floor((flip_offset_high - clk_first)/5e-07)*5e-07 - 5n
let before_offset_high = at_offset_high - 5e-07
meas tran diff_offset_high find vdiff_offset_high at=$&at_offset_high
meas tran diffb_offset_high find vdiff_offset_high at=$&before_offset_high
let threshold_offset_high = (diff_offset_high + diffb_offset_high)/2*1e3
let vdiff_up_high = v(inp_up_high) - v(inn_up_high)
let flip_up_high = -1
meas tran flip_up_high when dec_norm_up_high=0.5 td=2.25e-06 rise=1
if flip_up_high le 0
  let failed = failed + 1
end
let at_up_high = clk_first + floor((flip_up_high - clk_first)/5e-07)*5e-07 - 5n
let before_up_high = at_up_high - 5e-07
meas tran diff_up_high find vdiff_up_high at=$&at_up_high
meas tran diffb_up_high find vdiff_up_high at=$&before_up_high
let threshold_up_high = (diff_up_high + diffb_up_high)/2*1e3
let vdiff_dn_high = v(inp_dn_high) - v(inn_dn_high)
let flip_dn_high = -1
meas tran flip_dn_high when dec_norm_dn_high=0.5 td=2.25e-06 rise=1
if flip_dn_high le 0
  let failed = failed + 1
end
let at_dn_high = clk_first + floor((flip_dn_high - clk_first)/5e-07)*5e-07 - 5n
let before_dn_high = at_dn_high - 5e-07
meas tran diff_dn_high find vdiff_dn_high at=$&at_dn_high
meas tran diffb_dn_high find vdiff_dn_high at=$&before_dn_high
let threshold_dn_high = (diff_dn_high + diffb_dn_high)/2*1e3
let vdiff_supply = v(inp_supply) - v(inn_supply)
let flip_supply = -1
meas tran flip_supply when dec_norm_supply=0.5 td=2.25e-06 rise=1
if flip_supply le 0
  let failed = failed + 1
end
let at_supply = clk_first + floor((flip_supply - clk_first)/5e-07)*5e-07 - 5n
let before_supply = at_supply - 5e-07
meas tran diff_supply find vdiff_supply at=$&at_supply
meas tran diffb_supply find vdiff_supply at=$&before_supply
let threshold_supply = (diff_supply + diffb_supply)/2*1e3

* Measure supply current over 20 cycles
meas tran idd_avg avg i(Vdd_meter) from=2.25u to=12.25u
meas tran iddl_avg avg i(Vddl_meter) from=2.25u to=12.25u
let idd_ua = idd_avg*1e6
let iddl_ua = iddl_avg*1e6

* Report, offsets as the input at which DEC turns to 1, in mV at the taps
let band_up_low = threshold_offset_low - threshold_up_low
let band_dn_low = threshold_dn_low - threshold_offset_low
let band_up_high = threshold_offset_high - threshold_up_high
let band_dn_high = threshold_dn_high - threshold_offset_high
let supply_shift = (threshold_supply - threshold_offset_low)
echo "decision_time_1mv_cm0p3_ns = $&decision_ns_low"
echo "offset_cm0p3_mv = $&threshold_offset_low"
echo "band_up_cm0p3_mv = $&band_up_low"
echo "band_dn_cm0p3_mv = $&band_dn_low"
echo "decision_time_1mv_cm1p2_ns = $&decision_ns_high"
echo "offset_cm1p2_mv = $&threshold_offset_high"
echo "band_up_cm1p2_mv = $&band_up_high"
echo "band_dn_cm1p2_mv = $&band_dn_high"
echo "offset_shift_vdd_plus_100mv_mv = $&supply_shift"
echo "supply_current_vdd_ua = $&idd_ua"
echo "supply_current_vddl_ua = $&iddl_ua"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
