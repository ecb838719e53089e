* idle_power: no-load idle power of each block at +2.0 V, clocked at 2 MHz without a fire

* Every block hangs on its own ammeter from one supply and is wired to its neighbours as in the
* channel: the kit-cell controller, the level shifters, the NOCG, the gate drivers on the extracted
* power stage, the sense dividers and the comparator. OUT is held by a stiff source, as the 100 nF
* output capacitor holds it between fires, and the OUT string's current is read where it leaves OUT.

.param vout=2.0
.include ../../build/analysis/gears.inc
.param gear={gear_noload}
.param trelease=0.1u

* Supplies through board and package impedance, as in the channel fixture
VVDD vdd_src 0 dc {vdd}
RVDD_BOARD vdd_src vdd_board 0.5
CVDD_BOARD vdd_board 0 100n
RVDD_PKG vdd_board vdd 0.2
VVDDL vddl_src 0 dc {vddl}
RVDDL_BOARD vddl_src vddl_board 0.5
CVDDL_BOARD vddl_board 0 100n
RVDDL_PKG vddl_board vddl 0.2

* Block ammeters
* One-ohm resistors, not zero-volt sources: with ten zero-volt sources the KLU solver collapsed its
* time step in the first 100 ns. An idle block draws microamperes, so each drop is microvolts.
RM_CMP vdd vdd_cmp 1
RM_CMPL vddl vddl_cmp 1
RM_NOCG vdd vdd_nocg 1
RM_LSCLK vdd vdd_lsclk 1
RM_LS vdd vdd_ls 1
RM_DRV vdd vdd_drv 1
RM_PS vdd vdd_ps 1
RM_CTL vddl vddl_ctl 1

* Clock, reset, polarity and gear from 1.8 V drivers, as the channel fixture gives them
VCLK clk_src 0 pulse(0 {vddl} 0 2n 2n 248n 500n)
RCLK clk_src CLK 100
VRST rst_src 0 pwl(0 0 {trelease} 0 {trelease + 2n} {vddl})
RRST rst_src RST_N 1k
RPOL 0 POL 1k
VGEAR0 gear0_src 0 dc {vddl*(gear - 2*floor(gear/2))}
RGEAR0 gear0_src GEAR_0 1k
VGEAR1 gear1_src 0 dc {vddl*(floor(gear/2) - 2*floor(gear/4))}
RGEAR1 gear1_src GEAR_1 1k
VGEAR2 gear2_src 0 dc {vddl*floor(gear/4)}
RGEAR2 gear2_src GEAR_2 1k

* OUT below its target for the direction sample at 2.0 us, then above it and inside the band
* The step comes after that sample, so the direction is UP, and the taps (0.6 us) cross before the
* first regulation sample at 3.0 us. OUT then sits on the side that needs no fire, as after a no-load
* fire, with the 9 mV band sample still on the near side.
VOUT out_src 0 pwl(0 {vout - 5m} 2.3u {vout - 5m} 2.4u {vout + 4m})
ROUT out_src OUT 20m
RM_DIV OUT out_div_pin 1

* RET at VSS, and the reference through its 1 kohm source
VRET RET 0 0
VREF ref_src 0 dc {vout}
RREF ref_src ref_pin 1k
RM_REF ref_pin REF 1

* Controller, kit cells on VDDL
xctl vddl_ctl 0 CLK RST_N POL DEC GEAR_0 GEAR_1 GEAR_2 E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P RATIO_0 RATIO_1 RATIO_2 DIR controller
CR0 RATIO_0 0 10f
CR1 RATIO_1 0 10f
CR2 RATIO_2 0 10f
CDIR DIR 0 10f

* Clocked level shifters
xls_clk vddl vdd_lsclk 0 CLK CLK_HV CLK_HV_B level_shifter
xls_cmp vddl vdd_lsclk 0 CMP_CLK CMP_CLK_HV CMP_CLK_HV_B level_shifter

