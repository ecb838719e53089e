* Threshold search of one sample, in front of its channel run
* scripts/run_points.py runs a bench's own deck with this file added and its control section replaced
* by benches/search.ctl. The deck holds the same netlist in the same order, so the kit draws the same
* mismatch as in the sample's channel run. The controller stays in reset, so nothing fires and no band
* is armed, and the bench clocks the comparator on the controller's CMP_CLK net. A bench current into
* the output capacitor then moves OUT by a halving step after each decision, towards the side that the
* decision asks for: seven steps of 12 mV down to 0.19 mV cover 24 mV either side of REF, which holds
* the comparator's 3 sigma offset at the output (about 12 mV), and leave OUT within 0.19 mV of the
* level at which the decision changes.

* Hold the controller in reset and the return terminal where the closed switch holds it
.param trelease=1
.param seek_margin=0 pull=0
VRET_HOLD RET 0 {ret0}

* Take the cell off OUT, so that only the search moves it
.param r_ae=1e12

* Clock the comparator as CMP_CLK does after reset, from 0.5 us
* The controller's output buffer holds the net low in reset; 1 ohm overrides it.
VCMP_FORCE cmp_force 0 pulse(0 {vddl} 0.5u 2n 2n 248n 500n)
RCMP_FORCE cmp_force xdut.cmp_clk 1

* Step OUT between decisions
* The step current flows for 120 ns from 10 ns after each CLK falling edge, when DEC holds the last
* decision, and leaves the taps 120 ns to settle before the next sample. Each step is half the last:
* 100 nF times 12 mV over 118 ns is 10.2 mA.
VSEARCH_MAG search_mag 0 pwl(0 0 0.760u 0 0.762u 10.169m 0.878u 10.169m 0.880u 0 1.260u 0 1.262u 5.0847m
+ 1.378u 5.0847m 1.380u 0 1.760u 0 1.762u 2.5424m 1.878u 2.5424m 1.880u 0 2.260u 0 2.262u 1.2712m 2.378u 1.2712m
+ 2.380u 0 2.760u 0 2.762u 0.63559m 2.878u 0.63559m 2.880u 0 3.260u 0 3.262u 0.3178m 3.378u 0.3178m 3.380u 0
+ 3.760u 0 3.762u 0.1589m 3.878u 0.1589m 3.880u 0)
BSEARCH RET OUT I={v(search_mag)*(v(xdut.dec) > vddl/2 ? 1 : -1)}
