* Plate margins at every adjacent ratio change

* Each run fires ratio code first, then first + 1, then first again, so it holds two changes.
.param first=0
.param second={first + 1}

* Hold OUT halfway between the two no-load voltages, where both ratios' stacks fit
.func ratio(c) {c == 0 ? 0 : c == 1 ? 0.25 : c == 2 ? 1/3 : c == 3 ? 0.5 : c == 4 ? 2/3 : c == 5 ? 0.75 : 1}
.param vout={vdd*(ratio(first) + ratio(second))/2}
.func fits(c, v) {c == 1 ? 3*v <= vdd + 0.3 : c == 2 ? 2*v <= vdd + 0.3 : c == 4 ? 2*(vdd - v) <= vdd + 0.3 : c == 5 ? 3*(vdd - v) <= vdd + 0.3 : 1}
.csparam vout={vout}
.csparam stacks_fit={fits(first, vout)*fits(second, vout)}

* Cycle timing
* FIRE and the precondition mask move on CLK falling, a ratio change on CLK rising in the gap of
* three cycles that the controller leaves around a shift.
.param tclk=0.1u tc=0.5u tedge=2n
.param tfire={tclk + tc/2}
.func fire_at(k) {tfire + k*tc}
.param tmask1={fire_at(2)} tchange1={fire_at(8.5)} tmask2={fire_at(11)}
.param tchange2={fire_at(17.5)} tmask3={fire_at(20)} tstop={fire_at(25.75)}
.csparam tfire={tfire}
.csparam tchange1={tchange1}
.csparam tchange2={tchange2}
.csparam tstop={tstop}

* Mask phase 1 in a precondition fire of 1/4 and 1/3, phase 2 in one of 2/3 and 3/4
.func mask1(c, pre) {pre && (c == 1 || c == 2) ? 0 : 1}
.func mask2(c, pre) {pre && (c == 4 || c == 5) ? 0 : 1}

* Decode the controller's phase 1 enables by ratio code
.func e1_0(c, pre) {vddl*(c >= 1 && c <= 5)*mask1(c, pre)}
.func e1_1(c, pre) {vddl*(c == 4 || c == 5)*mask1(c, pre)}
.func e1_2(c, pre) {vddl*(c == 5)*mask1(c, pre)}
.func e1_7(c, pre) {vddl*(c >= 3 && c <= 5)*mask1(c, pre)}
.func e1_9(c, pre) {vddl*(c == 2 || c == 4 || c == 5)*mask1(c, pre)}
.func e1_11(c, pre) {vddl*(c == 1 || c == 5)*mask1(c, pre)}
.func e1_12(c, pre) {vddl*(c == 1 || c == 2)*mask1(c, pre)}
.func e1_13(c, pre) {vddl*(c == 1)*mask1(c, pre)}

* Decode the phase 2 enables
.func e2_0(c, pre) {vddl*(c == 6)*mask2(c, pre)}
.func e2_3(c, pre) {vddl*(c <= 3)*mask2(c, pre)}
.func e2_4(c, pre) {vddl*(c == 1 || c == 2 || c == 4)*mask2(c, pre)}
.func e2_5(c, pre) {vddl*(c == 1 || c == 5)*mask2(c, pre)}
.func e2_6(c, pre) {vddl*(c >= 1)*mask2(c, pre)}
.func e2_7(c, pre) {vddl*(c == 0)*mask2(c, pre)}
.func e2_8(c, pre) {vddl*(c == 1 || c == 2)*mask2(c, pre)}
.func e2_10(c, pre) {vddl*(c == 1)*mask2(c, pre)}
.func e2_12(c, pre) {vddl*(c == 4 || c == 5)*mask2(c, pre)}
.func e2_13(c, pre) {vddl*(c == 5)*mask2(c, pre)}

