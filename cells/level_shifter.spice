* Level shifter, VDDL to VDD

.subckt level_shifter VDDL VDD VSS IN OUT OUT_B

* Complement of IN in the VDD domain
* The diode-connected PMOS lowers the source of MPG, so a logic high on IN (1.6 V at VDD 3.6 V)
* leaves the stack in weak inversion. With VDDL absent IN is 0 V and GATE_B stays high, which
* forces OUT low. VDDL itself is not needed inside the cell.
XMPD SRC SRC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits the stack current
XMPG GATE_B IN SRC VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, keeps the IN-high stack in weak inversion
XMNG GATE_B IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only fights the weak stack

* Cross-coupled pair
XMN1 SET IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overdrive only 0.8 V at ss, beats MP1
XMN2 RESET GATE_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down on the complement side
XMP1 SET RESET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so MN1 wins
XMP2 RESET SET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so MN2 wins

* Output inverters
XMPO OUT SET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 20 fF in about 2 ns
XMNO OUT SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half the PMOS for a balanced edge
XMPOB OUT_B RESET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 20 fF in about 2 ns
XMNOB OUT_B RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ half the PMOS for a balanced edge

.ends level_shifter