* Static level shifters
xls_fire vddl vdd_ls 0 FIRE FIRE_HV FIRE_HV_B level_shifter
xls_e1_0 vddl vdd_ls 0 E1_0 E1H_0 E1HB_0 level_shifter
xls_e2_0 vddl vdd_ls 0 E2_0 E2H_0 E2HB_0 level_shifter
xls_e1_1 vddl vdd_ls 0 E1_1 E1H_1 E1HB_1 level_shifter
xls_e2_1 vddl vdd_ls 0 E2_1 E2H_1 E2HB_1 level_shifter
xls_e1_2 vddl vdd_ls 0 E1_2 E1H_2 E1HB_2 level_shifter
xls_e2_2 vddl vdd_ls 0 E2_2 E2H_2 E2HB_2 level_shifter
xls_e1_3 vddl vdd_ls 0 E1_3 E1H_3 E1HB_3 level_shifter
xls_e2_3 vddl vdd_ls 0 E2_3 E2H_3 E2HB_3 level_shifter
xls_e1_4 vddl vdd_ls 0 E1_4 E1H_4 E1HB_4 level_shifter
xls_e2_4 vddl vdd_ls 0 E2_4 E2H_4 E2HB_4 level_shifter
xls_e1_5 vddl vdd_ls 0 E1_5 E1H_5 E1HB_5 level_shifter
xls_e2_5 vddl vdd_ls 0 E2_5 E2H_5 E2HB_5 level_shifter
xls_e1_6 vddl vdd_ls 0 E1_6 E1H_6 E1HB_6 level_shifter
xls_e2_6 vddl vdd_ls 0 E2_6 E2H_6 E2HB_6 level_shifter
xls_e1_7 vddl vdd_ls 0 E1_7 E1H_7 E1HB_7 level_shifter
xls_e2_7 vddl vdd_ls 0 E2_7 E2H_7 E2HB_7 level_shifter
xls_e1_8 vddl vdd_ls 0 E1_8 E1H_8 E1HB_8 level_shifter
xls_e2_8 vddl vdd_ls 0 E2_8 E2H_8 E2HB_8 level_shifter
xls_e1_9 vddl vdd_ls 0 E1_9 E1H_9 E1HB_9 level_shifter
xls_e2_9 vddl vdd_ls 0 E2_9 E2H_9 E2HB_9 level_shifter
xls_e1_10 vddl vdd_ls 0 E1_10 E1H_10 E1HB_10 level_shifter
xls_e2_10 vddl vdd_ls 0 E2_10 E2H_10 E2HB_10 level_shifter
xls_e1_11 vddl vdd_ls 0 E1_11 E1H_11 E1HB_11 level_shifter
xls_e2_11 vddl vdd_ls 0 E2_11 E2H_11 E2HB_11 level_shifter
xls_e1_12 vddl vdd_ls 0 E1_12 E1H_12 E1HB_12 level_shifter
xls_e2_12 vddl vdd_ls 0 E2_12 E2H_12 E2HB_12 level_shifter
xls_e1_13 vddl vdd_ls 0 E1_13 E1H_13 E1HB_13 level_shifter
xls_e2_13 vddl vdd_ls 0 E2_13 E2H_13 E2HB_13 level_shifter
xls_retn vddl vdd_ls 0 RET_N RETN_HV RETN_HV_B level_shifter
xls_retp vddl vdd_ls 0 RET_P RETP_HV RETP_HV_B level_shifter

* Phases
xnocg vdd_nocg 0 CLK_HV FIRE_HV PH1 PH1D PH2 PH2D nocg

