* q2: quadrant II at +2.0 V and -50 uA
* The controller runs as kit transistor cells, so the efficiency counts its power.

.param vout=2.0 iout=-50u
.include ../build/analysis/gears.inc
.param gear={gear_q2}
.include channel.inc
XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 15u 0 5n uic
set label = q2
source $ROOT/benches/save_point.ctl
.endc
.end
