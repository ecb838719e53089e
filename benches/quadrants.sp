* quadrants: +/-2.0 V at +/-50 uA
* scripts/run_points.py runs one point per ngspice process, setting point and label.

.param point=1
.param vout={point <= 2 ? 2.0 : -2.0}
.param iout={point == 1 || point == 4 ? 50u : -50u}
.include ../build/analysis/gears.inc
.param gear={point == 1 ? gear_q1 : point == 2 ? gear_q2 : point == 3 ? gear_q3 : gear_q4}
.include channel.inc
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 14.5u 0 5n uic
set label = q1
source $ROOT/benches/save_point.ctl
.endc
.end
