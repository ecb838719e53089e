* settle: the host's start ratio two codes below the analysis's, at +2.0 V and +50 uA and at +2.0 V and -50 uA
* scripts/settle_bench.py runs one point per ngspice process, setting point and label.
* Two codes below is a ratio under OUT in UP (1/3 at tt and ff, 1/2 at ss), which fires the wrong way
* until the search leaves it for ratio 1, and in DOWN a stronger ratio on the firing side (1/4), which
* the search keeps.

.param point=1
.param vout=2.0
.param iout={point == 1 ? 50u : -50u}
.include ../build/analysis/gears.inc
.param gear={point == 1 ? gear_q1 - 2 : gear_q2 - 2}
.include channel.inc
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

* The wrong-way start needs a longer run than the firing-side one
.param stop={point == 1 ? 44u : 20u}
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