* Gate drivers as in the channel, on the extracted power stage
xdrv1 vdd_drv 0 PH1 PH2 E1H_0 E2H_0 G1 G1B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv2 vdd_drv 0 PH1 PH2 E1H_1 E2H_1 G2 G2B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv3 vdd_drv 0 PH1 PH2 E1H_2 E2H_2 G3 G3B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv4 vdd_drv 0 PH1 PH2 E1H_3 E2H_3 G4 G4B gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv5 vdd_drv 0 PH1 PH2 E1H_4 E2H_4 G5 G5B gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv6 vdd_drv 0 PH1 PH2 E1H_5 E2H_5 G6 G6B gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv7 vdd_drv 0 PH1D PH2D E1H_6 E2H_6 G7 G7B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv8 vdd_drv 0 PH1D PH2D E1H_7 E2H_7 G8 G8B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv9 vdd_drv 0 PH1D PH2D E1H_8 E2H_8 G9 G9B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv10 vdd_drv 0 PH1D PH2D E1H_9 E2H_9 G10 G10B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv11 vdd_drv 0 PH1D PH2D E1H_10 E2H_10 G11 G11B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv12 vdd_drv 0 PH1D PH2D E1H_11 E2H_11 G12 G12B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv13 vdd_drv 0 PH1D PH2D E1H_12 E2H_12 G13 G13B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv14 vdd_drv 0 PH1D PH2D E1H_13 E2H_13 G14 G14B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
* The RET drivers' power-on clamp draws leakage alone once released; it is counted with the drivers.
xpor vdd_drv 0 SUPPLY_READY power_on_clamp
xdrv_retn vdd_drv 0 SUPPLY_READY SUPPLY_READY RETN_HV RETN_HV RETN RETN_B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=8 wpg=16
xdrv_retp vdd_drv 0 SUPPLY_READY SUPPLY_READY RETP_HV RETP_HV RETP RETPB gate_driver wn=1 wp=2 wnb=8 wpb=16 wng=1 wpg=1
xps vdd_ps 0 OUT RET G1B G2B G3B G4 G5 G6 G7 G7B G8 G8B G9 G9B G10 G10B G11 G11B G12 G12B G13 G13B G14 G14B RETN RETPB power_stage

* Sensing
xdiv out_div_pin REF OUT_DIV REF_DIV 0 sense_divider
xcmp vdd_cmp vddl_cmp 0 CMP_CLK_HV REF_DIV OUT_DIV BAND_UP BAND_DN DEC comparator

* Keep the truncation error tight for the kit flip-flops, as the channel benches do
* Run without bypass. With it, DIR fell from UP to DOWN at 6.586 us at tt, off any clock edge and as
* DEC rose on a band sample, and the channel fired from 7.25 us on. DIR is a falling-edge register and
* holds UP with bypass off, so the change came from the skipped device evaluation, as in the channel runs.
.option klu trtol=1 bypass=0

