* Clocked double-tail comparator with band offset

.subckt comparator VDD VDDL VSS CLK_HV INP INN BAND_UP BAND_DN DEC

* Buffer the clock
XMPC1 CLK_B CLK_HV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter, one gate load
XMNC1 CLK_B CLK_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum inverter, one gate load

* Tail, on from the clock edge until the latch fires
* Cutting the tail at the fire keeps DI below TAIL, so the pair never turns hard on and kicks the taps.
XMTA TAIL_EN CLK_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long pair of switches sets about 2 uA
XMTB TAIL LCLK TAIL_EN VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=5.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long pair of switches sets about 2 uA

* Input pair on VDD, integrating into DI_P and DI_N
* The wells sit on VDD, not on TAIL, so the tail's rise does not couple through the well into the taps.
XMINP DI_P INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2.8 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 252 um2 for 1.1 mV pair sigma, widened not lengthened to keep gm/I
XMINN DI_N INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=2.8 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 252 um2 for 1.1 mV pair sigma, widened not lengthened to keep gm/I
XMRP DI_P CLK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum reset, DI only needs to reach ground in the low half
XMRN DI_N CLK_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum reset, matches XMRP

* Slow one integrator for the band samples
* A few fF more on one DI node shifts the threshold by its share of I/gm, which holds better over corners
* than a bleed in the latch. The plate hangs free when its band is off, so both sides load alike.
XCBP DI_P BAND_CAP_P sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5 $ sized for 3 mV at the taps
XCBN DI_N BAND_CAP_N sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5 $ sized for 3 mV at the taps
XMBU BAND_CAP_P BAND_UP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, only grounds the band plate
XMBD BAND_CAP_N BAND_DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, matches XMBU

* Fire the latch when the integrators reach an NMOS threshold
* The detector loads DI_P and DI_N alike and never decides, so the latch sees the whole integration.
XMDP FIRE_B CLK_HV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum precharge of the detector
XMDNP FIRE_B DI_P DETECT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, loads DI_P and DI_N alike
XMDNN FIRE_B DI_N DETECT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, matches XMDNP
XMDE DETECT CLK_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum foot, off in reset
XMLP LCLK FIRE_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the four latch precharge gates
XMLN LCLK FIRE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS for a balanced edge

* Latch on VDDL, precharged high until the fire
* A fast latch resolved the wrong way at ff with the 1 ns step and right at 0.2 ns, so its tail is starved.
XMPRP LAT_P LCLK VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum precharge, released at the fire
XMPRN LAT_N LCLK VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum precharge, matches XMPRP
XMPXP X_P LCLK VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum precharge of the latch source
XMPXN X_N LCLK VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum precharge, matches XMPXP
XMLPP LAT_P LAT_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small cross pair, slow regeneration at a 1 ns step
XMLPN LAT_N LAT_P VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMLPP
XMLNP LAT_P LAT_N X_P VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small cross pair, matches the PMOS
XMLNN LAT_N LAT_P X_N VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMLNP
XMLIP X_P DI_P LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2, its 4.1 mV pair sigma is 0.4 mV at the taps
XMLIN X_N DI_N LATCH_TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMLIP
XMTL LATCH_TAIL LCLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so regeneration spans several 1 ns steps

* Buffer both latch nodes alike
* The hold latch's gate load depends on the last decision, so it is kept off the latch nodes.
* Both latch nodes dip together before the slow latch splits, so the buffers trip low to avoid setting both.
XMBP1 SET LAT_N VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, for a low trip point
XMBN1 SET LAT_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, for a low trip point
XMBP2 RESET LAT_P VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, for a low trip point
XMBN2 RESET LAT_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, for a low trip point

* Hold the decision in a NOR latch through reset
XMSP1 SR1 RESET VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMSP2 HOLD HOLD_B SR1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMSN1 HOLD RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small NOR pull-down
XMSN2 HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small NOR pull-down
XMSP3 SR2 SET VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMSP4 HOLD_B HOLD SR2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMSN3 HOLD_B SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small NOR pull-down
XMSN4 HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small NOR pull-down

* Drive DEC
XMPO DEC HOLD_B VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one flip-flop input of the controller
XMNO DEC HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the PMOS for a balanced edge

.ends comparator
