* tracking: +1.5 V at +20 uA and -1.5 V at -20 uA
* scripts/run_points.py runs one point per ngspice process, setting point and label.

.param point=1
.param vout={point == 1 ? 1.5 : -1.5}
.param iout={point == 1 ? 20u : -20u}
.include ../build/analysis/gears.inc
.param gear={point == 1 ? gear_tracking_pos : gear_tracking_neg}
.include channel.inc
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 8.5u 0 5n uic
set label = pos
source $ROOT/benches/save_point.ctl
.endc
.end
