* Power-on clamp for the RET drivers

.subckt power_on_clamp VDD VSS READY

* Sense VDD one PMOS diode down
* The sink is on only while HOLD is high, which leaves the released cell drawing leakage alone.
XMPD SENSE SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, for a drop near |Vtp| at the sink's current
XMNS SENSE HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, puts the release near 2.3 V at tt
XCS SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds SENSE against the diode's gate capacitance on a 1 us ramp

* Decide, with the sink as positive feedback
XMPI HOLD SENSE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the diode's W/L, mirrors its leakage once released
XMNI HOLD SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, lets MPI keep HOLD up until SENSE is well up
XCH VDD HOLD sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ lifts HOLD with VDD before any device conducts

* Drive the phase inputs of both RET drivers
XMPO READY HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four gate inputs in well under 100 ns
XMNO READY HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS
XCR READY VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps READY low before any device conducts

.ends power_on_clamp
