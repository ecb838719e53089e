* sense_divider block bench: tap ratio, string resistance, tap time constant

.param level_low=1.9 level_high=2.1

* Output and reference stepped 0.2 V apart in time, each through 100 ohm
Vvss vss 0 0
Vout out_src 0 pwl(0 {level_low} 20u {level_low} 20.001u {level_high})
Vref ref_src 0 pwl(0 {level_low} 40u {level_low} 40.001u {level_high})
Rout out_src out 100
Rref ref_src ref 100

Xdiv out ref out_div ref_div vss sense_divider

* Comparator input capacitance on each tap
Cin_out out_div vss 0.35p
Cin_ref ref_div vss 0.35p

.ic v(out)={level_low} v(ref)={level_low} v(out_div)={level_low/3} v(ref_div)={level_low/3}

.control
set num_threads=1
save v(out) v(ref) v(out_div) v(ref_div) i(Vout) i(Vref)
tran 5n 60u 0 5n uic
let failed = 0

* Measure ratios and string resistance after settling
meas tran out_level find v(out) at=60u
meas tran ref_level find v(ref) at=60u
meas tran out_tap find v(out_div) at=60u
meas tran ref_tap find v(ref_div) at=60u
meas tran out_current find i(Vout) at=60u
meas tran ref_current find i(Vref) at=60u
let out_ratio_ppm = (out_tap/out_level - 1/3)*3e6
let ref_ratio_ppm = (ref_tap/ref_level - 1/3)*3e6
let match_ppm = (out_tap/out_level - ref_tap/ref_level)*3e6
let out_string_mohm = -out_level/out_current*1e-6
let ref_string_mohm = -ref_level/ref_current*1e-6

* Measure the 63 percent time of each tap step
meas tran out_before find v(out_div) at=19.9u
meas tran ref_before find v(ref_div) at=39.9u
meas tran out_after find v(out_div) at=39.9u
let out_mark = out_before + 0.632*(out_after - out_before)
let ref_mark = ref_before + 0.632*(ref_tap - ref_before)
let out_tau = -1
let ref_tau = -1
meas tran out_tau when v(out_div)=out_mark td=20u cross=1
meas tran ref_tau when v(ref_div)=ref_mark td=40u cross=1
let out_tau_us = (out_tau - 20u)*1e6
let ref_tau_us = (ref_tau - 40u)*1e6
let tau_mismatch_pct = (out_tau_us/ref_tau_us - 1)*100
if out_tau_us le 0 or ref_tau_us le 0
  let failed = failed + 1
end

* Report
echo "out_ratio_error_ppm = $&out_ratio_ppm"
echo "ref_ratio_error_ppm = $&ref_ratio_ppm"
echo "tap_ratio_difference_ppm = $&match_ppm"
echo "out_string_mohm = $&out_string_mohm"
echo "ref_string_mohm = $&ref_string_mohm"
echo "out_tap_tau_us = $&out_tau_us"
echo "ref_tap_tau_us = $&ref_tau_us"
echo "tap_tau_mismatch_pct = $&tau_mismatch_pct"
echo "failed_measures = $&failed"
if failed > 0
  quit 1
end
.endc
.end
