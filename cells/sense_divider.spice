* Matched one-third sense dividers

.subckt sense_divider OUT REF OUT_DIV REF_DIV VSS

* Twelve equal units a string, 2.5 um x 290 um (about 237 kohm each), 8,700 um2 of body a string
* The two strings alternate in an ABBA order along one row, so gradients fall on both alike.
* Units 1 to 4 of each string sit below its tap, units 5 to 12 above it.
.param unit_w=2.5 unit_l=290

* Dummy units at the left end
XRDUM1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}

* Interleaved units in row order
XROUT1 OUT1 VSS VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF1 REF1 VSS VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF2 REF2 REF1 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT2 OUT2 OUT1 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT3 OUT3 OUT2 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF3 REF3 REF2 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF4 REF_DIV REF3 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT4 OUT_DIV OUT3 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT5 OUT5 OUT_DIV VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF5 REF5 REF_DIV VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF6 REF6 REF5 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT6 OUT6 OUT5 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT7 OUT7 OUT6 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF7 REF7 REF6 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF8 REF8 REF7 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT8 OUT8 OUT7 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT9 OUT9 OUT8 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF9 REF9 REF8 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF10 REF10 REF9 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT10 OUT10 OUT9 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT11 OUT11 OUT10 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF11 REF11 REF10 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XRREF12 REF REF11 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}
XROUT12 OUT OUT11 VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}

* Dummy units at the right end
XRDUM2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w={unit_w} l={unit_l}

* Compensation capacitors
* Alone, the body's capacitance to substrate (about 0.92 pF a string) gives each tap a 0.62 us time
* constant. Each leg is bridged by MIM capacitance at about equal RC instead, so a step of OUT or REF
* reaches the tap at once and the resistors set only its DC value. Every top plate sits on a tap and
* every bottom plate on OUT, REF or VSS, so no bottom-plate parasitic loads a tap. Both strings carry
* the same capacitors, which keeps supply ripple and steps common mode.
* The lower leg holds 5 % less than twice the upper, comparator and wire included. The upper leg's
* body still draws its share of a step from the tap for about 0.2 us, so the tap starts 3.6 % high
* and shows the whole step when the comparator decides.
XCOUT_HI1 OUT_DIV OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 um is the kit's largest unit, three give 5.5 pF above the tap
XCOUT_HI2 OUT_DIV OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 um is the kit's largest unit, three give 5.5 pF above the tap
XCOUT_HI3 OUT_DIV OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 x 30 um is the kit's largest unit, three give 5.5 pF above the tap
XCOUT_LO1 OUT_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ six give 10.0 pF below the tap, trimmed on the step at the decision
XCOUT_LO2 OUT_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ six give 10.0 pF below the tap, trimmed on the step at the decision
XCOUT_LO3 OUT_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ six give 10.0 pF below the tap, trimmed on the step at the decision
XCOUT_LO4 OUT_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ six give 10.0 pF below the tap, trimmed on the step at the decision
XCOUT_LO5 OUT_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ six give 10.0 pF below the tap, trimmed on the step at the decision
XCOUT_LO6 OUT_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ six give 10.0 pF below the tap, trimmed on the step at the decision
XCREF_HI1 REF_DIV REF sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches XCOUT_HI1
XCREF_HI2 REF_DIV REF sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches XCOUT_HI1
XCREF_HI3 REF_DIV REF sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches XCOUT_HI1
XCREF_LO1 REF_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ matches XCOUT_LO1
XCREF_LO2 REF_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ matches XCOUT_LO1
XCREF_LO3 REF_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ matches XCOUT_LO1
XCREF_LO4 REF_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ matches XCOUT_LO1
XCREF_LO5 REF_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ matches XCOUT_LO1
XCREF_LO6 REF_DIV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 $ matches XCOUT_LO1

* Estimated bottom plates of the upper capacitors, about 18 fF a unit
* The lower capacitors' bottom plates sit on VSS and add nothing.
CBOUT OUT VSS 55f
CBREF REF VSS 55f

* Estimated wire from each tap to the comparator
CWOUT OUT_DIV VSS 10f
CWREF REF_DIV VSS 10f

.ends sense_divider
