* Clocked double-tail comparator with band offset

.subckt comparator VDD VDDL VSS CLK_HV INP INN BAND_UP BAND_DN DEC

* Buffer the clock
XMPC1 CLK_B CLK_HV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1 CLK_B CLK_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 CLK_LATCH CLK_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 CLK_LATCH CLK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input stage on VDD
* The pair's well rides on TAIL. Its well capacitance slows the tail step, which otherwise pulls
* channel charge out of DI_P and DI_N and drives them below ground as the tail turns on.
XMTAIL TAIL CLK_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the tail node moves little when it turns on
XMINP DI_P INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 165 um2 for 1.3 mV pair sigma
XMINN DI_N INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=30 l=5.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 165 um2 for 1.3 mV pair sigma
XMRP DI_P CLK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN DI_N CLK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire from the input stage to the latch
CWP DI_P VSS 5f
CWN DI_N VSS 5f

* Latch on VDDL, held high until its own integrator node rises
XMEP LAT_P DI_P VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the latch open against its tail
XMEN LAT_N DI_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the latch open against its tail
XMLPP LAT_P LAT_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLPN LAT_N LAT_P VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNP LAT_P LAT_N LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLNN LAT_N LAT_P LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTL LATCH_TAIL CLK_LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the latch cannot decide on its own

* Bleed one latch node for the band samples
* The bleed only conducts while the latch tail is on, so a held band input draws no current in reset.
XMBU LAT_N BAND_UP LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ length set for 3 mV at the taps at tt
XMBD LAT_P BAND_DN LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ length set for 3 mV at the taps at tt

* Buffer both latch nodes alike
* The hold latch's gate load depends on the last decision, so it is kept off the latch nodes.
XMBP1 SET LAT_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 SET LAT_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMBP2 RESET LAT_P VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 RESET LAT_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Hold the decision in a NOR latch through reset
XMSP1 SR1 RESET VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP2 HOLD HOLD_B SR1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN1 HOLD RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSN2 HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSP3 SR2 SET VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP4 HOLD_B HOLD SR2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN3 HOLD_B SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMSN4 HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Drive DEC
XMPO DEC HOLD_B VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO DEC HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends comparator