* Drive the enables through 1 kohm
* Each waveform holds six states: the first ratio's precondition fire and its other fires, the
* second ratio's, then the first ratio's again. A ratio without a precondition repeats its level.
VE1_0 e1_0_drive 0 pwl(0 {e1_0(first, 1)} {tmask1} {e1_0(first, 1)} {tmask1 + tedge} {e1_0(first, 0)}
+ {tchange1} {e1_0(first, 0)} {tchange1 + tedge} {e1_0(second, 1)} {tmask2} {e1_0(second, 1)} {tmask2 + tedge} {e1_0(second, 0)}
+ {tchange2} {e1_0(second, 0)} {tchange2 + tedge} {e1_0(first, 1)} {tmask3} {e1_0(first, 1)} {tmask3 + tedge} {e1_0(first, 0)})
RE1_0 e1_0_drive E1_0 1k $ output resistance of a controller pin
VE1_1 e1_1_drive 0 pwl(0 {e1_1(first, 1)} {tmask1} {e1_1(first, 1)} {tmask1 + tedge} {e1_1(first, 0)}
+ {tchange1} {e1_1(first, 0)} {tchange1 + tedge} {e1_1(second, 1)} {tmask2} {e1_1(second, 1)} {tmask2 + tedge} {e1_1(second, 0)}
+ {tchange2} {e1_1(second, 0)} {tchange2 + tedge} {e1_1(first, 1)} {tmask3} {e1_1(first, 1)} {tmask3 + tedge} {e1_1(first, 0)})
RE1_1 e1_1_drive E1_1 1k $ output resistance of a controller pin
VE1_2 e1_2_drive 0 pwl(0 {e1_2(first, 1)} {tmask1} {e1_2(first, 1)} {tmask1 + tedge} {e1_2(first, 0)}
+ {tchange1} {e1_2(first, 0)} {tchange1 + tedge} {e1_2(second, 1)} {tmask2} {e1_2(second, 1)} {tmask2 + tedge} {e1_2(second, 0)}
+ {tchange2} {e1_2(second, 0)} {tchange2 + tedge} {e1_2(first, 1)} {tmask3} {e1_2(first, 1)} {tmask3 + tedge} {e1_2(first, 0)})
RE1_2 e1_2_drive E1_2 1k $ output resistance of a controller pin
VE1_7 e1_7_drive 0 pwl(0 {e1_7(first, 1)} {tmask1} {e1_7(first, 1)} {tmask1 + tedge} {e1_7(first, 0)}
+ {tchange1} {e1_7(first, 0)} {tchange1 + tedge} {e1_7(second, 1)} {tmask2} {e1_7(second, 1)} {tmask2 + tedge} {e1_7(second, 0)}
+ {tchange2} {e1_7(second, 0)} {tchange2 + tedge} {e1_7(first, 1)} {tmask3} {e1_7(first, 1)} {tmask3 + tedge} {e1_7(first, 0)})
RE1_7 e1_7_drive E1_7 1k $ output resistance of a controller pin
VE1_9 e1_9_drive 0 pwl(0 {e1_9(first, 1)} {tmask1} {e1_9(first, 1)} {tmask1 + tedge} {e1_9(first, 0)}
+ {tchange1} {e1_9(first, 0)} {tchange1 + tedge} {e1_9(second, 1)} {tmask2} {e1_9(second, 1)} {tmask2 + tedge} {e1_9(second, 0)}
+ {tchange2} {e1_9(second, 0)} {tchange2 + tedge} {e1_9(first, 1)} {tmask3} {e1_9(first, 1)} {tmask3 + tedge} {e1_9(first, 0)})
RE1_9 e1_9_drive E1_9 1k $ output resistance of a controller pin
VE1_11 e1_11_drive 0 pwl(0 {e1_11(first, 1)} {tmask1} {e1_11(first, 1)} {tmask1 + tedge} {e1_11(first, 0)}
+ {tchange1} {e1_11(first, 0)} {tchange1 + tedge} {e1_11(second, 1)} {tmask2} {e1_11(second, 1)} {tmask2 + tedge} {e1_11(second, 0)}
+ {tchange2} {e1_11(second, 0)} {tchange2 + tedge} {e1_11(first, 1)} {tmask3} {e1_11(first, 1)} {tmask3 + tedge} {e1_11(first, 0)})
RE1_11 e1_11_drive E1_11 1k $ output resistance of a controller pin
VE1_12 e1_12_drive 0 pwl(0 {e1_12(first, 1)} {tmask1} {e1_12(first, 1)} {tmask1 + tedge} {e1_12(first, 0)}
+ {tchange1} {e1_12(first, 0)} {tchange1 + tedge} {e1_12(second, 1)} {tmask2} {e1_12(second, 1)} {tmask2 + tedge} {e1_12(second, 0)}
+ {tchange2} {e1_12(second, 0)} {tchange2 + tedge} {e1_12(first, 1)} {tmask3} {e1_12(first, 1)} {tmask3 + tedge} {e1_12(first, 0)})
RE1_12 e1_12_drive E1_12 1k $ output resistance of a controller pin
VE1_13 e1_13_drive 0 pwl(0 {e1_13(first, 1)} {tmask1} {e1_13(first, 1)} {tmask1 + tedge} {e1_13(first, 0)}
+ {tchange1} {e1_13(first, 0)} {tchange1 + tedge} {e1_13(second, 1)} {tmask2} {e1_13(second, 1)} {tmask2 + tedge} {e1_13(second, 0)}
+ {tchange2} {e1_13(second, 0)} {tchange2 + tedge} {e1_13(first, 1)} {tmask3} {e1_13(first, 1)} {tmask3 + tedge} {e1_13(first, 0)})
RE1_13 e1_13_drive E1_13 1k $ output resistance of a controller pin
RE1_3 low_drive E1_3 1k $ output resistance of a controller pin
RE1_4 low_drive E1_4 1k $ output resistance of a controller pin
RE1_5 low_drive E1_5 1k $ output resistance of a controller pin
RE1_6 low_drive E1_6 1k $ output resistance of a controller pin
RE1_8 low_drive E1_8 1k $ output resistance of a controller pin
RE1_10 low_drive E1_10 1k $ output resistance of a controller pin
VE2_0 e2_0_drive 0 pwl(0 {e2_0(first, 1)} {tmask1} {e2_0(first, 1)} {tmask1 + tedge} {e2_0(first, 0)}
+ {tchange1} {e2_0(first, 0)} {tchange1 + tedge} {e2_0(second, 1)} {tmask2} {e2_0(second, 1)} {tmask2 + tedge} {e2_0(second, 0)}
+ {tchange2} {e2_0(second, 0)} {tchange2 + tedge} {e2_0(first, 1)} {tmask3} {e2_0(first, 1)} {tmask3 + tedge} {e2_0(first, 0)})
RE2_0 e2_0_drive E2_0 1k $ output resistance of a controller pin
VE2_3 e2_3_drive 0 pwl(0 {e2_3(first, 1)} {tmask1} {e2_3(first, 1)} {tmask1 + tedge} {e2_3(first, 0)}
+ {tchange1} {e2_3(first, 0)} {tchange1 + tedge} {e2_3(second, 1)} {tmask2} {e2_3(second, 1)} {tmask2 + tedge} {e2_3(second, 0)}
+ {tchange2} {e2_3(second, 0)} {tchange2 + tedge} {e2_3(first, 1)} {tmask3} {e2_3(first, 1)} {tmask3 + tedge} {e2_3(first, 0)})
RE2_3 e2_3_drive E2_3 1k $ output resistance of a controller pin
VE2_4 e2_4_drive 0 pwl(0 {e2_4(first, 1)} {tmask1} {e2_4(first, 1)} {tmask1 + tedge} {e2_4(first, 0)}
+ {tchange1} {e2_4(first, 0)} {tchange1 + tedge} {e2_4(second, 1)} {tmask2} {e2_4(second, 1)} {tmask2 + tedge} {e2_4(second, 0)}
+ {tchange2} {e2_4(second, 0)} {tchange2 + tedge} {e2_4(first, 1)} {tmask3} {e2_4(first, 1)} {tmask3 + tedge} {e2_4(first, 0)})
RE2_4 e2_4_drive E2_4 1k $ output resistance of a controller pin
VE2_5 e2_5_drive 0 pwl(0 {e2_5(first, 1)} {tmask1} {e2_5(first, 1)} {tmask1 + tedge} {e2_5(first, 0)}
+ {tchange1} {e2_5(first, 0)} {tchange1 + tedge} {e2_5(second, 1)} {tmask2} {e2_5(second, 1)} {tmask2 + tedge} {e2_5(second, 0)}
+ {tchange2} {e2_5(second, 0)} {tchange2 + tedge} {e2_5(first, 1)} {tmask3} {e2_5(first, 1)} {tmask3 + tedge} {e2_5(first, 0)})
RE2_5 e2_5_drive E2_5 1k $ output resistance of a controller pin
VE2_6 e2_6_drive 0 pwl(0 {e2_6(first, 1)} {tmask1} {e2_6(first, 1)} {tmask1 + tedge} {e2_6(first, 0)}
+ {tchange1} {e2_6(first, 0)} {tchange1 + tedge} {e2_6(second, 1)} {tmask2} {e2_6(second, 1)} {tmask2 + tedge} {e2_6(second, 0)}
+ {tchange2} {e2_6(second, 0)} {tchange2 + tedge} {e2_6(first, 1)} {tmask3} {e2_6(first, 1)} {tmask3 + tedge} {e2_6(first, 0)})
RE2_6 e2_6_drive E2_6 1k $ output resistance of a controller pin
VE2_7 e2_7_drive 0 pwl(0 {e2_7(first, 1)} {tmask1} {e2_7(first, 1)} {tmask1 + tedge} {e2_7(first, 0)}
+ {tchange1} {e2_7(first, 0)} {tchange1 + tedge} {e2_7(second, 1)} {tmask2} {e2_7(second, 1)} {tmask2 + tedge} {e2_7(second, 0)}
+ {tchange2} {e2_7(second, 0)} {tchange2 + tedge} {e2_7(first, 1)} {tmask3} {e2_7(first, 1)} {tmask3 + tedge} {e2_7(first, 0)})
RE2_7 e2_7_drive E2_7 1k $ output resistance of a controller pin
VE2_8 e2_8_drive 0 pwl(0 {e2_8(first, 1)} {tmask1} {e2_8(first, 1)} {tmask1 + tedge} {e2_8(first, 0)}
+ {tchange1} {e2_8(first, 0)} {tchange1 + tedge} {e2_8(second, 1)} {tmask2} {e2_8(second, 1)} {tmask2 + tedge} {e2_8(second, 0)}
+ {tchange2} {e2_8(second, 0)} {tchange2 + tedge} {e2_8(first, 1)} {tmask3} {e2_8(first, 1)} {tmask3 + tedge} {e2_8(first, 0)})
RE2_8 e2_8_drive E2_8 1k $ output resistance of a controller pin
VE2_10 e2_10_drive 0 pwl(0 {e2_10(first, 1)} {tmask1} {e2_10(first, 1)} {tmask1 + tedge} {e2_10(first, 0)}
+ {tchange1} {e2_10(first, 0)} {tchange1 + tedge} {e2_10(second, 1)} {tmask2} {e2_10(second, 1)} {tmask2 + tedge} {e2_10(second, 0)}
+ {tchange2} {e2_10(second, 0)} {tchange2 + tedge} {e2_10(first, 1)} {tmask3} {e2_10(first, 1)} {tmask3 + tedge} {e2_10(first, 0)})
RE2_10 e2_10_drive E2_10 1k $ output resistance of a controller pin
VE2_12 e2_12_drive 0 pwl(0 {e2_12(first, 1)} {tmask1} {e2_12(first, 1)} {tmask1 + tedge} {e2_12(first, 0)}
+ {tchange1} {e2_12(first, 0)} {tchange1 + tedge} {e2_12(second, 1)} {tmask2} {e2_12(second, 1)} {tmask2 + tedge} {e2_12(second, 0)}
+ {tchange2} {e2_12(second, 0)} {tchange2 + tedge} {e2_12(first, 1)} {tmask3} {e2_12(first, 1)} {tmask3 + tedge} {e2_12(first, 0)})
RE2_12 e2_12_drive E2_12 1k $ output resistance of a controller pin
VE2_13 e2_13_drive 0 pwl(0 {e2_13(first, 1)} {tmask1} {e2_13(first, 1)} {tmask1 + tedge} {e2_13(first, 0)}
+ {tchange1} {e2_13(first, 0)} {tchange1 + tedge} {e2_13(second, 1)} {tmask2} {e2_13(second, 1)} {tmask2 + tedge} {e2_13(second, 0)}
+ {tchange2} {e2_13(second, 0)} {tchange2 + tedge} {e2_13(first, 1)} {tmask3} {e2_13(first, 1)} {tmask3 + tedge} {e2_13(first, 0)})
RE2_13 e2_13_drive E2_13 1k $ output resistance of a controller pin
RE2_1 low_drive E2_1 1k $ output resistance of a controller pin
RE2_2 low_drive E2_2 1k $ output resistance of a controller pin
RE2_9 low_drive E2_9 1k $ output resistance of a controller pin
RE2_11 low_drive E2_11 1k $ output resistance of a controller pin

