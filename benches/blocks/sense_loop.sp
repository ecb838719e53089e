* Sense loop: divider and comparator, decisions at the millivolt level

.param cm_low=0.1 cm_high=1.2 r_string=2.85meg

* Feed the supplies, each comparator through its own ammeters
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vdd_meter_low vdd vdd_low 0
Vddl_meter_low vddl vddl_low 0
Vdd_meter_high vdd vdd_high 0
Vddl_meter_high vddl vddl_high 0

* Drive the comparator clock through the level shifter's output impedance, 2 ns edges
Vclk clk_src 0 pulse(0 {vdd} 249n 2n 2n 248n 500n)
Rclk clk_src clk_hv 100
Cclk clk_hv vss 10f

* Clock the register on VDDL, taking DEC on the falling edge
Vclk_reg clk_reg 0 pulse(0 {vddl} 249n 2n 2n 248n 500n)

* Switch the band controls on clock falling, as the controller does
Vband_up band_up_src 0 pwl(0 0 37010.0n 0 37011.0n {vddl} 46510.0n {vddl} 46511.0n 0)
Vband_dn band_dn_src 0 pwl(0 0 46510.0n 0 46511.0n {vddl})
Rband_up band_up_src band_up 1k
Rband_dn band_dn_src band_dn 1k

* Step the tap difference in mV, added to REF as three times its value, on clock falling
* The taps follow a step at once, so a change after a rising edge would reach that edge's decision.
* REF is raised by its source resistor's drop at the string's nominal current.
* Each band search runs from 6 mV to 1.5 mV in 0.25 mV steps, past the 4.5 mV band of ff with high capacitors.
Vdiff diff_mv 0 pwl(0 -0.5 3010.0n -0.5 3011.0n 0.5 13010.0n 0.5 13011.0n -0.5 23010.0n -0.5 23011.0n 1
+ 23510.0n 1 23511.0n -1 24010.0n -1 24011.0n 1 24510.0n 1 24511.0n -1 25010.0n -1 25011.0n 1
+ 25510.0n 1 25511.0n -1 26010.0n -1 26011.0n 1 26510.0n 1 26511.0n -1 27010.0n -1 27011.0n 1
+ 27510.0n 1 27511.0n -1 28010.0n -1 28011.0n 1 28510.0n 1 28511.0n -1 29010.0n -1 29011.0n 1
+ 29510.0n 1 29511.0n -1 30010.0n -1 30011.0n 1 30510.0n 1 30511.0n -1 31010.0n -1 31011.0n 1
+ 31510.0n 1 31511.0n -1 32010.0n -1 32011.0n 1 32510.0n 1 32511.0n -1 33010.0n -1 33011.0n 3
+ 35010.0n 3 35011.0n -3 37010.0n -3 37011.0n -6 37510.0n -6 37511.0n -5.75 38010.0n -5.75 38011.0n -5.5
+ 38510.0n -5.5 38511.0n -5.25 39010.0n -5.25 39011.0n -5 39510.0n -5 39511.0n -4.75
+ 40010.0n -4.75 40011.0n -4.5 40510.0n -4.5 40511.0n -4.25 41010.0n -4.25 41011.0n -4
+ 41510.0n -4 41511.0n -3.75 42010.0n -3.75 42011.0n -3.5 42510.0n -3.5 42511.0n -3.25
+ 43010.0n -3.25 43011.0n -3 43510.0n -3 43511.0n -2.75 44010.0n -2.75 44011.0n -2.5
+ 44510.0n -2.5 44511.0n -2.25 45010.0n -2.25 45011.0n -2 45510.0n -2 45511.0n -1.75
+ 46010.0n -1.75 46011.0n -1.5 46510.0n -1.5 46511.0n 1.5 47010.0n 1.5 47011.0n 1.75 47510.0n 1.75 47511.0n 2
+ 48010.0n 2 48011.0n 2.25 48510.0n 2.25 48511.0n 2.5 49010.0n 2.5 49011.0n 2.75 49510.0n 2.75 49511.0n 3
+ 50010.0n 3 50011.0n 3.25 50510.0n 3.25 50511.0n 3.5 51010.0n 3.5 51011.0n 3.75 51510.0n 3.75 51511.0n 4
+ 52010.0n 4 52011.0n 4.25 52510.0n 4.25 52511.0n 4.5 53010.0n 4.5 53011.0n 4.75 53510.0n 4.75 53511.0n 5
+ 54010.0n 5 54011.0n 5.25 54510.0n 5.25 54511.0n 5.5 55010.0n 5.5 55011.0n 5.75 55510.0n 5.75 55511.0n 6)

