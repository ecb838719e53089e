* noload: +2.0 V with no cell current
* The controller runs as kit transistor cells, so the power counts it.
* A no-load fire lasts about 100 us of divider current, longer than a run can be, so the figures
* script builds the steady-state power from the idle power and the energy of one whole fire.
* OUT starts just below its target, so a whole fire follows the precondition fire.

.param vout=2.0 iout=0
.include ../build/analysis/gears.inc
.param gear={gear_noload}
.include channel.inc

XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 9u 0 5n uic
set label = noload
source $ROOT/benches/save_point.ctl
.endc
.end
