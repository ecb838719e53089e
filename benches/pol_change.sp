* pol_change: the host takes Vref through zero and moves POL, with the controller co-simulated
* scripts/transition_bench.py runs the point in its own ngspice process.
* The cell draws +5 uA at +0.05 V with RET at VSS. The host moves POL and GEAR at 4 us, while the channel
* tracks a reference inside 0.1 V of zero. From 9 us Vref and the cell's EMF fall by 0.1 V in 1 us, so OUT
* moves through zero, on the new polarity once the change is accepted. The GEAR given with POL
* is the analysis's ratio for that move down (3/4 in DOWN at -0.05 V), not for the load at the end.
* A host that moves POL in the middle of a fast ramp leaves OUT outside the band of a reference that the
* old polarity cannot reach, and the change is held.

.include ../cells/himquadcycler.spice
.include ../build/analysis/gears.inc

.param vpos=0.05 vneg=-0.05 iout=5u
.param gear_pos={gear_pol_change_pos} gear_neg={gear_pol_change_neg}
.param trelease=0.1u tpol=4u tchange=9u tmove=1u
.param preset={iout >= 0 ? -1m : 1m}

* Supplies through board and package impedance
VVDD vdd_src 0 dc {vdd}
RVDD_BOARD vdd_src vdd_board 0.5
CVDD_BOARD vdd_board 0 100n
RVDD_PKG vdd_board vdd_pkg 0.2
VIDD vdd_pkg VDD 0
VVDDL vddl_src 0 dc {vddl}
RVDDL_BOARD vddl_src vddl_board 0.5
CVDDL_BOARD vddl_board 0 100n
RVDDL_PKG vddl_board vddl_pkg 0.2
VIDDL vddl_pkg VDDL 0

* Clock, reset, polarity and gear from 1.8 V drivers
VCLK clk_src 0 pulse(0 {vddl} 0 2n 2n 248n 500n)
RCLK clk_src CLK 100
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddl})
RRST rst_src RST_N 1k
VPOL pol_src 0 pwl(0 0 {tpol} 0 {tpol + 2n} {vddl})
RPOL pol_src POL 1k
VGEAR0 gear0_src 0 pwl(0 {vddl*(gear_pos - 2*floor(gear_pos/2))} {tpol} {vddl*(gear_pos - 2*floor(gear_pos/2))}
+ {tpol + 2n} {vddl*(gear_neg - 2*floor(gear_neg/2))})
RGEAR0 gear0_src GEAR_0 1k
VGEAR1 gear1_src 0 pwl(0 {vddl*(floor(gear_pos/2) - 2*floor(gear_pos/4))} {tpol} {vddl*(floor(gear_pos/2) - 2*floor(gear_pos/4))}
+ {tpol + 2n} {vddl*(floor(gear_neg/2) - 2*floor(gear_neg/4))})
RGEAR1 gear1_src GEAR_1 1k
VGEAR2 gear2_src 0 pwl(0 {vddl*floor(gear_pos/4)} {tpol} {vddl*floor(gear_pos/4)} {tpol + 2n} {vddl*floor(gear_neg/4)})
RGEAR2 gear2_src GEAR_2 1k

* Reference referred to RET through a bench buffer, moved through zero
EREF ref_ret 0 RET 0 1
VREFO ref_src ref_ret pwl(0 {vpos} {tchange} {vpos} {tchange + tmove} {vneg})
RREF ref_src ref_pin 1k
VIREF ref_pin REF 0

* Cell: EMF behind R_AE and R_WE, moved with Vref so that the load stays at iout on target
VIAE OUT cell_ae 0
RAE cell_ae cell_p 100
VEMF cell_p cell_n pwl(0 {vpos - iout*600} {tchange} {vpos - iout*600} {tchange + tmove} {vneg - iout*600})
RWE cell_n RET 500

* Output capacitor with ESR
COUT OUT cout_esr 100n
RESR cout_esr RET 20m

* Status outputs loaded
CR0 RATIO_0 0 10f
CR1 RATIO_1 0 10f
CR2 RATIO_2 0 10f
CDIR DIR 0 10f

XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

* Solver settings of the channel fixture
* The tight truncation error keeps the kit flip-flops from toggling twice or on the wrong edge.
.option klu trtol=1 bypass=1

* OUT preset 1 mV to the side that the load pushes it, RET at VSS, flying capacitors discharged
.ic v(OUT)={vpos + preset} v(cout_esr)=0 v(RET)=0 v(REF)={vpos}
.param vstart={vpos + preset} vref_pin={vpos}
.include strings.inc
.ic v(vdd_board)={vdd} v(vdd_pkg)={vdd} v(VDD)={vdd} v(vddl_board)={vddl} v(vddl_pkg)={vddl} v(VDDL)={vddl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u 0 5n uic
set label = change

* Record OUT's extremes after reset release, before resampling loses the spikes
let after = time gt 0.4e-6
let before = 1 - after
let over_out = maximum((v(out)-v(vdd))*after - 10*before)
let under_out = minimum(v(out)*after + 10*before)
print over_out under_out > {$label}.trn
source $ROOT/benches/save_point.ctl
.endc
.end