* Build the sense loop at the low common mode, OUT stiff and REF through 1 kohm
Vout_low out_low 0 {3*cm_low}
Vref_low ref_cm_low 0 {3*cm_low*(1 + 1k/r_string)}
Eref_low ref_src_low ref_cm_low diff_mv 0 3m
Rref_low ref_src_low ref_low 1k
Xdiv_low out_low ref_low out_div_low ref_div_low vss sense_divider
Xcmp_low vdd_low vddl_low vss clk_hv ref_div_low out_div_low band_up band_dn dec_low comparator
Xreg_low clk_reg dec_low vddl vss vss vddl vddl q_low sky130_fd_sc_hd__dfrtn_1

* Build the sense loop at the high common mode, OUT stiff and REF through 1 kohm
Vout_high out_high 0 {3*cm_high}
Vref_high ref_cm_high 0 {3*cm_high*(1 + 1k/r_string)}
Eref_high ref_src_high ref_cm_high diff_mv 0 3m
Rref_high ref_src_high ref_high 1k
Xdiv_high out_high ref_high out_div_high ref_div_high vss sense_divider
Xcmp_high vdd_high vddl_high vss clk_hv ref_div_high out_div_high band_up band_dn dec_high comparator
Xreg_high clk_reg dec_high vddl vss vss vddl vddl q_high sky130_fd_sc_hd__dfrtn_1


* Start from the sources with every latch in reset and DEC low
.ic v(out_div_low)={cm_low} v(ref_div_low)={cm_low} v(xcmp_low.di_p)=0 v(xcmp_low.di_n)=0 v(xcmp_low.fire_b)={vdd}
+ v(xdiv_low.out1)={3*cm_low*1/12} v(xdiv_low.out2)={3*cm_low*2/12} v(xdiv_low.out3)={3*cm_low*3/12} v(xdiv_low.out5)={3*cm_low*5/12} v(xdiv_low.out6)={3*cm_low*6/12} v(xdiv_low.out7)={3*cm_low*7/12} v(xdiv_low.out8)={3*cm_low*8/12} v(xdiv_low.out9)={3*cm_low*9/12} v(xdiv_low.out10)={3*cm_low*10/12} v(xdiv_low.out11)={3*cm_low*11/12}
+ v(xdiv_low.ref1)={3*cm_low*1/12} v(xdiv_low.ref2)={3*cm_low*2/12} v(xdiv_low.ref3)={3*cm_low*3/12} v(xdiv_low.ref5)={3*cm_low*5/12} v(xdiv_low.ref6)={3*cm_low*6/12} v(xdiv_low.ref7)={3*cm_low*7/12} v(xdiv_low.ref8)={3*cm_low*8/12} v(xdiv_low.ref9)={3*cm_low*9/12} v(xdiv_low.ref10)={3*cm_low*10/12} v(xdiv_low.ref11)={3*cm_low*11/12}
+ v(xcmp_low.lat_p)={vddl} v(xcmp_low.lat_n)={vddl} v(xcmp_low.hold)=0 v(xcmp_low.hold_b)={vddl} v(dec_low)=0
.ic v(out_div_high)={cm_high} v(ref_div_high)={cm_high} v(xcmp_high.di_p)=0 v(xcmp_high.di_n)=0 v(xcmp_high.fire_b)={vdd}
+ v(xdiv_high.out1)={3*cm_high*1/12} v(xdiv_high.out2)={3*cm_high*2/12} v(xdiv_high.out3)={3*cm_high*3/12} v(xdiv_high.out5)={3*cm_high*5/12} v(xdiv_high.out6)={3*cm_high*6/12} v(xdiv_high.out7)={3*cm_high*7/12} v(xdiv_high.out8)={3*cm_high*8/12} v(xdiv_high.out9)={3*cm_high*9/12} v(xdiv_high.out10)={3*cm_high*10/12} v(xdiv_high.out11)={3*cm_high*11/12}
+ v(xdiv_high.ref1)={3*cm_high*1/12} v(xdiv_high.ref2)={3*cm_high*2/12} v(xdiv_high.ref3)={3*cm_high*3/12} v(xdiv_high.ref5)={3*cm_high*5/12} v(xdiv_high.ref6)={3*cm_high*6/12} v(xdiv_high.ref7)={3*cm_high*7/12} v(xdiv_high.ref8)={3*cm_high*8/12} v(xdiv_high.ref9)={3*cm_high*9/12} v(xdiv_high.ref10)={3*cm_high*10/12} v(xdiv_high.ref11)={3*cm_high*11/12}
+ v(xcmp_high.lat_p)={vddl} v(xcmp_high.lat_n)={vddl} v(xcmp_high.hold)=0 v(xcmp_high.hold_b)={vddl} v(dec_high)=0

