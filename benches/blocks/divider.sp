* sense_divider block bench: tap ratio, string resistance, tap step response

.param out_level=2.0 ref_level=2.006 step=3m

* Supplies
Vvss vss 0 0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* Comparator clock through the level shifter's output impedance, 2 MHz, 2 ns edges
Vclk clk_src 0 pulse(0 {vdd} 499n 2n 2n 248n 500n)
Rclk clk_src clk_hv 1k
Cclk clk_hv vss 10f
Rclk_held clk_src clk_hv_held 1k
Cclk_held clk_hv_held vss 10f

* Fire-sized steps of OUT, then of REF, each ending at a rising clock edge
* REF stays 6 mV above OUT, so the comparator decides alike in every cycle.
* The 0.1 ohm stands for the output capacitor (100 nF, 20 mohm ESR) at a 20 ns edge.
Vout out_src 0 pwl(0 {out_level} 2.98u {out_level} 3u {out_level+step} 4.98u {out_level+step} 5u {out_level})
Vref ref_src 0 pwl(0 {ref_level} 6.98u {ref_level} 7u {ref_level+step} 8.98u {ref_level+step} 9u {ref_level})
Rout out_src out 0.1
Rref ref_src ref 0.1

* Both taps loaded by the channel's comparator
Xdiv out ref out_div ref_div vss sense_divider
Xcmp vdd vddl vss clk_hv ref_div out_div vss vss dec comparator

* The same divider and comparator held at the levels
* Its taps carry the same clock kick and the same drift from the start, so the difference of the two
* copies is the step response alone.
Vout_held out_held_src 0 {out_level}
Vref_held ref_held_src 0 {ref_level}
Rout_held out_held_src out_held 0.1
Rref_held ref_held_src ref_held 0.1
Xdiv_held out_held ref_held out_div_held ref_div_held vss sense_divider
Xcmp_held vdd vddl vss clk_hv_held ref_div_held out_div_held vss vss dec_held comparator

* Start every string node at its DC share and both comparators in reset
.ic v(vdd)={vdd} v(vddl)={vddl} v(clk_hv)=0 v(clk_hv_held)=0
.ic v(xdiv.out1)={out_level*1/12} v(xdiv.out2)={out_level*2/12} v(xdiv.out3)={out_level*3/12} v(out_div)={out_level/3}
+ v(xdiv.out5)={out_level*5/12} v(xdiv.out6)={out_level*6/12} v(xdiv.out7)={out_level*7/12} v(xdiv.out8)={out_level*8/12}
+ v(xdiv.out9)={out_level*9/12} v(xdiv.out10)={out_level*10/12} v(xdiv.out11)={out_level*11/12} v(out)={out_level}
.ic v(xdiv.ref1)={ref_level*1/12} v(xdiv.ref2)={ref_level*2/12} v(xdiv.ref3)={ref_level*3/12} v(ref_div)={ref_level/3}
+ v(xdiv.ref5)={ref_level*5/12} v(xdiv.ref6)={ref_level*6/12} v(xdiv.ref7)={ref_level*7/12} v(xdiv.ref8)={ref_level*8/12}
+ v(xdiv.ref9)={ref_level*9/12} v(xdiv.ref10)={ref_level*10/12} v(xdiv.ref11)={ref_level*11/12} v(ref)={ref_level}
.ic v(xdiv_held.out1)={out_level*1/12} v(xdiv_held.out2)={out_level*2/12} v(xdiv_held.out3)={out_level*3/12} v(out_div_held)={out_level/3}
+ v(xdiv_held.out5)={out_level*5/12} v(xdiv_held.out6)={out_level*6/12} v(xdiv_held.out7)={out_level*7/12} v(xdiv_held.out8)={out_level*8/12}
+ v(xdiv_held.out9)={out_level*9/12} v(xdiv_held.out10)={out_level*10/12} v(xdiv_held.out11)={out_level*11/12} v(out_held)={out_level}
.ic v(xdiv_held.ref1)={ref_level*1/12} v(xdiv_held.ref2)={ref_level*2/12} v(xdiv_held.ref3)={ref_level*3/12} v(ref_div_held)={ref_level/3}
+ v(xdiv_held.ref5)={ref_level*5/12} v(xdiv_held.ref6)={ref_level*6/12} v(xdiv_held.ref7)={ref_level*7/12} v(xdiv_held.ref8)={ref_level*8/12}
+ v(xdiv_held.ref9)={ref_level*9/12} v(xdiv_held.ref10)={ref_level*10/12} v(xdiv_held.ref11)={ref_level*11/12} v(ref_held)={ref_level}
.ic v(xcmp.clk_b)={vdd} v(xcmp.fire_b)={vdd} v(xcmp.lclk)=0 v(xcmp.di_p)=0 v(xcmp.di_n)=0
+ v(xcmp.lat_p)={vddl} v(xcmp.lat_n)={vddl} v(xcmp.x_p)={vddl} v(xcmp.x_n)={vddl}
+ v(xcmp.hold)=0 v(xcmp.hold_b)={vddl} v(xcmp.set)=0 v(xcmp.reset)=0 v(dec)=0
.ic v(xcmp_held.clk_b)={vdd} v(xcmp_held.fire_b)={vdd} v(xcmp_held.lclk)=0 v(xcmp_held.di_p)=0 v(xcmp_held.di_n)=0
+ v(xcmp_held.lat_p)={vddl} v(xcmp_held.lat_n)={vddl} v(xcmp_held.x_p)={vddl} v(xcmp_held.x_n)={vddl}
+ v(xcmp_held.hold)=0 v(xcmp_held.hold_b)={vddl} v(xcmp_held.set)=0 v(xcmp_held.reset)=0 v(dec_held)=0

