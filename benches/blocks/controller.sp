* controller block bench: synthesised cells over 10 us

* Supplies
vvddl VDDL 0 {vddl}

* Drive the inputs through 1 kohm with 2 ns edges
vclk clk_src 0 pulse(0 {vddl} 250n 2n 2n 248n 500n)
vrst rst_src 0 pwl(0 0 1.1u 0 1.102u {vddl})
vpol pol_src 0 0
vdec dec_src 0 pulse(0 {vddl} 2.92u 2n 2n 2.5u 4u)
rclk clk_src CLK 1k
rrst_n rst_src RST_N 1k
rpol pol_src POL 1k
rdec dec_src DEC 1k

* Host's start ratio 1/2 (code 3)
vgear_hi gear_hi 0 {vddl}
rgear0 gear_hi GEAR_0 1k
rgear1 gear_hi GEAR_1 1k
rgear2 0 GEAR_2 1k

* Controller
xctl VDDL 0 CLK RST_N POL DEC GEAR_0 GEAR_1 GEAR_2 E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13 FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P RATIO_0 RATIO_1 RATIO_2 DIR controller

* Load every output with 10 fF
ce1_0 E1_0 0 10f
ce1_1 E1_1 0 10f
ce1_2 E1_2 0 10f
ce1_3 E1_3 0 10f
ce1_4 E1_4 0 10f
ce1_5 E1_5 0 10f
ce1_6 E1_6 0 10f
ce1_7 E1_7 0 10f
ce1_8 E1_8 0 10f
ce1_9 E1_9 0 10f
ce1_10 E1_10 0 10f
ce1_11 E1_11 0 10f
ce1_12 E1_12 0 10f
ce1_13 E1_13 0 10f
ce2_0 E2_0 0 10f
ce2_1 E2_1 0 10f
ce2_2 E2_2 0 10f
ce2_3 E2_3 0 10f
ce2_4 E2_4 0 10f
ce2_5 E2_5 0 10f
ce2_6 E2_6 0 10f
ce2_7 E2_7 0 10f
ce2_8 E2_8 0 10f
ce2_9 E2_9 0 10f
ce2_10 E2_10 0 10f
ce2_11 E2_11 0 10f
ce2_12 E2_12 0 10f
ce2_13 E2_13 0 10f
cfire FIRE 0 10f
cband_up BAND_UP 0 10f
cband_dn BAND_DN 0 10f
ccmp_clk CMP_CLK 0 10f
cret_n RET_N 0 10f
cret_p RET_P 0 10f
cratio_0 RATIO_0 0 10f
cratio_1 RATIO_1 0 10f
cratio_2 RATIO_2 0 10f
cdir DIR 0 10f

.ic v(CLK)=0 v(RST_N)=0 v(POL)=0 v(DEC)=0

* Keep the truncation error tight: at the default the kit flip-flops' internal transitions are
* stepped over and registers toggle twice or on the wrong edge, as in the channel benches.
.option trtol=1

.control
set num_threads=1
save VDDL CLK RST_N DEC FIRE CMP_CLK RET_N RET_P BAND_UP BAND_DN RATIO_0 RATIO_1 RATIO_2 DIR E1_0 E2_3 vvddl#branch
* Keep the step at 1 ns: at 3 ns and above the cell flops miss clock edges in ngspice
tran 1n 10u uic
rusage all