* Start VDD, the shifters and the drivers idle, and let VDDL rise, as the channel fixture does
.ic v(xdrv1.y)={vdd} v(xdrv1.x)=0 v(G1B)={vdd} v(G1)=0
.ic v(xdrv2.y)={vdd} v(xdrv2.x)=0 v(G2B)={vdd} v(G2)=0
.ic v(xdrv3.y)={vdd} v(xdrv3.x)=0 v(G3B)={vdd} v(G3)=0
.ic v(xdrv4.y)={vdd} v(xdrv4.x)=0 v(G4B)={vdd} v(G4)=0
.ic v(xdrv5.y)={vdd} v(xdrv5.x)=0 v(G5B)={vdd} v(G5)=0
.ic v(xdrv6.y)={vdd} v(xdrv6.x)=0 v(G6B)={vdd} v(G6)=0
.ic v(xdrv7.y)={vdd} v(xdrv7.x)=0 v(G7B)={vdd} v(G7)=0
.ic v(xdrv8.y)={vdd} v(xdrv8.x)=0 v(G8B)={vdd} v(G8)=0
.ic v(xdrv9.y)={vdd} v(xdrv9.x)=0 v(G9B)={vdd} v(G9)=0
.ic v(xdrv10.y)={vdd} v(xdrv10.x)=0 v(G10B)={vdd} v(G10)=0
.ic v(xdrv11.y)={vdd} v(xdrv11.x)=0 v(G11B)={vdd} v(G11)=0
.ic v(xdrv12.y)={vdd} v(xdrv12.x)=0 v(G12B)={vdd} v(G12)=0
.ic v(xdrv13.y)={vdd} v(xdrv13.x)=0 v(G13B)={vdd} v(G13)=0
.ic v(xdrv14.y)={vdd} v(xdrv14.x)=0 v(G14B)={vdd} v(G14)=0
.ic v(xdrv_retn.y)={vdd} v(xdrv_retn.x)=0 v(RETN_B)={vdd} v(RETN)=0
.ic v(xdrv_retp.y)={vdd} v(xdrv_retp.x)=0 v(RETPB)={vdd} v(RETP)=0
.ic v(xls_clk.set)={vdd} v(xls_clk.src)={vdd - 0.8} v(xls_clk.reset)=0 v(xls_clk.gate_b)={vdd - 0.8} v(CLK_HV)=0 v(CLK_HV_B)={vdd}
.ic v(xls_cmp.set)={vdd} v(xls_cmp.src)={vdd - 0.8} v(xls_cmp.reset)=0 v(xls_cmp.gate_b)={vdd - 0.8} v(CMP_CLK_HV)=0 v(CMP_CLK_HV_B)={vdd}
.ic v(xls_fire.set)={vdd} v(xls_fire.src)={vdd - 0.8} v(xls_fire.reset)=0 v(xls_fire.gate_b)={vdd - 0.8} v(FIRE_HV)=0 v(FIRE_HV_B)={vdd}
.ic v(xls_retn.set)={vdd} v(xls_retn.src)={vdd - 0.8} v(xls_retn.reset)=0 v(xls_retn.gate_b)={vdd - 0.8} v(RETN_HV)=0 v(RETN_HV_B)={vdd}
.ic v(xls_retp.set)={vdd} v(xls_retp.src)={vdd - 0.8} v(xls_retp.reset)=0 v(xls_retp.gate_b)={vdd - 0.8} v(RETP_HV)=0 v(RETP_HV_B)={vdd}
.ic v(xls_e1_0.set)={vdd} v(xls_e1_0.src)={vdd - 0.8} v(xls_e1_0.reset)=0 v(xls_e1_0.gate_b)={vdd - 0.8} v(E1H_0)=0 v(E1HB_0)={vdd}
.ic v(xls_e1_1.set)={vdd} v(xls_e1_1.src)={vdd - 0.8} v(xls_e1_1.reset)=0 v(xls_e1_1.gate_b)={vdd - 0.8} v(E1H_1)=0 v(E1HB_1)={vdd}
.ic v(xls_e1_2.set)={vdd} v(xls_e1_2.src)={vdd - 0.8} v(xls_e1_2.reset)=0 v(xls_e1_2.gate_b)={vdd - 0.8} v(E1H_2)=0 v(E1HB_2)={vdd}
.ic v(xls_e1_3.set)={vdd} v(xls_e1_3.src)={vdd - 0.8} v(xls_e1_3.reset)=0 v(xls_e1_3.gate_b)={vdd - 0.8} v(E1H_3)=0 v(E1HB_3)={vdd}
.ic v(xls_e1_4.set)={vdd} v(xls_e1_4.src)={vdd - 0.8} v(xls_e1_4.reset)=0 v(xls_e1_4.gate_b)={vdd - 0.8} v(E1H_4)=0 v(E1HB_4)={vdd}
.ic v(xls_e1_5.set)={vdd} v(xls_e1_5.src)={vdd - 0.8} v(xls_e1_5.reset)=0 v(xls_e1_5.gate_b)={vdd - 0.8} v(E1H_5)=0 v(E1HB_5)={vdd}
.ic v(xls_e1_6.set)={vdd} v(xls_e1_6.src)={vdd - 0.8} v(xls_e1_6.reset)=0 v(xls_e1_6.gate_b)={vdd - 0.8} v(E1H_6)=0 v(E1HB_6)={vdd}
.ic v(xls_e1_7.set)={vdd} v(xls_e1_7.src)={vdd - 0.8} v(xls_e1_7.reset)=0 v(xls_e1_7.gate_b)={vdd - 0.8} v(E1H_7)=0 v(E1HB_7)={vdd}
.ic v(xls_e1_8.set)={vdd} v(xls_e1_8.src)={vdd - 0.8} v(xls_e1_8.reset)=0 v(xls_e1_8.gate_b)={vdd - 0.8} v(E1H_8)=0 v(E1HB_8)={vdd}
.ic v(xls_e1_9.set)={vdd} v(xls_e1_9.src)={vdd - 0.8} v(xls_e1_9.reset)=0 v(xls_e1_9.gate_b)={vdd - 0.8} v(E1H_9)=0 v(E1HB_9)={vdd}
.ic v(xls_e1_10.set)={vdd} v(xls_e1_10.src)={vdd - 0.8} v(xls_e1_10.reset)=0 v(xls_e1_10.gate_b)={vdd - 0.8} v(E1H_10)=0 v(E1HB_10)={vdd}
.ic v(xls_e1_11.set)={vdd} v(xls_e1_11.src)={vdd - 0.8} v(xls_e1_11.reset)=0 v(xls_e1_11.gate_b)={vdd - 0.8} v(E1H_11)=0 v(E1HB_11)={vdd}
.ic v(xls_e1_12.set)={vdd} v(xls_e1_12.src)={vdd - 0.8} v(xls_e1_12.reset)=0 v(xls_e1_12.gate_b)={vdd - 0.8} v(E1H_12)=0 v(E1HB_12)={vdd}
.ic v(xls_e1_13.set)={vdd} v(xls_e1_13.src)={vdd - 0.8} v(xls_e1_13.reset)=0 v(xls_e1_13.gate_b)={vdd - 0.8} v(E1H_13)=0 v(E1HB_13)={vdd}
.ic v(xls_e2_0.set)={vdd} v(xls_e2_0.src)={vdd - 0.8} v(xls_e2_0.reset)=0 v(xls_e2_0.gate_b)={vdd - 0.8} v(E2H_0)=0 v(E2HB_0)={vdd}
.ic v(xls_e2_1.set)={vdd} v(xls_e2_1.src)={vdd - 0.8} v(xls_e2_1.reset)=0 v(xls_e2_1.gate_b)={vdd - 0.8} v(E2H_1)=0 v(E2HB_1)={vdd}
.ic v(xls_e2_2.set)={vdd} v(xls_e2_2.src)={vdd - 0.8} v(xls_e2_2.reset)=0 v(xls_e2_2.gate_b)={vdd - 0.8} v(E2H_2)=0 v(E2HB_2)={vdd}
.ic v(xls_e2_3.set)={vdd} v(xls_e2_3.src)={vdd - 0.8} v(xls_e2_3.reset)=0 v(xls_e2_3.gate_b)={vdd - 0.8} v(E2H_3)=0 v(E2HB_3)={vdd}
.ic v(xls_e2_4.set)={vdd} v(xls_e2_4.src)={vdd - 0.8} v(xls_e2_4.reset)=0 v(xls_e2_4.gate_b)={vdd - 0.8} v(E2H_4)=0 v(E2HB_4)={vdd}
.ic v(xls_e2_5.set)={vdd} v(xls_e2_5.src)={vdd - 0.8} v(xls_e2_5.reset)=0 v(xls_e2_5.gate_b)={vdd - 0.8} v(E2H_5)=0 v(E2HB_5)={vdd}
.ic v(xls_e2_6.set)={vdd} v(xls_e2_6.src)={vdd - 0.8} v(xls_e2_6.reset)=0 v(xls_e2_6.gate_b)={vdd - 0.8} v(E2H_6)=0 v(E2HB_6)={vdd}
.ic v(xls_e2_7.set)={vdd} v(xls_e2_7.src)={vdd - 0.8} v(xls_e2_7.reset)=0 v(xls_e2_7.gate_b)={vdd - 0.8} v(E2H_7)=0 v(E2HB_7)={vdd}
.ic v(xls_e2_8.set)={vdd} v(xls_e2_8.src)={vdd - 0.8} v(xls_e2_8.reset)=0 v(xls_e2_8.gate_b)={vdd - 0.8} v(E2H_8)=0 v(E2HB_8)={vdd}
.ic v(xls_e2_9.set)={vdd} v(xls_e2_9.src)={vdd - 0.8} v(xls_e2_9.reset)=0 v(xls_e2_9.gate_b)={vdd - 0.8} v(E2H_9)=0 v(E2HB_9)={vdd}
.ic v(xls_e2_10.set)={vdd} v(xls_e2_10.src)={vdd - 0.8} v(xls_e2_10.reset)=0 v(xls_e2_10.gate_b)={vdd - 0.8} v(E2H_10)=0 v(E2HB_10)={vdd}
.ic v(xls_e2_11.set)={vdd} v(xls_e2_11.src)={vdd - 0.8} v(xls_e2_11.reset)=0 v(xls_e2_11.gate_b)={vdd - 0.8} v(E2H_11)=0 v(E2HB_11)={vdd}
.ic v(xls_e2_12.set)={vdd} v(xls_e2_12.src)={vdd - 0.8} v(xls_e2_12.reset)=0 v(xls_e2_12.gate_b)={vdd - 0.8} v(E2H_12)=0 v(E2HB_12)={vdd}
.ic v(xls_e2_13.set)={vdd} v(xls_e2_13.src)={vdd - 0.8} v(xls_e2_13.reset)=0 v(xls_e2_13.gate_b)={vdd - 0.8} v(E2H_13)=0 v(E2HB_13)={vdd}
.ic v(vdd_board)={vdd} v(vdd)={vdd} v(vdd_cmp)={vdd} v(vdd_nocg)={vdd} v(vdd_lsclk)={vdd} v(vdd_ls)={vdd}
.ic v(vdd_drv)={vdd} v(vdd_ps)={vdd}
.ic v(xpor.sense)={vdd} v(xpor.hold)=0 v(SUPPLY_READY)={vdd}
.ic v(OUT)={vout - 5m} v(out_div_pin)={vout - 5m} v(REF)={vout} v(OUT_DIV)={(vout - 5m)/3} v(REF_DIV)={vout/3}

