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

.control
set num_threads=1
save VDDL CLK RST_N DEC FIRE CMP_CLK RET_N RET_P BAND_UP BAND_DN RATIO_0 RATIO_1 RATIO_2 DIR E1_0 E2_3 vvddl#branch
* Keep the step at 1 ns: at 3 ns and above the cell flops miss clock edges in ngspice
tran 1n 10u uic
rusage all
meas tran cmp_clk_reset_max max v(CMP_CLK) from=10n to=1u
meas tran fire_reset_max max v(FIRE) from=10n to=1u
meas tran ret_n_end find v(RET_N) at=9.9u
meas tran ret_p_end find v(RET_P) at=9.9u
meas tran first_fire_time when v(FIRE)=0.9 rise=1
meas tran ratio_0_end find v(RATIO_0) at=9.9u
meas tran ratio_1_end find v(RATIO_1) at=9.9u
meas tran ratio_2_end find v(RATIO_2) at=9.9u
meas tran dir_end find v(DIR) at=9.9u
meas tran dir_flipped find v(DIR) at=6.2u
meas tran ratio_0_flipped find v(RATIO_0) at=6.2u
meas tran ratio_1_flipped find v(RATIO_1) at=6.2u
meas tran vddl_current_avg avg vvddl#branch from=2u to=10u
let vddl_power_uw = -1e6 * vddl_current_avg * mean(v(VDDL))
print vddl_power_uw

* Compare with the RTL run of the same stimulus
let failures = 0
if cmp_clk_reset_max > 0.2 or fire_reset_max > 0.2
  let failures = failures + 1
end
if ret_n_end < 1.5 or ret_p_end > 0.3
  let failures = failures + 1
end
if abs(first_fire_time - 3e-6) > 20e-9
  let failures = failures + 1
end
if dir_flipped > 0.3 or ratio_0_flipped > 0.3 or ratio_1_flipped < 1.5
  let failures = failures + 1
end
if ratio_0_end > 0.3 or ratio_1_end < 1.5 or ratio_2_end > 0.3 or dir_end > 0.3
  let failures = failures + 1
end
print failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
