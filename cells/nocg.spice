* Non-overlapping phase generator

.subckt nocg VDD VSS CLK_HV FIRE_HV PH1 PH1D PH2 PH2D

* Buffer the clock for the phase gates and the latch clocks
XMPCKB ck_b CLK_HV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMNCKB ck_b CLK_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPCK ck ck_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising edge starts phase 1
XMNCK ck ck_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load

* Open the slave only once the master has closed
XMPSO1 so_mid ck_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the slave opens on stable data
XMPSO2 slave_on master_on so_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the slave opens on stable data
XMNSO1 slave_on ck_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, closes the slave at the falling edge
XMNSO2 slave_on master_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, ck_b always leads
XMPSB slave_on_b slave_on VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clock load
XMNSB slave_on_b slave_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clock load

* Open the master a guard time after the slave has closed
* The guard must exceed the skew of the CLK and FIRE shifters (9.9 ns at ss and 3.0 V). An RC
* from slave_on_b sets it. master_on_b floats high during the guard, and XMNMB3 latches it low once
* the RC has tripped XMNMB1, so the slow edge draws little crowbar current.
XRW slave_on_b master_wait VSS sky130_fd_pr__res_xhigh_po w=0.35 l=500 $ 3.4 Mohm, 11 ns of guard at tt, 15 to 18 ns at ss
XMPMB1 master_on_b ck_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, closes the master at the rising edge
XMNMB1 master_on_b master_wait mb_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, trips at the end of the guard
XMNMB3 master_on_b master_on mb_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, latches the trip
XMNMB2 mb_mid ck_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries both pull-downs
XMPMO master_on master_on_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clock load
XMNMO master_on master_on_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clock load

* Capture FIRE_HV on the rising clock edge
XMNM1 FIRE_HV master_on master VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPM1 FIRE_HV master_on_b master VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPM2 master_b master VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMNM2 master_b master VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMPM3 master_fb master_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak keeper
XMNM3 master_fb master_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak keeper
XMNM4 master_fb master_on_b master VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPM4 master_fb master_on master VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMNS1 master_b slave_on slave VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPS1 master_b slave_on_b slave VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPS2 fire slave VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both clock gates
XMNS2 fire slave VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both clock gates
XMPS3 slave_fb fire VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak keeper
XMNS3 slave_fb fire VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak keeper
XMNS4 slave_fb slave_on_b slave VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPS4 slave_fb slave_on slave VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load

* Gate the clock with the captured fire
* The fire device sits next to the output, so an idle clock moves no internal node.
XMPG1a gate1_b ck VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPG1b gate1_b fire VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, the clock ends the phase before fire falls
XMNG1a gate1_b fire g1m VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series start phase 1
XMNG1b g1m ck VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series start phase 1
XMPG2a gate2_b ck_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load
XMPG2b gate2_b fire VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase 2 start waits for the hold anyway
XMNG2a gate2_b fire g2m VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase 2 start waits for the hold anyway
XMNG2b g2m ck_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, clock load

* Release each half of the fired period once the other phase has ended
XMPA1a a1m hold2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series drive the delay and output stages
XMPA1b early1 gate1_b a1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series drive the delay and output stages
XMNA1a early1 gate1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMNA1b early1 hold2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMPA2a a2m hold1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series drive the delay and output stages
XMPA2b early2 gate2_b a2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series drive the delay and output stages
XMNA2a early2 gate2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMNA2b early2 hold1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* Delay phase 1 by the nesting margin
XMPD1a late1_b early1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the nesting margin
XMND1a late1_b early1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the nesting margin
XMPD1b late1 late1_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the nesting margin
XCD1 late1_b VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF of nesting delay
XMND1b late1 late1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the nesting margin

* Form the outer phase 1 and its nested phase
XMPO1a o1m early1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, four times the NMOS
XMPO1b outer1_b late1 o1m VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, four times the NMOS
XMNO1a outer1_b early1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parallel pull-down
XMNO1b outer1_b late1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parallel pull-down
XMPO1 PH1 outer1_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives six driver inputs
XMNO1 PH1 outer1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives six driver inputs
XMPI1a inner1_b early1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, as wide as the series NMOS
XMPI1b inner1_b late1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, as wide as the series NMOS
XMNI1a inner1_b early1 i1m VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series for the nested phase
XMNI1b i1m late1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series for the nested phase
XMPI1 PH1D inner1_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives eight driver inputs
XMNI1 PH1D inner1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight driver inputs

* Hold the other phase off for the dead time after phase 1
XMPH1a hold1_first outer1_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel sets the dead time
XMNH1a hold1_first outer1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the dead time
XCH1a hold1_first VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 81 um2, part of the 21 ns dead time
XMPH1b hold1_second hold1_first VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel sets the dead time
XMNH1b hold1_second hold1_first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the dead time
XCH1b hold1_second VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 81 um2, part of the 21 ns dead time
XMPH1c hold1 hold1_second VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the hold edge
XMNH1c hold1 hold1_second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS

* Delay phase 2 by the nesting margin
XMPD2a late2_b early2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the nesting margin
XMND2a late2_b early2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the nesting margin
XMPD2b late2 late2_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the nesting margin
XCD2 late2_b VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF of nesting delay
XMND2b late2 late2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the nesting margin

* Form the outer phase 2 and its nested phase
XMPO2a o2m early2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, four times the NMOS
XMPO2b outer2_b late2 o2m VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in series, four times the NMOS
XMNO2a outer2_b early2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parallel pull-down
XMNO2b outer2_b late2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, parallel pull-down
XMPO2 PH2 outer2_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives six driver inputs
XMNO2 PH2 outer2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives six driver inputs
XMPI2a inner2_b early2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, as wide as the series NMOS
XMPI2b inner2_b late2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up, as wide as the series NMOS
XMNI2a inner2_b early2 i2m VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series for the nested phase
XMNI2b i2m late2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series for the nested phase
XMPI2 PH2D inner2_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives eight driver inputs
XMNI2 PH2D inner2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives eight driver inputs

* Hold the other phase off for the dead time after phase 2
XMPH2a hold2_first outer2_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel sets the dead time
XMNH2a hold2_first outer2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the dead time
XCH2a hold2_first VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 81 um2, part of the 21 ns dead time
XMPH2b hold2_second hold2_first VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel sets the dead time
XMNH2b hold2_second hold2_first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets the dead time
XCH2b hold2_second VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 81 um2, part of the 21 ns dead time
XMPH2c hold2 hold2_second VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the hold edge
XMNH2c hold2 hold2_second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS

* Estimated wire loads of the phase lines
CWPH1 PH1 VSS 0.1p
CWPH1D PH1D VSS 0.1p
CWPH2 PH2 VSS 0.1p
CWPH2D PH2D VSS 0.1p

.ends nocg
