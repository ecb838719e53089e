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
Vband_up band_up_src 0 pwl(0 0 37010.0n 0 37011.0n {vddl} 43510.0n {vddl} 43511.0n 0)
Vband_dn band_dn_src 0 pwl(0 0 43510.0n 0 43511.0n {vddl})
Rband_up band_up_src band_up 1k
Rband_dn band_dn_src band_dn 1k

* Step the tap difference in mV, added to REF as three times its value
* REF is raised by its source resistor's drop at the string's nominal current.
Vdiff diff_mv 0 pwl(0 -0.5 2760.0n -0.5 2761.0n 0.5 12760.0n 0.5 12761.0n -0.5 22760.0n -0.5 22761.0n 1 23260.0n 1 23261.0n -1
+ 23760.0n -1 23761.0n 1 24260.0n 1 24261.0n -1 24760.0n -1 24761.0n 1 25260.0n 1 25261.0n -1
+ 25760.0n -1 25761.0n 1 26260.0n 1 26261.0n -1 26760.0n -1 26761.0n 1 27260.0n 1 27261.0n -1
+ 27760.0n -1 27761.0n 1 28260.0n 1 28261.0n -1 28760.0n -1 28761.0n 1 29260.0n 1 29261.0n -1
+ 29760.0n -1 29761.0n 1 30260.0n 1 30261.0n -1 30760.0n -1 30761.0n 1 31260.0n 1 31261.0n -1
+ 31760.0n -1 31761.0n 1 32260.0n 1 32261.0n -1 32760.0n -1 32761.0n 3 34760.0n 3 34761.0n -3
+ 36760.0n -3 36761.0n -4.5 37260.0n -4.5 37261.0n -4.25 37760.0n -4.25 37761.0n -4 38260.0n -4 38261.0n -3.75
+ 38760.0n -3.75 38761.0n -3.5 39260.0n -3.5 39261.0n -3.25 39760.0n -3.25 39761.0n -3
+ 40260.0n -3 40261.0n -2.75 40760.0n -2.75 40761.0n -2.5 41260.0n -2.5 41261.0n -2.25
+ 41760.0n -2.25 41761.0n -2 42260.0n -2 42261.0n -1.75 42760.0n -1.75 42761.0n -1.5 43260.0n -1.5 43261.0n 1.5
+ 43760.0n 1.5 43761.0n 1.75 44260.0n 1.75 44261.0n 2 44760.0n 2 44761.0n 2.25 45260.0n 2.25 45261.0n 2.5
+ 45760.0n 2.5 45761.0n 2.75 46260.0n 2.75 46261.0n 3 46760.0n 3 46761.0n 3.25 47260.0n 3.25 47261.0n 3.5
+ 47760.0n 3.5 47761.0n 3.75 48260.0n 3.75 48261.0n 4 48760.0n 4 48761.0n 4.25 49260.0n 4.25 49261.0n 4.5)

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
compose counted values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose expected values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1
compose band_up_on values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose band_up_prev values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose band_dn_prev values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1
compose band_dn_on values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1
let first = 2.5e-07
let cycles = 100
let warm = 6
let period = 500n
let tstep = 0.5n
let total_wrong = 0
let failed = 0

* Run at the channel's 1 ns step, then at 0.2 ns
set steps = ( 1e-9 2e-10 )
let run = 0
foreach maxstep $steps
  tran 0.5n 50.35u 0 $maxstep uic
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
      let dec_bit = v(dec_$tag)[floor(at + 100n/tstep)] gt vddl_level/2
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
