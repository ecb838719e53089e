* ripple: 50 uA where the chosen ratio has its largest headroom, and near 1 V in quadrants II and IV
* 1/2 at VDD/3 + 50 mV, 1/4 at +0.2 V, 0 at +0.24 VDD, 1 at -0.24 VDD, then +1.0 V at -50 uA and -1.0 V at +50 uA
* scripts/run_points.py runs one point per ngspice process, setting point and label.

.param point=1
.param vout={point == 1 ? vdd/3 + 0.05 : point == 2 ? 0.2 : point == 3 ? 0.24*vdd : point == 4 ? -0.24*vdd : point == 5 ? 1.0 : -1.0}
.param iout={point == 3 || point == 5 ? -50u : 50u}
.include ../build/analysis/gears.inc
.param gear={point == 1 ? gear_ripple_half : point == 2 ? gear_ripple_quarter : point == 3 ? gear_ripple_zero : point == 4 ? gear_ripple_one : point == 5 ? gear_ripple_q2 : gear_ripple_q4}
.include channel.inc
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 17.5u 0 5n uic
set label = half
source $ROOT/benches/save_point.ctl
.endc
.end
