* settle: the host's start ratio two codes off the analysis's, and a start on the wrong side of REF
* scripts/settle_bench.py runs one point per ngspice process, setting point and label.
* Two codes below is a ratio under OUT in UP (1/3 at tt and ff, 1/2 at ss), which fires the wrong way
* until the search leaves it for ratio 1, and in DOWN a stronger ratio on the firing side (1/4), which
* the search keeps. The third point starts OUT 12 mV above REF at -0.24 VDD and +50 uA on ratio 1,
* where a direction taken from that first sample would make every fire move OUT the wrong way. 12 mV is
* about the comparator's 3 sigma offset referred to the output, so a mismatch sample can start there.

.param point=1
.param vout={point == 3 ? -0.24*vdd : 2.0}
.param iout={point == 2 ? -50u : 50u}
.include ../build/analysis/gears.inc
.param gear={point == 1 ? gear_q1 - 2 : point == 2 ? gear_q2 - 2 : gear_ripple_one}
.include channel.inc

* Start the third point on the side away from the load, and leave OUT where it starts
.param preset={point == 3 ? 12m : (iout >= 0 ? -2m : 2m)}
.param pull=0
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

* The wrong-way start needs a longer run than the firing-side one
.param stop={point == 1 ? 44u : point == 2 ? 20u : 14u}
.tran 2n {stop} 0 5n uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
run

set label = up
source $ROOT/benches/save_point.ctl
.endc
.end
