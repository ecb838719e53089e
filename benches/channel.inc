* Channel testbench fixture

.include ../cells/himquadcycler.spice

* Operating point: each bench gives vout, iout and the host's gear before this file
.param pol={vout < 0 ? 1 : 0}
.param ripple_on=0 ripple_pp=100m freq=100k
.param trelease=0.1u
.param ret0={pol*vdd}
* OUT starts 3 mV to the side that the load pushes it, for a clear seek, and is brought to 0.3 mV
* from REF before the first regulation sample
* The seek samples on the CLK rising edge at 2.0 us, or 2.5 us when RET closes on VDD a cycle later, and
* the first regulation sample follows one cycle after it. At ff the seek has read OUT 0.4 mV below REF
* as above it, and 1.1 mV above it as below it, so OUT starts 3 mV out. The cell then drives OUT back
* for 0.5 us after the seek, so the first fire starts from near the threshold instead of pulling in.
* A series ratio spends its first regulation sample's fire on its precondition, so its first whole
* fire is decided a cycle later, and the cell's load starts there.
.param tseek={2u + pol*0.5u}
.param tload={tseek + 1u + (gear == 1 || gear == 2 || gear == 4 || gear == 5 ? 1u : 0)}
.param side={iout >= 0 ? 1 : -1}
.param seek_margin=3m first_margin=0.3m pull=1 pull_time=0.5u
.param preset={-side*seek_margin}
* A bench that searches each sample's own threshold first (benches/search.inc) sets threshold_shift to
* the distance from the REF pin at which that sample's decision changes, and OUT, its pull and the
* cell's EMF are placed about that level instead of about REF.
.param threshold_shift=0
* The REF pin sits below its source by the REF string's current (about 2.84 Mohm) through 1 kohm.
.param vref_pin={(ret0 + vout)*(1 - 1k/2.84meg)}
.param vstart={vref_pin + threshold_shift + preset}
.param vseek={vstart - ret0}
.param vfirst={vseek + pull*side*(seek_margin - first_margin)}
.param epull={vseek + pull*side*100n*(seek_margin - first_margin)/pull_time*600}
.param emf={vout + threshold_shift - iout*600}
.include ../build/analysis/starts.inc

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
* The threshold search takes the cell off OUT by r_ae.
.param r_ae=100
VIAE OUT cell_ae 0
RAE cell_ae cell_p {r_ae}
VEMF cell_p cell_n pwl(0 {vseek} {tseek + 0.25u} {vseek} {tseek + 0.26u} {epull} {tseek + 0.25u + pull_time} {epull}
+ {tseek + 0.26u + pull_time} {vfirst} {tload} {vfirst} {tload + 10n} {emf})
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
* controller in most time steps (about 16 % faster on a 4 us start-up). It can also skip a kit register's
* internal transition: a 24 us q1 run at ff flipped DIR once with bypass and never without it, so the
* benches with the controller as kit cells carry flip and wrong-way rows that such an upset fails.
.option klu trtol=1 bypass=1