* Supplies through 0.5 ohm
VVDD vdd_drive 0 {vdd}
RVDD vdd_drive VDD 0.5 $ board and package
VVDDL vddl_drive 0 {vddl}
RVDDL vddl_drive VDDL 0.5 $ board and package

* Clock at 2 MHz through 1 kohm
VCLK clk_drive 0 pulse(0 {vddl} {tclk} {tedge} {tedge} {tc/2 - tedge} {tc})
RCLK clk_drive CLK 1k $ output resistance of the clock source

* Fire four times at each ratio, every other cycle
VFIRE fire_drive 0 pwl(0 0
+ {fire_at(0)} 0 {fire_at(0) + tedge} {vddl} {fire_at(1)} {vddl} {fire_at(1) + tedge} 0 {fire_at(2)} 0 {fire_at(2) + tedge} {vddl} {fire_at(3)} {vddl} {fire_at(3) + tedge} 0
+ {fire_at(4)} 0 {fire_at(4) + tedge} {vddl} {fire_at(5)} {vddl} {fire_at(5) + tedge} 0 {fire_at(6)} 0 {fire_at(6) + tedge} {vddl} {fire_at(7)} {vddl} {fire_at(7) + tedge} 0
+ {fire_at(9)} 0 {fire_at(9) + tedge} {vddl} {fire_at(10)} {vddl} {fire_at(10) + tedge} 0 {fire_at(11)} 0 {fire_at(11) + tedge} {vddl} {fire_at(12)} {vddl} {fire_at(12) + tedge} 0
+ {fire_at(13)} 0 {fire_at(13) + tedge} {vddl} {fire_at(14)} {vddl} {fire_at(14) + tedge} 0 {fire_at(15)} 0 {fire_at(15) + tedge} {vddl} {fire_at(16)} {vddl} {fire_at(16) + tedge} 0
+ {fire_at(18)} 0 {fire_at(18) + tedge} {vddl} {fire_at(19)} {vddl} {fire_at(19) + tedge} 0 {fire_at(20)} 0 {fire_at(20) + tedge} {vddl} {fire_at(21)} {vddl} {fire_at(21) + tedge} 0
+ {fire_at(22)} 0 {fire_at(22) + tedge} {vddl} {fire_at(23)} {vddl} {fire_at(23) + tedge} 0 {fire_at(24)} 0 {fire_at(24) + tedge} {vddl} {fire_at(25)} {vddl} {fire_at(25) + tedge} 0)
RFIRE fire_drive FIRE 1k $ output resistance of a controller pin

