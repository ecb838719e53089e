* comparator offset over mismatch

.param cm=0.5 diff=0
.param inp_drift=0 inn_drift=0 out_hi_drift=0 out_lo_drift=0 ref_hi_drift=0 ref_lo_drift=0
.param tail_start=0 tail_en_start=0 detect_start=0 latch_tail_start=0 band_p_start=0 band_n_start=0

* Supplies
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* Comparator clock through the level shifter's output impedance, 2 MHz, 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 24n 1n 1n 249n 500n)
Rclk clk_src clk 1k
Cclk clk vss 10f

* Drive the string tops at three times the tap voltage, the differential input split across the two taps
Vout out_top 0 {3*(cm+diff/2)}
Vref ref_top 0 {3*(cm-diff/2)}

* Model each string as its two legs at the 1/3 tap (667 kohm), four units below and eight above
* Each leg is a T with its share of the 0.9 pF of body, so the taps recover from the clock kick as on chip.
Rout_hi1 out_top out_hi 1meg
Rout_hi2 out_hi inp 1meg
Cout_hi out_hi vss 0.6p
Rout_lo1 inp out_lo 500k
Rout_lo2 out_lo vss 500k
Cout_lo out_lo vss 0.3p
Cout_wire inp vss 10f
Rref_hi1 ref_top ref_hi 1meg
Rref_hi2 ref_hi inn 1meg
Cref_hi ref_hi vss 0.6p
Rref_lo1 inn ref_lo 500k
Rref_lo2 ref_lo vss 500k
Cref_lo ref_lo vss 0.3p
Cref_wire inn vss 10f

Xcmp vdd vddl vss clk inp inn vss vss dec comparator

* Start in reset, with the taps and the nodes that float in reset where the last run left them
* The supplies are listed too. Without them uic starts the devices' charge from 0 V on VDD, and the
* pair's well capacitance then lifts both taps to about 3.6 V at the start of every run.
.ic v(vdd)={vdd} v(vddl)={vddl}
.ic v(xcmp.clk_b)={vdd} v(xcmp.fire_b)={vdd} v(xcmp.lclk)=0 v(xcmp.di_p)=0 v(xcmp.di_n)=0 v(xcmp.lat_p)={vddl} v(xcmp.lat_n)={vddl} v(xcmp.x_p)={vddl} v(xcmp.x_n)={vddl}
+ v(xcmp.hold)=0 v(xcmp.hold_b)={vddl} v(xcmp.set)=0 v(xcmp.reset)=0 v(dec)=0
+ v(xcmp.tail)={tail_start} v(xcmp.tail_en)={tail_en_start} v(xcmp.detect)={detect_start}
+ v(xcmp.latch_tail)={latch_tail_start} v(xcmp.band_cap_p)={band_p_start} v(xcmp.band_cap_n)={band_n_start}
+ v(inp)={cm+diff/2+inp_drift} v(inn)={cm-diff/2+inn_drift}
+ v(out_hi)={2*(cm+diff/2)+out_hi_drift} v(ref_hi)={2*(cm-diff/2)+ref_hi_drift}
+ v(out_lo)={(cm+diff/2)/2+out_lo_drift} v(ref_lo)={(cm-diff/2)/2+ref_lo_drift}

.control
set num_threads=1
save v(dec) v(vddl) v(inp) v(inn) v(out_hi) v(out_lo) v(ref_hi) v(ref_lo)
+ v(xcmp.tail) v(xcmp.tail_en) v(xcmp.detect) v(xcmp.latch_tail) v(xcmp.band_cap_p) v(xcmp.band_cap_n)
let cms = vector(2)
let cms[0] = 0.5
let cms[1] = 1.1
let offsets = vector(2)
let failed = 0
let index = 0

* Search each common mode for the input at which DEC turns to 1
* The first run settles the taps on their clock kick over six cycles at diff 0. Each of the nine steps then
* runs two cycles from the state that the last run left, and DEC is read in reset after the second.
* Every run ends at the clock phase it starts from, so the carried taps see an unbroken clock. A phase jump
* there moved the offset by 0.3 mV, since one femtocoulomb of kick a cycle shifts a tap by 1.3 mV.
repeat 2
  let cm_now = cms[index]
  alterparam cm = $&cm_now
  let trial = 0
  let half = 8e-3
  let ups = 0
  let downs = 0
  let count = 0
  repeat 10
    alterparam diff = $&trial
    reset
    if count eq 0
      let run_end = 3e-6
      tran 1n 3u 0 1n uic
    else
      let run_end = 1e-6
      tran 0.2n 1u 0 0.2n uic
    end

    * Read the decision
    if count gt 0
      meas tran dec_end find v(dec) at=$&run_end
      meas tran vddl_level find v(vddl) at=$&run_end
      let level = dec_end/vddl_level
      if level gt 0.2 and level lt 0.8
        let failed = failed + 1
      end
      let applied = trial
      if level ge 0.5
        let trial = trial - half
        let ups = ups + 1
      else
        let trial = trial + half
        let downs = downs + 1
      end
      let half = half/2
    else
      let applied = 0
    end

    * Carry the state into the next run
    let final = length(time) - 1
    let inp_drift = v(inp)[final] - cm_now - applied/2
    let inn_drift = v(inn)[final] - cm_now + applied/2
    let out_hi_drift = v(out_hi)[final] - 2*(cm_now + applied/2)
    let ref_hi_drift = v(ref_hi)[final] - 2*(cm_now - applied/2)
    let out_lo_drift = v(out_lo)[final] - (cm_now + applied/2)/2
    let ref_lo_drift = v(ref_lo)[final] - (cm_now - applied/2)/2
    let tail_start = v(xcmp.tail)[final]
    let tail_en_start = v(xcmp.tail_en)[final]
    let detect_start = v(xcmp.detect)[final]
    let latch_tail_start = v(xcmp.latch_tail)[final]
    let band_p_start = v(xcmp.band_cap_p)[final]
    let band_n_start = v(xcmp.band_cap_n)[final]
    alterparam inp_drift = $&inp_drift
    alterparam inn_drift = $&inn_drift
    alterparam out_hi_drift = $&out_hi_drift
    alterparam ref_hi_drift = $&ref_hi_drift
    alterparam out_lo_drift = $&out_lo_drift
    alterparam ref_lo_drift = $&ref_lo_drift
    alterparam tail_start = $&tail_start
    alterparam tail_en_start = $&tail_en_start
    alterparam detect_start = $&detect_start
    alterparam latch_tail_start = $&latch_tail_start
    alterparam band_p_start = $&band_p_start
    alterparam band_n_start = $&band_n_start
    let count = count + 1
  end
  if ups eq 9 or downs eq 9
    let failed = failed + 1
  end
  let offsets[index] = trial*1e3
  let index = index + 1
end

* Report the worse common mode
let offset_low = offsets[0]
let offset_high = offsets[1]
let offset_worse = offset_low
if abs(offset_high) gt abs(offset_low)
  let offset_worse = offset_high
end
if failed gt 0
  echo "comparator_offset: $&failed undecided steps or searches"
  quit 1
end
echo "offset_low_mv = $&offset_low"
echo "offset_high_mv = $&offset_high"
echo "offset_mv = $&offset_worse"
.endc
.end