* Sample the outputs between clock edges
* Reset synchronisation ends on the falling edge at 2.0 us, RET closes and GEAR loads at 2.5 us,
* the seek sample with both bands armed is read at 3.5 us, and the DEC pulse then gives a fire at
* 4.5 us, a flip to DOWN at 6.0 us and a flip back to UP at 8.0 us.
meas tran cmp_clk_reset_max max v(CMP_CLK) from=10n to=2.2u
meas tran fire_early_max max v(FIRE) from=10n to=4.4u
meas tran ratio_0_reset find v(RATIO_0) at=2.3u
meas tran ratio_1_reset find v(RATIO_1) at=2.3u
meas tran ret_n_reset find v(RET_N) at=2.3u
meas tran ratio_0_loaded find v(RATIO_0) at=2.7u
meas tran ratio_1_loaded find v(RATIO_1) at=2.7u
meas tran ratio_2_loaded find v(RATIO_2) at=2.7u
meas tran ret_n_loaded find v(RET_N) at=2.7u
meas tran band_up_seek find v(BAND_UP) at=3.2u
meas tran band_dn_seek find v(BAND_DN) at=3.2u
meas tran band_up_seek_end find v(BAND_UP) at=4.2u
meas tran band_dn_seek_end find v(BAND_DN) at=4.2u
meas tran dir_seek find v(DIR) at=3.7u
meas tran ratio_0_seek find v(RATIO_0) at=3.7u
meas tran ratio_1_seek find v(RATIO_1) at=3.7u
meas tran first_fire_time when v(FIRE)=0.9 rise=1
meas tran dir_flipped find v(DIR) at=6.2u
meas tran ratio_0_flipped find v(RATIO_0) at=6.2u
meas tran ratio_1_flipped find v(RATIO_1) at=6.2u
meas tran e1_0_masked_max max v(E1_0) from=6.3u to=7.4u
meas tran e2_3_masked_min min v(E2_3) from=6.3u to=7.4u
meas tran e1_0_unmasked find v(E1_0) at=7.7u
meas tran ret_n_end find v(RET_N) at=9.9u
meas tran ret_p_max max v(RET_P) from=10n to=10u
meas tran ratio_0_end find v(RATIO_0) at=9.9u
meas tran ratio_1_end find v(RATIO_1) at=9.9u
meas tran ratio_2_end find v(RATIO_2) at=9.9u
meas tran dir_end find v(DIR) at=9.9u
meas tran vddl_current_avg avg vvddl#branch from=2u to=10u
let vddl_power_uw = -1e6 * vddl_current_avg * mean(v(VDDL))
print vddl_power_uw

* Check each step of the start against the RTL run of the same stimulus
let failures = 0
if cmp_clk_reset_max > 0.2 or fire_early_max > 0.2
  echo "controller: CMP_CLK or FIRE moved in reset or before the first regulation sample"
  let failures = failures + 1
end
if ratio_0_reset > 0.3 or ratio_1_reset > 0.3 or ret_n_reset > 0.3
  echo "controller: RATIO or RET_N left its reset value before RET closed"
  let failures = failures + 1
end
if ratio_0_loaded < 1.5 or ratio_1_loaded < 1.5 or ratio_2_loaded > 0.3 or ret_n_loaded < 1.5
  echo "controller: GEAR (1/2) was not loaded when RET closed"
  let failures = failures + 1
end
if band_up_seek < 1.5 or band_dn_seek < 1.5 or band_up_seek_end > 0.3 or band_dn_seek_end > 0.3
  echo "controller: the seek did not arm both bands at once from 3.0 to 4.0 us"
  let failures = failures + 1
end
if dir_seek < 1.5 or ratio_0_seek < 1.5 or ratio_1_seek < 1.5
  echo "controller: the seek result did not set DIR to UP at 1/2 without a gear step"
  let failures = failures + 1
end
if abs(first_fire_time - 4.5e-6) > 20e-9
  echo "controller: the first fire did not start at 4.5 us"
  let failures = failures + 1
end
if dir_flipped > 0.3 or ratio_0_flipped > 0.3 or ratio_1_flipped < 1.5
  echo "controller: the BAND_UP sample above the band did not flip to DOWN at 1/3"
  let failures = failures + 1
end
if e1_0_masked_max > 0.3 or e2_3_masked_min < 1.5 or e1_0_unmasked < 1.5
  echo "controller: the first fire at 1/3 was not held to its parallel phase"
  let failures = failures + 1
end
if ratio_0_end < 1.5 or ratio_1_end < 1.5 or ratio_2_end > 0.3 or dir_end < 1.5 or ret_n_end < 1.5 or ret_p_max > 0.3
  echo "controller: the BAND_DN sample did not flip back to UP at 1/2 with RET_N held"
  let failures = failures + 1
end
print failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