* Close RET to VSS and hold the comparator idle
VRETN retn_drive 0 {vddl}
RRETN retn_drive RET_N 1k $ output resistance of a controller pin
VLOW low_drive 0 0
RRETP low_drive RET_P 1k $ output resistance of a controller pin
RBAND_UP low_drive BAND_UP 1k $ output resistance of a controller pin
RBAND_DN low_drive BAND_DN 1k $ output resistance of a controller pin
RCMP_CLK low_drive CMP_CLK 1k $ output resistance of a controller pin

* Hold OUT on a source through 10 ohm, with the output capacitor and its ESR
VOUT out_drive 0 {vout}
ROUT out_drive load 10 $ keeps the hold source from clamping the fires
VSENSE OUT load 0
COUT load cout_esr 100n $ off-chip output capacitor
RESR cout_esr RET 20m $ its ESR
RREF OUT REF 1k $ reference follows OUT, so the divider is loaded as in the channel

.include ../../cells/himquadcycler.spice
XDUT VDD 0 VDDL OUT RET REF DEC E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P CLK 0 CTL_RST_N himquadcycler_core

.option klu

* Start with the flying capacitors discharged and OUT at its hold voltage
.ic v(OUT)={vout} v(load)={vout} v(cout_esr)=0 v(RET)=0 v(REF)={vout}

