* HimQuadCycler channel

* Analog part, with the controller's pins as ports
.subckt himquadcycler_core VDD VSS VDDL OUT RET REF DEC E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P CLK RST_N CTL_RST_N

* level shifters into the VDD domain
xls_clk VDDL VDD VSS CLK CLK_HV CLK_HV_B level_shifter
xls_cmp VDDL VDD VSS CMP_CLK CMP_CLK_HV CMP_CLK_HV_B level_shifter
xls_fire VDDL VDD VSS FIRE FIRE_HV FIRE_HV_B level_shifter
xls_e1_0 VDDL VDD VSS E1_0 E1H_0 E1HB_0 level_shifter
xls_e2_0 VDDL VDD VSS E2_0 E2H_0 E2HB_0 level_shifter
xls_e1_1 VDDL VDD VSS E1_1 E1H_1 E1HB_1 level_shifter
xls_e2_1 VDDL VDD VSS E2_1 E2H_1 E2HB_1 level_shifter
xls_e1_2 VDDL VDD VSS E1_2 E1H_2 E1HB_2 level_shifter
xls_e2_2 VDDL VDD VSS E2_2 E2H_2 E2HB_2 level_shifter
xls_e1_3 VDDL VDD VSS E1_3 E1H_3 E1HB_3 level_shifter
xls_e2_3 VDDL VDD VSS E2_3 E2H_3 E2HB_3 level_shifter
xls_e1_4 VDDL VDD VSS E1_4 E1H_4 E1HB_4 level_shifter
xls_e2_4 VDDL VDD VSS E2_4 E2H_4 E2HB_4 level_shifter
xls_e1_5 VDDL VDD VSS E1_5 E1H_5 E1HB_5 level_shifter
xls_e2_5 VDDL VDD VSS E2_5 E2H_5 E2HB_5 level_shifter
xls_e1_6 VDDL VDD VSS E1_6 E1H_6 E1HB_6 level_shifter
xls_e2_6 VDDL VDD VSS E2_6 E2H_6 E2HB_6 level_shifter
xls_e1_7 VDDL VDD VSS E1_7 E1H_7 E1HB_7 level_shifter
xls_e2_7 VDDL VDD VSS E2_7 E2H_7 E2HB_7 level_shifter
xls_e1_8 VDDL VDD VSS E1_8 E1H_8 E1HB_8 level_shifter
xls_e2_8 VDDL VDD VSS E2_8 E2H_8 E2HB_8 level_shifter
xls_e1_9 VDDL VDD VSS E1_9 E1H_9 E1HB_9 level_shifter
xls_e2_9 VDDL VDD VSS E2_9 E2H_9 E2HB_9 level_shifter
xls_e1_10 VDDL VDD VSS E1_10 E1H_10 E1HB_10 level_shifter
xls_e2_10 VDDL VDD VSS E2_10 E2H_10 E2HB_10 level_shifter
xls_e1_11 VDDL VDD VSS E1_11 E1H_11 E1HB_11 level_shifter
xls_e2_11 VDDL VDD VSS E2_11 E2H_11 E2HB_11 level_shifter
xls_e1_12 VDDL VDD VSS E1_12 E1H_12 E1HB_12 level_shifter
xls_e2_12 VDDL VDD VSS E2_12 E2H_12 E2HB_12 level_shifter
xls_e1_13 VDDL VDD VSS E1_13 E1H_13 E1HB_13 level_shifter
xls_e2_13 VDDL VDD VSS E2_13 E2H_13 E2HB_13 level_shifter
xls_retn VDDL VDD VSS RET_N RETN_HV RETN_HV_B level_shifter
xls_retp VDDL VDD VSS RET_P RETP_HV RETP_HV_B level_shifter

* phases
xnocg VDD VSS CLK_HV FIRE_HV PH1 PH1D PH2 PH2D nocg

