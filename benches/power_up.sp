* power_up: both supply orders from reset, and VDDL first with RST_N high from all registers at 0 and at 1
* scripts/transition_bench.py runs one point per ngspice process, setting point and label.

.include ../cells/himquadcycler.spice

.param point=1
* Start at 1/2, which has no series phase and so no precondition fire
.param vout=1.0 iout=20u gear=3
.param tramp=1u

* Pick the supply order and the reset
* Point 1 ramps VDD first and point 2 VDDL first, both with RST_N low until 0.5 us after VDDL is valid.
* Points 3 and 4 ramp VDDL first with RST_N high throughout, because then the registers run while VDD
* is absent and no reset puts them in order.
.param held={point > 2}
.param tvdd={point == 1 ? 0 : 1.5u}
.param tvddl={point == 1 ? 1.5u : 0}
.param trelease={tvddl + tramp + 0.5u}
.param tramped={tvdd + tvddl + tramp + 0.5u}
.param tstop={(held ? tramped : trelease) + 4.5u}
.param emf={vout - iout*600}
* OUT starts 3 mV low, clear of the comparator's offset, so that the first sample after release sets UP
.param preset=-3m

* Supplies ramped from zero through board and package impedance
VVDD vdd_src 0 pulse(0 {vdd} {tvdd} {tramp} {tramp} 1 2)
RVDD_BOARD vdd_src vdd_board 0.5
CVDD_BOARD vdd_board 0 100n
RVDD_PKG vdd_board vdd_pkg 0.2
VIDD vdd_pkg VDD 0
VVDDL vddl_src 0 pulse(0 {vddl} {tvddl} {tramp} {tramp} 1 2)
RVDDL_BOARD vddl_src vddl_board 0.5
CVDDL_BOARD vddl_board 0 100n
RVDDL_PKG vddl_board vddl_pkg 0.2
VIDDL vddl_pkg VDDL 0

* Host's 1.8 V drivers, powered from the VDDL source
* The clock and GEAR follow the VDDL ramp, so no input is high before VDDL exists.
VCLK clk_unit 0 pulse(0 1 0 2n 2n 248n 500n)
BCLK clk_src 0 v={v(clk_unit)*v(vddl_src)}
RCLK clk_src CLK 100
* Release RST_N 0.5 us after VDDL is valid, or raise it with the VDDL ramp when held
VRST rst_src 0 pulse(0 {vddl} {held ? tvddl : trelease} {held ? tramp : 2n} 2n 1 2)
RRST rst_src RST_N 1k
VPOL pol_src 0 dc 0
RPOL pol_src POL 1k
BGEAR0 gear0_src 0 v={(gear - 2*floor(gear/2))*v(vddl_src)}
RGEAR0 gear0_src GEAR_0 1k
BGEAR1 gear1_src 0 v={(floor(gear/2) - 2*floor(gear/4))*v(vddl_src)}
RGEAR1 gear1_src GEAR_1 1k
BGEAR2 gear2_src 0 v={floor(gear/4)*v(vddl_src)}
RGEAR2 gear2_src GEAR_2 1k

* Reference referred to RET through a bench buffer
EREF ref_ret 0 RET 0 1
VREFO ref_src ref_ret dc {vout}
RREF ref_src ref_pin 1k
VIREF ref_pin REF 0

* Cell: EMF behind R_AE and R_WE
VIAE OUT cell_ae 0
RAE cell_ae cell_p 100
VEMF cell_p cell_n dc {emf}
RWE cell_n RET 500

* Output capacitor with ESR
COUT OUT cout_esr 100n
RESR cout_esr RET 20m

* Mark the ramps and their settling, so that the supply peak leaves out the fires
VRAMPS ramps 0 pwl(0 1 {tramped} 1 {tramped + 1n} 0)
RRAMPS ramps 0 1meg

* Mark the start of the fire count, at reset release or, with RST_N held, at the end of the ramps
VCOUNT counting 0 pulse(0 1 {held ? tramped : trelease} 1n 1n 1 2)
RCOUNT counting 0 1meg

