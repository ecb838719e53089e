* tran: quadrant III at -2.0 V and -50 uA, or the point that make tran gives
* The controller is co-simulated; make tran's efficiency leaves out its 2.3 uW at VDDL.

.param vout=-2.0 iout=-50u
.include ../build/analysis/gears.inc
.param gear={gear_q3}
* make tran replaces the gear with the analysis's ratio for its own point
.include channel.inc
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 11u 0 5n uic
set label = q3
source $ROOT/benches/save_point.ctl
.endc
.end
