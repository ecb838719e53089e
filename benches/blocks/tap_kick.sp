* tap_kick block bench: the taps' level that the comparator's kick holds, for the channel's start
* The sense divider and comparator run with OUT held and REF 10 mV above it, and in a twin with REF
* 10 mV below, so each copy takes one decision in every cycle. Both start with every string node at its
* DC share and the taps moved by kick_start, the start offset of benches/strings.inc at this level.
* The bench prints the taps' common mode against their DC share just before a sample at 2 us and at
* 40 us, and its drift between the two, which is small when kick_start is the level the kick holds
* (make block BENCH=tap_kick, with --param kick_start=0 for the drift from the DC share alone).

.param out_level=1.8 delta=10m
.param kick_start={-(3.15m + 0.18m*out_level)}

Vvss vss 0 0
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* Comparator clock through the level shifter's output impedance, 2 MHz, 2 ns edges
Vclk clk_src 0 pulse(0 {vdd} 499n 2n 2n 248n 500n)
Rclk clk_src clk_hv 1k
Cclk clk_hv vss 10f

* REF above OUT: one decision in every cycle
Vout_a out_a_src 0 {out_level}
Vref_a ref_a_src 0 {out_level + delta}
Rout_a out_a_src out_a 0.1
Rref_a ref_a_src ref_a 0.1
Xdiv_a out_a ref_a out_div_a ref_div_a vss sense_divider
Xcmp_a vdd vddl vss clk_hv ref_div_a out_div_a vss vss dec_a comparator

* REF below OUT: the other decision in every cycle
Vout_b out_b_src 0 {out_level}
Vref_b ref_b_src 0 {out_level - delta}
Rout_b out_b_src out_b 0.1
Rref_b ref_b_src ref_b 0.1
Xdiv_b out_b ref_b out_div_b ref_div_b vss sense_divider
Xcmp_b vdd vddl vss clk_hv ref_div_b out_div_b vss vss dec_b comparator

* Every string node at its DC share, the taps moved by kick_start
.ic v(vdd)={vdd} v(vddl)={vddl} v(clk_hv)=0
.ic v(xdiv_a.out1)={out_level*1/12} v(xdiv_a.out2)={out_level*2/12} v(xdiv_a.out3)={out_level*3/12} v(out_div_a)={out_level/3 + kick_start}
+ v(xdiv_a.out5)={out_level*5/12} v(xdiv_a.out6)={out_level*6/12} v(xdiv_a.out7)={out_level*7/12} v(xdiv_a.out8)={out_level*8/12}
+ v(xdiv_a.out9)={out_level*9/12} v(xdiv_a.out10)={out_level*10/12} v(xdiv_a.out11)={out_level*11/12} v(out_a)={out_level}
.ic v(xdiv_a.ref1)={(out_level+delta)*1/12} v(xdiv_a.ref2)={(out_level+delta)*2/12} v(xdiv_a.ref3)={(out_level+delta)*3/12}
+ v(ref_div_a)={(out_level+delta)/3 + kick_start} v(xdiv_a.ref5)={(out_level+delta)*5/12} v(xdiv_a.ref6)={(out_level+delta)*6/12}
+ v(xdiv_a.ref7)={(out_level+delta)*7/12} v(xdiv_a.ref8)={(out_level+delta)*8/12} v(xdiv_a.ref9)={(out_level+delta)*9/12}
+ v(xdiv_a.ref10)={(out_level+delta)*10/12} v(xdiv_a.ref11)={(out_level+delta)*11/12} v(ref_a)={out_level+delta}
.ic v(xdiv_b.out1)={out_level*1/12} v(xdiv_b.out2)={out_level*2/12} v(xdiv_b.out3)={out_level*3/12} v(out_div_b)={out_level/3 + kick_start}
+ v(xdiv_b.out5)={out_level*5/12} v(xdiv_b.out6)={out_level*6/12} v(xdiv_b.out7)={out_level*7/12} v(xdiv_b.out8)={out_level*8/12}
+ v(xdiv_b.out9)={out_level*9/12} v(xdiv_b.out10)={out_level*10/12} v(xdiv_b.out11)={out_level*11/12} v(out_b)={out_level}
.ic v(xdiv_b.ref1)={(out_level-delta)*1/12} v(xdiv_b.ref2)={(out_level-delta)*2/12} v(xdiv_b.ref3)={(out_level-delta)*3/12}
+ v(ref_div_b)={(out_level-delta)/3 + kick_start} v(xdiv_b.ref5)={(out_level-delta)*5/12} v(xdiv_b.ref6)={(out_level-delta)*6/12}
+ v(xdiv_b.ref7)={(out_level-delta)*7/12} v(xdiv_b.ref8)={(out_level-delta)*8/12} v(xdiv_b.ref9)={(out_level-delta)*9/12}
+ v(xdiv_b.ref10)={(out_level-delta)*10/12} v(xdiv_b.ref11)={(out_level-delta)*11/12} v(ref_b)={out_level-delta}

.option klu

.control
set num_threads=1
save v(out_a) v(ref_a) v(out_div_a) v(ref_div_a) v(out_b) v(ref_b) v(out_div_b) v(ref_div_b)
tran 2n 40u 0 5n uic

* Each tap against its DC share, and the common mode of all four
let cm = ((v(out_div_a) - v(out_a)/3) + (v(ref_div_a) - v(ref_a)/3) + (v(out_div_b) - v(out_b)/3) + (v(ref_div_b) - v(ref_b)/3))/4
let apart = ((v(out_div_a) - v(out_a)/3) - (v(ref_div_a) - v(ref_a)/3)) - ((v(out_div_b) - v(out_b)/3) - (v(ref_div_b) - v(ref_b)/3))

* Read them over the 50 ns before the rising edges at 2.0 and 40 us
meas tran cm_early avg cm from=1.949u to=1.999u
meas tran cm_late avg cm from=39.899u to=39.949u
meas tran apart_late avg apart from=39.899u to=39.949u
let tap_cm_early_mv = cm_early*1e3
let tap_cm_late_mv = cm_late*1e3
let tap_cm_drift_mv = (cm_late - cm_early)*1e3
let decision_apart_out_mv = apart_late*3e3/2
echo "tap_cm_early_mv = $&tap_cm_early_mv"
echo "tap_cm_late_mv = $&tap_cm_late_mv"
echo "tap_cm_drift_mv = $&tap_cm_drift_mv"
echo "decision_apart_out_mv = $&decision_apart_out_mv"
.endc
.end