* rail switch drivers on the outer phases, OUT and link switch drivers on the nested ones
xdrv1 VDD VSS PH1 PH2 E1H_0 E2H_0 G1 G1B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv2 VDD VSS PH1 PH2 E1H_1 E2H_1 G2 G2B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv3 VDD VSS PH1 PH2 E1H_2 E2H_2 G3 G3B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=1 wpg=1
xdrv4 VDD VSS PH1 PH2 E1H_3 E2H_3 G4 G4B gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv5 VDD VSS PH1 PH2 E1H_4 E2H_4 G5 G5B gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv6 VDD VSS PH1 PH2 E1H_5 E2H_5 G6 G6B gate_driver wn=1 wp=2 wnb=2 wpb=4 wng=4 wpg=8
xdrv7 VDD VSS PH1D PH2D E1H_6 E2H_6 G7 G7B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv8 VDD VSS PH1D PH2D E1H_7 E2H_7 G8 G8B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv9 VDD VSS PH1D PH2D E1H_8 E2H_8 G9 G9B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv10 VDD VSS PH1D PH2D E1H_9 E2H_9 G10 G10B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv11 VDD VSS PH1D PH2D E1H_10 E2H_10 G11 G11B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv12 VDD VSS PH1D PH2D E1H_11 E2H_11 G12 G12B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv13 VDD VSS PH1D PH2D E1H_12 E2H_12 G13 G13B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4
xdrv14 VDD VSS PH1D PH2D E1H_13 E2H_13 G14 G14B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=2 wpg=4

* RET drivers, held off until VDD has passed the clamp's release
* Below about 2 V the RET shifters have no defined state, and both drivers would read them as enabled.
xpor VDD VSS SUPPLY_READY power_on_clamp
xdrv_retn VDD VSS SUPPLY_READY SUPPLY_READY RETN_HV RETN_HV RETN RETN_B gate_driver wn=1 wp=2 wnb=4 wpb=8 wng=8 wpg=16
xdrv_retp VDD VSS SUPPLY_READY SUPPLY_READY RETP_HV RETP_HV RETP RETPB gate_driver wn=1 wp=2 wnb=8 wpb=16 wng=1 wpg=1

* Controller held in reset until the clamp releases
* With VDDL up before VDD and RST_N high, the registers would otherwise start as they powered up and
* could close RET on the wrong rail. SUPPLY_READY swings to VDD, so the gate stays on thick oxide.
XMRN READY_B SUPPLY_READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one gate input to drive
XMRP READY_B SUPPLY_READY VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, its gate drive is only VDDL
XMIN RST_B RST_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMIP RST_B RST_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMRP
XMGN1 CTL_RST_N READY_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ either input resets
XMGN2 CTL_RST_N RST_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ either input resets
XMGP1 GATE_MID READY_B VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice XMIP
XMGP2 CTL_RST_N RST_B GATE_MID VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice XMIP

* switches, flying capacitors and return terminal
xps VDD VSS OUT RET G1B G2B G3B G4 G5 G6 G7 G7B G8 G8B G9 G9B G10 G10B G11 G11B G12 G12B G13 G13B G14 G14B RETN RETPB power_stage

* sensing
xdiv OUT REF OUT_DIV REF_DIV VSS sense_divider
xcmp VDD VDDL VSS CMP_CLK_HV REF_DIV OUT_DIV BAND_UP BAND_DN DEC comparator

.ends himquadcycler_core

* Channel with the controller as kit transistor cells
.subckt himquadcycler VDD VSS VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR
xctl VDDL VSS CLK CTL_RST_N POL DEC GEAR_0 GEAR_1 GEAR_2 E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P RATIO_0 RATIO_1 RATIO_2 DIR controller
xcore VDD VSS VDDL OUT RET REF DEC E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P CLK RST_N CTL_RST_N himquadcycler_core
.ends himquadcycler

* Channel with the controller co-simulated in Icarus
.subckt himquadcycler_cosim VDD VSS VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR
xctl VDDL VSS CLK CTL_RST_N POL DEC GEAR_0 GEAR_1 GEAR_2 E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P RATIO_0 RATIO_1 RATIO_2 DIR controller_cosim
xcore VDD VSS VDDL OUT RET REF DEC E1_0 E1_1 E1_2 E1_3 E1_4 E1_5 E1_6 E1_7 E1_8 E1_9 E1_10 E1_11 E1_12 E1_13
+ E2_0 E2_1 E2_2 E2_3 E2_4 E2_5 E2_6 E2_7 E2_8 E2_9 E2_10 E2_11 E2_12 E2_13
+ FIRE BAND_UP BAND_DN CMP_CLK RET_N RET_P CLK RST_N CTL_RST_N himquadcycler_core
.ends himquadcycler_cosim