.control
set num_threads=1
save v(clk_hv) v(diff_mv) v(dec_low) v(dec_high) v(q_low) v(q_high) v(out_div_low) v(ref_div_low) v(out_div_high) v(ref_div_high)
+ v(xcmp_low.lclk) v(xcmp_high.lclk) i(vdd_meter_low) i(vddl_meter_low) i(vdd_meter_high) i(vddl_meter_high) v(vdd) v(vddl)

* List the expected decisions, one entry a clock
compose counted values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose band_up_on values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose band_up_prev values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose band_dn_prev values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose band_dn_on values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let first = 2.5e-07
let cycles = 112
let warm = 6
let period = 500n
let tstep = 0.5n
let total_wrong = 0
let failed = 0

* Run at the channel's 1 ns step, then at 0.2 ns
set steps = ( 1e-9 2e-10 )
let run = 0
foreach maxstep $steps
  tran 0.5n 56.35u 0 $maxstep uic
  linearize v(clk_hv) v(diff_mv) v(dec_low) v(dec_high) v(q_low) v(q_high) v(out_div_low) v(ref_div_low) v(out_div_high) v(ref_div_high) v(xcmp_low.lclk) v(xcmp_high.lclk) i(vdd_meter_low) i(vddl_meter_low) i(vdd_meter_high) i(vddl_meter_high) v(vdd) v(vddl)
  let lclk_low = v(xcmp_low.lclk)
  let lclk_high = v(xcmp_high.lclk)
  let vdd_level = v(vdd)[10]
  let vddl_level = v(vddl)[10]
  let wrong = 0
  let kick = 0
  let kick_diff = 0
  let decision = 0
  let power = 0
  let band_up_low = 0
  let band_up_high = 0
  let band_dn_low = 0
  let band_dn_high = 0

  foreach tag low high
    let up_flips = 0
    let dn_flips = 0
    let last_bit = 0
    let last_tap = 0
    let k = 0
    while k < cycles
      let at = (first + k*period)/tstep

      * Read DEC 200 ns after the edge, past the slowest decision (159 ns at ss) and before the register's edge
      let dec_bit = v(dec_$tag)[floor(at + 200n/tstep)] gt vddl_level/2
      let q_bit = v(q_$tag)[floor(at + 300n/tstep)] gt vddl_level/2
      let tap = (v(ref_div_$tag)[floor(at) - 2] - v(out_div_$tag)[floor(at) - 2])*1e3

      * Count wrong or late decisions
      if counted[k] gt 0.5
        if dec_bit ne expected[k] or q_bit ne expected[k]
          let wrong = wrong + 1
          echo "wrong decision at $tag clock $&k: tap $&tap mV, DEC $&dec_bit, registered $&q_bit"
        end
      end

      * Place each band threshold between two samples
      if band_up_on[k] gt 0.5 and band_up_prev[k] gt 0.5 and dec_bit ne last_bit
        let up_flips = up_flips + 1
        let band_up_$tag = -(tap + last_tap)/2
      end
      if band_dn_on[k] gt 0.5 and band_dn_prev[k] gt 0.5 and dec_bit ne last_bit
        let dn_flips = dn_flips + 1
        let band_dn_$tag = (tap + last_tap)/2
      end

      * Take the kick on settled taps late in the first held run
      if k ge warm + 10 and k lt warm + 20
        let start = floor(at)
        let window = v(out_div_$tag)[start, start + 500]
        let kick_here = vecmax(abs(window - v(out_div_$tag)[start - 2]))*1e3
        if kick_here gt kick
          let kick = kick_here
        end
        let fire_all = lclk_$tag
        let fire = fire_all[start, start + 400]
        let at_fire = start + mean(fire lt vdd_level/2)*length(fire)
        let tap_fire = (v(ref_div_$tag)[at_fire] - v(out_div_$tag)[at_fire])*1e3
        let moved = abs(tap_fire - tap)
        if moved gt kick_diff
          let kick_diff = moved
        end
      end

      * Time each decision of the alternating run
      if k ge warm + 40 and k lt warm + 60
        let start = floor(at)
        let window = v(dec_$tag)[start, start + 499]
        if expected[k] gt 0.5
          let delay = mean(window lt vddl_level/2)*length(window)*tstep*1e9
        else
          let delay = mean(window gt vddl_level/2)*length(window)*tstep*1e9
        end
        if delay gt decision
          let decision = delay
        end
      end

      let last_bit = dec_bit
      let last_tap = tap
      let k = k + 1
    end
    if up_flips ne 1 or dn_flips ne 1
      echo "band search on $tag: $&up_flips and $&dn_flips flips where one each is right"
      let failed = failed + 1
    end

    * Average the supply power over the first held run
    let start = floor((first + (warm + 1)*period)/tstep)
    let stop = floor((first + (warm + 21)*period)/tstep)
    let draw = (i(vdd_meter_$tag)*vdd_level + i(vddl_meter_$tag)*vddl_level)[start, stop]
    let power_here = mean(draw)*1e6
    if power_here gt power
      let power = power_here
    end
  end

  * Report the run
  if run eq 0
    set suffix = "1ns"
  else
    set suffix = "0p2ns"
  end
  echo "wrong_decisions_$suffix = $&wrong"
  echo "kick_mv_$suffix = $&kick"
  echo "kick_diff_mv_$suffix = $&kick_diff"
  echo "decision_ns_$suffix = $&decision"
  echo "power_uw_$suffix = $&power"
  echo "band_up_cm0p1_mv_$suffix = $&band_up_low"
  echo "band_up_cm1p2_mv_$suffix = $&band_up_high"
  echo "band_dn_cm0p1_mv_$suffix = $&band_dn_low"
  echo "band_dn_cm1p2_mv_$suffix = $&band_dn_high"
  if run eq 0
    set kick_head = "$&kick"
    set kick_diff_head = "$&kick_diff"
    set decision_head = "$&decision"
    set power_head = "$&power"
  end
  let total_wrong = total_wrong + wrong
  let run = run + 1
end

* Print the headline figures, decisions from both runs and the rest from the 1 ns run
echo "wrong_decisions = $&total_wrong"
echo "kick_mv = $kick_head"
echo "kick_diff_mv = $kick_diff_head"
echo "decision_ns = $decision_head"
echo "power_uw = $power_head"
echo "failed_measures = $&failed"
if failed > 0 or total_wrong > 0
  quit 1
end
.endc
.end
