* Gearbox power stage

.subckt power_stage VDD VSS OUT RET G1B G2B G3B G4 G5 G6 G7 G7B G8 G8B G9 G9B G10 G10B G11 G11B G12 G12B G13 G13B G14 G14B RETN RETPB
+ params: rail_p=14 rail_n=6 s7n=2 s7p=3 s8n=1 s8p=5 s9n=2 s9p=4 s10n=2 s10p=5 s11n=2 s11p=4 s12n=2 s12p=5
+ s13n=4 s13p=8 s14n=4 s14p=8 ret_n=40 ret_p=80

* Every switch is built from 5 um fingers; the parameters count fingers.

* Top plates to VDD
XS1 T1 G1B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={rail_p} $ low R keeps plates in range
XS2 T2 G2B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={rail_p} $ low R keeps plates in range
XS3 T3 G3B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={rail_p} $ low R keeps plates in range

* Bottom plates to VSS
XS4 B1 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={rail_n} $ well under S7 so B1 stays above -0.3 V
XS5 B2 G5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={rail_n} $ well under S7 so B1 stays above -0.3 V
XS6 B3 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={rail_n} $ well under S7 so B1 stays above -0.3 V

* Plates to OUT and links
XS7N T1 G7 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s7n} $ ratio 1 charge limit
XS7P T1 G7B OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s7p} $ PMOS carries the upper half of the range
XS8N B1 G8 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s8n} $ ratio 0 charge limit on NMOS
XS8P B1 G8B OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s8p} $ PMOS carries the upper half of the range
XS9N T2 G9 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s9n} $ 1/3 and 1/4 phase 2
XS9P T2 G9B OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s9p} $ PMOS carries the upper half of the range
XS10N B2 G10 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s10n} $ 3/4 phase 1 near 2 V
XS10P B2 G10B OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s10p} $ PMOS carries the upper half of the range
XS11N T3 G11 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s11n} $ 1/4 phase 2
XS11P T3 G11B OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s11p} $ PMOS carries the upper half of the range
XS12N B3 G12 OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s12n} $ 3/4 phase 1 near 2 V
XS12P B3 G12B OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s12p} $ PMOS carries the upper half of the range
XS13N B1 G13 T2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s13n} $ mid-rail link
XS13P B1 G13B T2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s13p} $ PMOS carries the upper half of the range
XS14N B2 G14 T3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s14n} $ mid-rail link
XS14P B2 G14B T3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={s14p} $ PMOS carries the upper half of the range

* Return terminal
XSRN RET RETN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={ret_n} $ under 20 ohm at ss
XSRP RET RETPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={ret_p} $ under 20 ohm at ss

* Flying capacitor C1, 20 units of 5 pF
XC1_1 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_2 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_3 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_4 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_5 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_6 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_7 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_8 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_9 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_10 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_11 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_12 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_13 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_14 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_15 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_16 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_17 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_18 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_19 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1_20 T1 B1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Flying capacitor C2, 18 units of 5 pF
* C2 and C3 are smaller than C1 so that 1/4 and 3/4 stay under 300 pC a fire at their
* largest headroom at ff while 3/4 keeps about 100 pC at +2.0 V on 3.0 V at ss.
XC2_1 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_2 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_3 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_4 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_5 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_6 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_7 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_8 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_9 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_10 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_11 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_12 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_13 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_14 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_15 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_16 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_17 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2_18 T2 B2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Flying capacitor C3, 12 units of 5 pF
XC3_1 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_2 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_3 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_4 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_5 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_6 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_7 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_8 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_9 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_10 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_11 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3_12 T3 B3 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Plate-to-substrate and wire capacitance come from the extracted layout.

.ends power_stage