* Output, flying capacitors and sense strings at their steady values
* A start from discharged capacitors pulls OUT in over several fires, and the taps' compensation
* capacitors under uic would start at 0 V and settle for microseconds.
.ic v(OUT)={vstart} v(cout_esr)={ret0} v(RET)={ret0} v(REF)={vref_pin}
.ic v(xdut.xcore.xps.t1)={t1_start} v(xdut.xcore.xps.b1)={b1_start} v(xdut.xcore.xps.t2)={t2_start}
.ic v(xdut.xcore.xps.b2)={b2_start} v(xdut.xcore.xps.t3)={t3_start} v(xdut.xcore.xps.b3)={b3_start}
.include strings.inc
* VDD, level shifters and gate drivers start in their idle states, VDDL rises through its board
* With every node at 0 V the drivers would start wrong for a few ns, and with VDDL already up every kit
* buffer of the controller glitches high at the start, which latches the RET level shifters on. Both
* turn the RET switches on and drag the floating OUT and RET pair by volts, which the sense taps then
* follow with unequal lags into the first comparator samples.
.ic v(xdut.xcore.xdrv1.y)={vdd} v(xdut.xcore.xdrv1.x)=0 v(xdut.xcore.g1b)={vdd} v(xdut.xcore.g1)=0
.ic v(xdut.xcore.xdrv2.y)={vdd} v(xdut.xcore.xdrv2.x)=0 v(xdut.xcore.g2b)={vdd} v(xdut.xcore.g2)=0
.ic v(xdut.xcore.xdrv3.y)={vdd} v(xdut.xcore.xdrv3.x)=0 v(xdut.xcore.g3b)={vdd} v(xdut.xcore.g3)=0
.ic v(xdut.xcore.xdrv4.y)={vdd} v(xdut.xcore.xdrv4.x)=0 v(xdut.xcore.g4b)={vdd} v(xdut.xcore.g4)=0
.ic v(xdut.xcore.xdrv5.y)={vdd} v(xdut.xcore.xdrv5.x)=0 v(xdut.xcore.g5b)={vdd} v(xdut.xcore.g5)=0
.ic v(xdut.xcore.xdrv6.y)={vdd} v(xdut.xcore.xdrv6.x)=0 v(xdut.xcore.g6b)={vdd} v(xdut.xcore.g6)=0
.ic v(xdut.xcore.xdrv7.y)={vdd} v(xdut.xcore.xdrv7.x)=0 v(xdut.xcore.g7b)={vdd} v(xdut.xcore.g7)=0
.ic v(xdut.xcore.xdrv8.y)={vdd} v(xdut.xcore.xdrv8.x)=0 v(xdut.xcore.g8b)={vdd} v(xdut.xcore.g8)=0
.ic v(xdut.xcore.xdrv9.y)={vdd} v(xdut.xcore.xdrv9.x)=0 v(xdut.xcore.g9b)={vdd} v(xdut.xcore.g9)=0
.ic v(xdut.xcore.xdrv10.y)={vdd} v(xdut.xcore.xdrv10.x)=0 v(xdut.xcore.g10b)={vdd} v(xdut.xcore.g10)=0
.ic v(xdut.xcore.xdrv11.y)={vdd} v(xdut.xcore.xdrv11.x)=0 v(xdut.xcore.g11b)={vdd} v(xdut.xcore.g11)=0
.ic v(xdut.xcore.xdrv12.y)={vdd} v(xdut.xcore.xdrv12.x)=0 v(xdut.xcore.g12b)={vdd} v(xdut.xcore.g12)=0
.ic v(xdut.xcore.xdrv13.y)={vdd} v(xdut.xcore.xdrv13.x)=0 v(xdut.xcore.g13b)={vdd} v(xdut.xcore.g13)=0
.ic v(xdut.xcore.xdrv14.y)={vdd} v(xdut.xcore.xdrv14.x)=0 v(xdut.xcore.g14b)={vdd} v(xdut.xcore.g14)=0
.ic v(xdut.xcore.xdrv_retn.y)={vdd} v(xdut.xcore.xdrv_retn.x)=0 v(xdut.xcore.retn_b)={vdd} v(xdut.xcore.retn)=0
.ic v(xdut.xcore.xdrv_retp.y)={vdd} v(xdut.xcore.xdrv_retp.x)=0 v(xdut.xcore.retpb)={vdd} v(xdut.xcore.retp)=0
.ic v(xdut.xcore.xls_clk.set)={vdd} v(xdut.xcore.xls_clk.src)={vdd - 0.8} v(xdut.xcore.xls_clk.reset)=0 v(xdut.xcore.xls_clk.gate_b)={vdd - 0.8} v(xdut.xcore.clk_hv)=0 v(xdut.xcore.clk_hv_b)={vdd}
.ic v(xdut.xcore.xls_cmp.set)={vdd} v(xdut.xcore.xls_cmp.src)={vdd - 0.8} v(xdut.xcore.xls_cmp.reset)=0 v(xdut.xcore.xls_cmp.gate_b)={vdd - 0.8} v(xdut.xcore.cmp_clk_hv)=0 v(xdut.xcore.cmp_clk_hv_b)={vdd}
.ic v(xdut.xcore.xls_fire.set)={vdd} v(xdut.xcore.xls_fire.src)={vdd - 0.8} v(xdut.xcore.xls_fire.reset)=0 v(xdut.xcore.xls_fire.gate_b)={vdd - 0.8} v(xdut.xcore.fire_hv)=0 v(xdut.xcore.fire_hv_b)={vdd}
.ic v(xdut.xcore.xls_retn.set)={vdd} v(xdut.xcore.xls_retn.src)={vdd - 0.8} v(xdut.xcore.xls_retn.reset)=0 v(xdut.xcore.xls_retn.gate_b)={vdd - 0.8} v(xdut.xcore.retn_hv)=0 v(xdut.xcore.retn_hv_b)={vdd}
.ic v(xdut.xcore.xls_retp.set)={vdd} v(xdut.xcore.xls_retp.src)={vdd - 0.8} v(xdut.xcore.xls_retp.reset)=0 v(xdut.xcore.xls_retp.gate_b)={vdd - 0.8} v(xdut.xcore.retp_hv)=0 v(xdut.xcore.retp_hv_b)={vdd}
.ic v(xdut.xcore.xls_e1_0.set)={vdd} v(xdut.xcore.xls_e1_0.src)={vdd - 0.8} v(xdut.xcore.xls_e1_0.reset)=0 v(xdut.xcore.xls_e1_0.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_0)=0 v(xdut.xcore.e1hb_0)={vdd}
.ic v(xdut.xcore.xls_e1_1.set)={vdd} v(xdut.xcore.xls_e1_1.src)={vdd - 0.8} v(xdut.xcore.xls_e1_1.reset)=0 v(xdut.xcore.xls_e1_1.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_1)=0 v(xdut.xcore.e1hb_1)={vdd}
.ic v(xdut.xcore.xls_e1_2.set)={vdd} v(xdut.xcore.xls_e1_2.src)={vdd - 0.8} v(xdut.xcore.xls_e1_2.reset)=0 v(xdut.xcore.xls_e1_2.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_2)=0 v(xdut.xcore.e1hb_2)={vdd}
.ic v(xdut.xcore.xls_e1_3.set)={vdd} v(xdut.xcore.xls_e1_3.src)={vdd - 0.8} v(xdut.xcore.xls_e1_3.reset)=0 v(xdut.xcore.xls_e1_3.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_3)=0 v(xdut.xcore.e1hb_3)={vdd}
.ic v(xdut.xcore.xls_e1_4.set)={vdd} v(xdut.xcore.xls_e1_4.src)={vdd - 0.8} v(xdut.xcore.xls_e1_4.reset)=0 v(xdut.xcore.xls_e1_4.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_4)=0 v(xdut.xcore.e1hb_4)={vdd}
.ic v(xdut.xcore.xls_e1_5.set)={vdd} v(xdut.xcore.xls_e1_5.src)={vdd - 0.8} v(xdut.xcore.xls_e1_5.reset)=0 v(xdut.xcore.xls_e1_5.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_5)=0 v(xdut.xcore.e1hb_5)={vdd}
.ic v(xdut.xcore.xls_e1_6.set)={vdd} v(xdut.xcore.xls_e1_6.src)={vdd - 0.8} v(xdut.xcore.xls_e1_6.reset)=0 v(xdut.xcore.xls_e1_6.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_6)=0 v(xdut.xcore.e1hb_6)={vdd}
.ic v(xdut.xcore.xls_e1_7.set)={vdd} v(xdut.xcore.xls_e1_7.src)={vdd - 0.8} v(xdut.xcore.xls_e1_7.reset)=0 v(xdut.xcore.xls_e1_7.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_7)=0 v(xdut.xcore.e1hb_7)={vdd}
.ic v(xdut.xcore.xls_e1_8.set)={vdd} v(xdut.xcore.xls_e1_8.src)={vdd - 0.8} v(xdut.xcore.xls_e1_8.reset)=0 v(xdut.xcore.xls_e1_8.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_8)=0 v(xdut.xcore.e1hb_8)={vdd}
.ic v(xdut.xcore.xls_e1_9.set)={vdd} v(xdut.xcore.xls_e1_9.src)={vdd - 0.8} v(xdut.xcore.xls_e1_9.reset)=0 v(xdut.xcore.xls_e1_9.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_9)=0 v(xdut.xcore.e1hb_9)={vdd}
.ic v(xdut.xcore.xls_e1_10.set)={vdd} v(xdut.xcore.xls_e1_10.src)={vdd - 0.8} v(xdut.xcore.xls_e1_10.reset)=0 v(xdut.xcore.xls_e1_10.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_10)=0 v(xdut.xcore.e1hb_10)={vdd}
.ic v(xdut.xcore.xls_e1_11.set)={vdd} v(xdut.xcore.xls_e1_11.src)={vdd - 0.8} v(xdut.xcore.xls_e1_11.reset)=0 v(xdut.xcore.xls_e1_11.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_11)=0 v(xdut.xcore.e1hb_11)={vdd}
.ic v(xdut.xcore.xls_e1_12.set)={vdd} v(xdut.xcore.xls_e1_12.src)={vdd - 0.8} v(xdut.xcore.xls_e1_12.reset)=0 v(xdut.xcore.xls_e1_12.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_12)=0 v(xdut.xcore.e1hb_12)={vdd}
.ic v(xdut.xcore.xls_e1_13.set)={vdd} v(xdut.xcore.xls_e1_13.src)={vdd - 0.8} v(xdut.xcore.xls_e1_13.reset)=0 v(xdut.xcore.xls_e1_13.gate_b)={vdd - 0.8} v(xdut.xcore.e1h_13)=0 v(xdut.xcore.e1hb_13)={vdd}
.ic v(xdut.xcore.xls_e2_0.set)={vdd} v(xdut.xcore.xls_e2_0.src)={vdd - 0.8} v(xdut.xcore.xls_e2_0.reset)=0 v(xdut.xcore.xls_e2_0.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_0)=0 v(xdut.xcore.e2hb_0)={vdd}
.ic v(xdut.xcore.xls_e2_1.set)={vdd} v(xdut.xcore.xls_e2_1.src)={vdd - 0.8} v(xdut.xcore.xls_e2_1.reset)=0 v(xdut.xcore.xls_e2_1.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_1)=0 v(xdut.xcore.e2hb_1)={vdd}
.ic v(xdut.xcore.xls_e2_2.set)={vdd} v(xdut.xcore.xls_e2_2.src)={vdd - 0.8} v(xdut.xcore.xls_e2_2.reset)=0 v(xdut.xcore.xls_e2_2.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_2)=0 v(xdut.xcore.e2hb_2)={vdd}
.ic v(xdut.xcore.xls_e2_3.set)={vdd} v(xdut.xcore.xls_e2_3.src)={vdd - 0.8} v(xdut.xcore.xls_e2_3.reset)=0 v(xdut.xcore.xls_e2_3.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_3)=0 v(xdut.xcore.e2hb_3)={vdd}
.ic v(xdut.xcore.xls_e2_4.set)={vdd} v(xdut.xcore.xls_e2_4.src)={vdd - 0.8} v(xdut.xcore.xls_e2_4.reset)=0 v(xdut.xcore.xls_e2_4.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_4)=0 v(xdut.xcore.e2hb_4)={vdd}
.ic v(xdut.xcore.xls_e2_5.set)={vdd} v(xdut.xcore.xls_e2_5.src)={vdd - 0.8} v(xdut.xcore.xls_e2_5.reset)=0 v(xdut.xcore.xls_e2_5.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_5)=0 v(xdut.xcore.e2hb_5)={vdd}
.ic v(xdut.xcore.xls_e2_6.set)={vdd} v(xdut.xcore.xls_e2_6.src)={vdd - 0.8} v(xdut.xcore.xls_e2_6.reset)=0 v(xdut.xcore.xls_e2_6.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_6)=0 v(xdut.xcore.e2hb_6)={vdd}
.ic v(xdut.xcore.xls_e2_7.set)={vdd} v(xdut.xcore.xls_e2_7.src)={vdd - 0.8} v(xdut.xcore.xls_e2_7.reset)=0 v(xdut.xcore.xls_e2_7.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_7)=0 v(xdut.xcore.e2hb_7)={vdd}
.ic v(xdut.xcore.xls_e2_8.set)={vdd} v(xdut.xcore.xls_e2_8.src)={vdd - 0.8} v(xdut.xcore.xls_e2_8.reset)=0 v(xdut.xcore.xls_e2_8.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_8)=0 v(xdut.xcore.e2hb_8)={vdd}
.ic v(xdut.xcore.xls_e2_9.set)={vdd} v(xdut.xcore.xls_e2_9.src)={vdd - 0.8} v(xdut.xcore.xls_e2_9.reset)=0 v(xdut.xcore.xls_e2_9.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_9)=0 v(xdut.xcore.e2hb_9)={vdd}
.ic v(xdut.xcore.xls_e2_10.set)={vdd} v(xdut.xcore.xls_e2_10.src)={vdd - 0.8} v(xdut.xcore.xls_e2_10.reset)=0 v(xdut.xcore.xls_e2_10.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_10)=0 v(xdut.xcore.e2hb_10)={vdd}
.ic v(xdut.xcore.xls_e2_11.set)={vdd} v(xdut.xcore.xls_e2_11.src)={vdd - 0.8} v(xdut.xcore.xls_e2_11.reset)=0 v(xdut.xcore.xls_e2_11.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_11)=0 v(xdut.xcore.e2hb_11)={vdd}
.ic v(xdut.xcore.xls_e2_12.set)={vdd} v(xdut.xcore.xls_e2_12.src)={vdd - 0.8} v(xdut.xcore.xls_e2_12.reset)=0 v(xdut.xcore.xls_e2_12.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_12)=0 v(xdut.xcore.e2hb_12)={vdd}
.ic v(xdut.xcore.xls_e2_13.set)={vdd} v(xdut.xcore.xls_e2_13.src)={vdd - 0.8} v(xdut.xcore.xls_e2_13.reset)=0 v(xdut.xcore.xls_e2_13.gate_b)={vdd - 0.8} v(xdut.xcore.e2h_13)=0 v(xdut.xcore.e2hb_13)={vdd}
.ic v(xdut.xcore.xpor.sense)={vdd} v(xdut.xcore.xpor.hold)=0 v(xdut.xcore.supply_ready)={vdd}
.ic v(vdd_board)={vdd} v(vdd_pkg)={vdd} v(VDD)={vdd}