.control
set num_threads=1

* Measure ratios and string resistance at the operating point
let out_tap_dc = -1
op
let out_level_dc = v(out)
let ref_level_dc = v(ref)
let out_tap_dc = v(out_div)
let ref_tap_dc = v(ref_div)
if out_tap_dc le 0
  echo "operating point failed"
  set dc_failed = 1
  set out_ratio = 0.333
  set ref_ratio = 0.333
else
  let out_ratio_ppm = (out_tap_dc/out_level_dc - 1/3)*3e6
  let ref_ratio_ppm = (ref_tap_dc/ref_level_dc - 1/3)*3e6
  let match_ppm = (out_tap_dc/out_level_dc - ref_tap_dc/ref_level_dc)*3e6
  let out_string_mohm = -out_level_dc/i(Vout)*1e-6
  let ref_string_mohm = -ref_level_dc/i(Vref)*1e-6
  echo "out_ratio_error_ppm = $&out_ratio_ppm"
  echo "ref_ratio_error_ppm = $&ref_ratio_ppm"
  echo "tap_ratio_difference_ppm = $&match_ppm"
  echo "out_string_mohm = $&out_string_mohm"
  echo "ref_string_mohm = $&ref_string_mohm"
  let out_ratio_dc = out_tap_dc/out_level_dc
  let ref_ratio_dc = ref_tap_dc/ref_level_dc
  set dc_failed = 0
  set out_ratio = "$&out_ratio_dc"
  set ref_ratio = "$&ref_ratio_dc"
end

* Step both pins from the DC shares
save v(out) v(ref) v(out_div) v(ref_div) v(out_div_held) v(ref_div_held)
let tran_end = 0
tran 0.2n 9.45u 0 0.2n uic
linearize v(out) v(ref) v(out_div) v(ref_div) v(out_div_held) v(ref_div_held)
let tran_end = time[length(time) - 1]
let failed = $dc_failed
if tran_end lt 9.4u
  echo "transient stopped at $&tran_end s"
  let failed = failed + 1
end
let tstep = 0.2n
let period = 500n
let last = length(v(out_div)) - 1

* Read each tap's move 0, 100 and 250 ns after the step ends, and at the decision
* Each reading is taken against the held twin, and against the same clock phase a cycle before the
* step, because the comparator's input capacitance changes with its phase, so its kick on a tap
* depends on the tap's level. The comparator decides in up to 159 ns after CLK_HV rises at ss (1 mV,
* 1.2 V common mode, comparator bench), and phase 2 of a fire ends at that edge, so a tap is judged
* 159 ns after the step ends.
compose step_end values 3u 5u 7u 9u
compose delays values 0 100n 250n 159n
let settled = 1e3
let settled_max = -1e3
let readings = 0
let k = 0
foreach name out_rise out_fall ref_rise ref_fall
  if k lt 2
    set pin = out
    set tap = out_div
    set twin = out_div_held
    set ratio = $out_ratio
  else
    set pin = ref
    set tap = ref_div
    set twin = ref_div_held
    set ratio = $ref_ratio
  end
  let stepped = v($tap)
  let held = v($twin)
  let pin_v = v($pin)
  let pin_start = floor((step_end[k] - 400n)/tstep + 0.5)
  let pin_end = floor((step_end[k] + 400n)/tstep + 0.5)
  if pin_end gt last
    let failed = failed + 1
    let pin_end = last
  end
  let share = (pin_v[pin_end] - pin_v[pin_start])*$ratio
  if abs(share) lt 0.5m
    echo "step of $pin not found"
    let failed = failed + 1
    let share = 1
  end
  let j = 0
  while j lt 4
    let at = floor((step_end[k] + delays[j])/tstep + 0.5)
    let earlier = at - floor(period/tstep + 0.5)
    let pct = (stepped[at] - held[at] - stepped[earlier] + held[earlier])/share*100
    if j eq 0
      echo "tap_0ns_pct_$name = $&pct"
    end
    if j eq 1
      echo "tap_100ns_pct_$name = $&pct"
    end
    if j eq 2
      echo "tap_250ns_pct_$name = $&pct"
    end
    if j eq 3
      echo "tap_decision_pct_$name = $&pct"
      let readings = readings + 1
      if pct lt settled
        let settled = pct
      end
      if pct gt settled_max
        let settled_max = pct
      end
    end
    let j = j + 1
  end
  let k = k + 1
end

* Report
if readings ne 4
  let failed = failed + 1
end
echo "settled_pct = $&settled"
echo "settled_max_pct = $&settled_max"
echo "failed_measures = $&failed"
if failed gt 0
  quit 1
end
.endc
.end