.control
set num_threads=1
save v(vdd) v(vdd_cmp) v(vdd_nocg) v(vdd_lsclk) v(vdd_ls) v(vdd_drv) v(vdd_ps) v(vddl) v(vddl_cmp) v(vddl_ctl)
save v(out_div_pin) v(ref_pin)
save v(out) v(ref) v(fire) v(dir) v(band_up) v(band_dn) v(ph1) v(ph2) v(cmp_clk_hv) v(clk_hv)
tran 2n 20u 0 5n uic

* Read each block's current from its one-ohm drop
let drop_cmp = v(vdd)-v(vdd_cmp)
let drop_cmpl = v(vddl)-v(vddl_cmp)
let drop_nocg = v(vdd)-v(vdd_nocg)
let drop_lsclk = v(vdd)-v(vdd_lsclk)
let drop_ls = v(vdd)-v(vdd_ls)
let drop_drv = v(vdd)-v(vdd_drv)
let drop_ps = v(vdd)-v(vdd_ps)
let drop_ctl = v(vddl)-v(vddl_ctl)
let drop_div = v(out)-v(out_div_pin)
let drop_ref = v(ref_pin)-v(ref)

* Take one 32-cycle window of the controller, with eight band samples, well after the start
meas tran i_cmp avg drop_cmp from=4u to=20u
meas tran i_cmpl avg drop_cmpl from=4u to=20u
meas tran i_nocg avg drop_nocg from=4u to=20u
meas tran i_lsclk avg drop_lsclk from=4u to=20u
meas tran i_ls avg drop_ls from=4u to=20u
meas tran i_drv avg drop_drv from=4u to=20u
meas tran i_ps avg drop_ps from=4u to=20u
meas tran i_ctl avg drop_ctl from=4u to=20u
meas tran i_div avg drop_div from=4u to=20u
meas tran i_ref avg drop_ref from=4u to=20u
meas tran v_out avg v(out) from=4u to=20u
meas tran v_ref avg v(ref) from=4u to=20u
meas tran fire_max max v(fire) from=4u to=20u
meas tran ph_max max v(ph1) from=4u to=20u
meas tran dir_level avg v(dir) from=4u to=20u
meas tran band_up_avg avg v(band_up) from=4u to=20u
meas tran cmp_clk_avg avg v(cmp_clk_hv) from=4u to=20u
meas tran vdd_level avg v(vdd) from=4u to=20u
meas tran vddl_level avg v(vddl) from=4u to=20u