.control
set num_threads=1
let failed = 0
let worst = 1e6
let worst_change = 0

foreach pair 0 1 2 3 4 5
  alterparam first=$pair
  reset
  let upper = $pair + 1
  set upper = "$&upper"
  if stacks_fit lt 1
    echo "ratio_change: a stack of code $pair or $upper does not fit at $&vout V"
    quit 1
  end
  echo "ratio_change: run $pair, codes $pair and $upper at OUT $&vout V"

  * Step at most 20 ns to keep the six runs near 5 CPU-minutes
  * Trapezoidal ringing at the switch edges then reads plate peaks high, by about 60 mV at the
  * 3/4 rail switch turn-off at tt against 0.2 ns steps.
  save VDD vsense#branch xdut.xps.t1 xdut.xps.b1 xdut.xps.t2 xdut.xps.b2 xdut.xps.t3 xdut.xps.b3
  tran 1n $&tstop 0 20n uic

  * Split the run at the two changes
  let window1 = (time ge tfire) * (time le tchange1)
  let window2 = (time ge tchange1) * (time le tchange2)
  let window3 = time ge tchange2
  let moved = integ(abs(i(vsense)))

  * Find each plate's extremes and the one nearest a limit in each part
  * The upper limit follows the VDD pin, which the plates' wells and rail switches see.
  foreach part 1 2 3
    let window = window$part
    set code = "$pair"
    if $part eq 2
      set code = "$upper"
    end
    let points = length(window)*mean(window)
    let charge = maximum(moved*window) - minimum(moved*window + (1 - window))
    if points lt 100
      echo "ratio_change: part $part of run $pair has too few points"
      let failed = failed + 1
    end
    if charge lt 100p
      echo "ratio_change: part $part of run $pair moved no charge through OUT"
      let failed = failed + 1
    end
    set extremes = ""
    let least = 1e6
    foreach plate t1 b1 t2 b2 t3 b3
      let node = v(xdut.xps.$plate)
      let above = (node - v(VDD))*window - 10*(1 - window)
      let below = node*window + 10*(1 - window)
      let over = maximum(above)
      let under = minimum(below)
      let high = maximum(node*window - 10*(1 - window))
      if over lt -5 or under gt 5
        echo "ratio_change: no samples of $plate in part $part of run $pair"
        let failed = failed + 1
      end
      set extremes = "$extremes $plate $&under $&high"
      if 0.3 - over lt least
        let least = 0.3 - over
        let at = vecmax(time*(above eq over))
        set limit = "$plate high"
      end
      if under + 0.3 lt least
        let least = under + 0.3
        let at = vecmax(time*(below eq under))
        set limit = "$plate low"
      end
    end
    let charge_pc = charge*1e12
    echo "ratio_change: code $code fires moved $&charge_pc pC, lowest and highest plates (V):$extremes"
    let margin$part = 1e3*least
    let at$part = 1e6*at
    set limit$part = "$limit"
  end

  if failed gt 0
    echo "ratio_change: $&failed checks failed in run $pair"
    quit 1
  end

  * Report the change up, then the change back down
  * Change 2n + 1 steps code n up to n + 1, and change 2n + 2 steps it back.
  let index = 2*$pair + 1
  let margin = margin1
  set limit = "$limit1"
  let at = at1
  if margin2 lt margin
    let margin = margin2
    set limit = "$limit2"
    let at = at2
  end
  echo "margin_{$pair}_{$upper}_mv = $&margin"
  echo "ratio_change: change $&index set by $limit at $&at us"
  if margin lt worst
    let worst = margin
    let worst_change = index
  end

  let index = 2*$pair + 2
  let margin = margin3
  set limit = "$limit3"
  let at = at3
  if margin2 lt margin
    let margin = margin2
    set limit = "$limit2"
    let at = at2
  end
  echo "margin_{$upper}_{$pair}_mv = $&margin"
  echo "ratio_change: change $&index set by $limit at $&at us"
  if margin lt worst
    let worst = margin
    let worst_change = index
  end
  destroy all
end

echo "plate_margin_mv = $&worst"
echo "worst_change = $&worst_change"
.endc

.end
