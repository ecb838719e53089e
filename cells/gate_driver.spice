* Switch gate driver

.subckt gate_driver VDD VSS PH1 PH2 E1 E2 G G_B
+ params: wn=1 wp=2 wnb=4 wpb=8 wng=4 wpg=8

* The G_B stage is sized for the PMOS gates it drives, the G stage for the NMOS gates.
* A stage whose output is unused is set to minimum on the instance.

* AOI22 of phase and enable
XMP1 p12 PH1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMP2 p12 E1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMP3 y PH2 p12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMP4 y E2 p12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, twice the NMOS
XMN1 y PH1 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, each phase line carries eight inputs
XMN2 n1 E1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, matches XMN1
XMN3 y PH2 n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, matches XMN1
XMN4 n2 E2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, matches XMN1

* Restore polarity
XMP5 x y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ wp from the instance, sized for the x load
XMN5 x y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ wn from the instance

* Drive the complement
XMP6 G_B x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wpb} l=0.5 ad={0.29*wpb} as={0.29*wpb} pd={2*wpb+0.58} ps={2*wpb+0.58} $ wpb from the instance, sized for the PMOS gates
XMN6 G_B x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wnb} l=0.5 ad={0.29*wnb} as={0.29*wnb} pd={2*wnb+0.58} ps={2*wnb+0.58} $ wnb from the instance

* Drive the true gate from the complement
XMP7 G G_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wpg} l=0.5 ad={0.29*wpg} as={0.29*wpg} pd={2*wpg+0.58} ps={2*wpg+0.58} $ wpg from the instance, sized for the NMOS gates
XMN7 G G_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wng} l=0.5 ad={0.29*wng} as={0.29*wng} pd={2*wng+0.58} ps={2*wng+0.58} $ wng from the instance

.ends gate_driver
