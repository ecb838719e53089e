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

* Estimated wire from each tap to the comparator
CWOUT OUT_DIV VSS 10f
CWREF REF_DIV VSS 10f

.ends sense_divider