* Report each block in uW
let comparator_uw = 1e6*(i_cmp*vdd_level + i_cmpl*vddl_level)
let comparator_vdd_uw = 1e6*i_cmp*vdd_level
let comparator_vddl_uw = 1e6*i_cmpl*vddl_level
let out_divider_uw = 1e6*i_div*v_out
let ref_divider_uw = 1e6*i_ref*v_ref
let nocg_uw = 1e6*i_nocg*vdd_level
let clocked_shifters_uw = 1e6*i_lsclk*vdd_level
let static_shifters_uw = 1e6*i_ls*vdd_level
let controller_uw = 1e6*i_ctl*vddl_level
let drivers_uw = 1e6*i_drv*vdd_level
let power_stage_uw = 1e6*i_ps*vdd_level
let sum_uw = comparator_uw + out_divider_uw + ref_divider_uw + nocg_uw + clocked_shifters_uw + static_shifters_uw + controller_uw + drivers_uw + power_stage_uw
let supplies_uw = sum_uw - out_divider_uw
let band_share = band_up_avg/vddl_level
let dir_up = dir_level/vddl_level
echo "comparator_uw = $&comparator_uw"
echo "comparator_vdd_uw = $&comparator_vdd_uw"
echo "comparator_vddl_uw = $&comparator_vddl_uw"
echo "out_divider_uw = $&out_divider_uw"
echo "ref_divider_uw = $&ref_divider_uw"
echo "nocg_uw = $&nocg_uw"
echo "clocked_shifters_uw = $&clocked_shifters_uw"
echo "static_shifters_uw = $&static_shifters_uw"
echo "controller_uw = $&controller_uw"
echo "drivers_uw = $&drivers_uw"
echo "power_stage_uw = $&power_stage_uw"
echo "sum_uw = $&sum_uw"
echo "supplies_uw = $&supplies_uw"
echo "dir_up = $&dir_up"
echo "band_up_share = $&band_share"

* Fail unless the window was idle: no fire, no phase, DIR held UP, the comparator clocked
let failed = 0
if fire_max gt vddl_level/2 or ph_max gt vdd_level/2
  echo "idle_power: a fire fell in the window"
  let failed = failed + 1
end
if dir_up lt 0.99 or cmp_clk_avg lt vdd_level/4
  echo "idle_power: the controller did not idle in UP with the comparator clocked"
  let failed = failed + 1
end
echo "failed_checks = $&failed"
if failed > 0
  quit 1
end
quit 0
.endc
.end
