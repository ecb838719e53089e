* Channel testbench fixture

.include ../cells/himquadcycler.spice

* Operating point: each bench gives vout, iout and the host's gear before this file
.param pol={vout < 0 ? 1 : 0}
.param ripple_on=0 ripple_pp=100m freq=100k
.param trelease=0.1u
.param ret0={pol*vdd}
* OUT starts 1 mV to the side that the load pushes it, so the first sample sets the direction
.param preset={iout >= 0 ? -1m : 1m}
.param emf={vout - iout*600}

* Supplies through board and package impedance
VVDD vdd_src 0 dc {vdd} sin({vdd} {ripple_on*ripple_pp/2} {freq})
RVDD_BOARD vdd_src vdd_board 0.5
CVDD_BOARD vdd_board 0 100n
RVDD_PKG vdd_board vdd_pkg 0.2
VIDD vdd_pkg VDD 0
VVDDL vddl_src 0 dc {vddl}
RVDDL_BOARD vddl_src vddl_board 0.5
CVDDL_BOARD vddl_board 0 100n
RVDDL_PKG vddl_board vddl_pkg 0.2
VIDDL vddl_pkg VDDL 0

* Clock, reset and polarity from 1.8 V drivers
VCLK clk_src 0 pulse(0 {vddl} 0 2n 2n 248n 500n)
RCLK clk_src CLK 100
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddl})
RRST rst_src RST_N 1k
VPOL pol_src 0 dc {pol*vddl}
RPOL pol_src POL 1k
VGEAR0 gear0_src 0 dc {vddl*(gear - 2*floor(gear/2))}
RGEAR0 gear0_src GEAR_0 1k
VGEAR1 gear1_src 0 dc {vddl*(floor(gear/2) - 2*floor(gear/4))}
RGEAR1 gear1_src GEAR_1 1k
VGEAR2 gear2_src 0 dc {vddl*floor(gear/4)}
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

* Status outputs loaded; each bench places XDUT with its controller
CR0 RATIO_0 0 10f
CR1 RATIO_1 0 10f
CR2 RATIO_2 0 10f
CDIR DIR 0 10f

* Sparse solver, several times faster on this size
* Keep the truncation error tolerance tight: with the default, the kit flip-flops' fast internal
* nodes are stepped over and registers toggle twice or on the wrong edge.
* Bypass skips the model evaluation of devices whose terminals have not moved, which is most of the
* controller in most time steps (about 16 % faster on a 4 us start-up).
.option klu trtol=1 bypass=1

* Output preset near its target, flying capacitors discharged
.ic v(OUT)={ret0 + vout + preset} v(cout_esr)={ret0} v(RET)={ret0} v(REF)={ret0 + vout}
* Supplies start at their values, so no rail ramp drags the floating OUT and RET pair
.ic v(vdd_board)={vdd} v(vdd_pkg)={vdd} v(VDD)={vdd} v(vddl_board)={vddl} v(vddl_pkg)={vddl} v(VDDL)={vddl}