* Preset every kit flip-flop through its latches, all 0 in point 3 and all 1 in point 4
* Points 1 and 2 get 0 V on both nodes of each latch, which is what uic gives every other node. The
* preset only tilts the latches, because their nodes fall to about 0.2 V before VDDL rises, and the
* tilt decides each latch as VDDL comes up.
.param register_q={point == 4 ? vddl : 0}
.param register_qb={point == 3 ? vddl : 0}
.include ../build/synth/register_presets.inc

* Status outputs loaded
CR0 RATIO_0 0 10f
CR1 RATIO_1 0 10f
CR2 RATIO_2 0 10f
CDIR DIR 0 10f

XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler

* Solver settings of the channel fixture
* The tight truncation error keeps the kit flip-flops from toggling twice or on the wrong edge.
.option klu trtol=1 bypass=1

* Cell charged near its target with RET at VSS, supplies and flying capacitors empty
.ic v(OUT)={vout + preset} v(cout_esr)=0 v(RET)=0 v(REF)={vout}
.param vstart={vout + preset} vref_pin={vout}
.include strings.inc
.ic v(vdd_board)=0 v(vdd_pkg)=0 v(VDD)=0 v(vddl_board)=0 v(vddl_pkg)=0 v(VDDL)=0

* Stop 4.5 us after release, long enough for the direction sample and a fire
.tran 2n {tstop} 0 5n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
set label = up_vdd_first

* Record the count start and the extremes from 10 ns, before resampling loses the spikes
* The supply peak is taken at the pin, because the source's current is mostly the board capacitor.
meas tran start when v(counting)=0.5 rise=1
let after = time gt 10e-9
let before = 1 - after
let ramping = after*(v(ramps) gt 0.5)
let peak_supply = maximum(abs(i(vidd))*ramping)
let gate_n = v(xdut.xcore.retn)
let gate_p = v(vdd) - v(xdut.xcore.retpb)
let ret_overlap = maximum((gate_n + gate_p - abs(gate_n - gate_p))/2*after - 10*before)
let over_t1 = maximum((v(xdut.xcore.xps.t1)-v(vdd))*after - before)
let over_t2 = maximum((v(xdut.xcore.xps.t2)-v(vdd))*after - before)
let over_t3 = maximum((v(xdut.xcore.xps.t3)-v(vdd))*after - before)
let over_b1 = maximum((v(xdut.xcore.xps.b1)-v(vdd))*after - before)
let over_b2 = maximum((v(xdut.xcore.xps.b2)-v(vdd))*after - before)
let over_b3 = maximum((v(xdut.xcore.xps.b3)-v(vdd))*after - before)
let under_t1 = minimum(v(xdut.xcore.xps.t1)*after + before)
let under_t2 = minimum(v(xdut.xcore.xps.t2)*after + before)
let under_t3 = minimum(v(xdut.xcore.xps.t3)*after + before)
let under_b1 = minimum(v(xdut.xcore.xps.b1)*after + before)
let under_b2 = minimum(v(xdut.xcore.xps.b2)*after + before)
let under_b3 = minimum(v(xdut.xcore.xps.b3)*after + before)
let over_out = maximum((v(out)-v(vdd))*after - 10*before)
let under_out = minimum(v(out)*after + 10*before)
print start peak_supply ret_overlap > {$label}.trn
print over_t1 over_t2 over_t3 over_b1 over_b2 over_b3 >> {$label}.trn
print under_t1 under_t2 under_t3 under_b1 under_b2 under_b3 >> {$label}.trn
print over_out under_out >> {$label}.trn

* Keep the RET decode, the clamp and the reset for review of the start
wrdata {$label}.state v(xdut.ret_n) v(xdut.ret_p) v(xdut.xcore.supply_ready) v(xdut.xctl.reset_n) v(xdut.fire) v(ret) v(out) v(vdd) v(vddl)
source $ROOT/benches/save_point.ctl
.endc
.end
