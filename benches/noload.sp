* noload: +2.0 V with no cell current
* The controller runs as kit transistor cells, so the power counts it.
* A no-load fire lasts about 100 us of divider current, longer than a run can be, so the figures
* script builds the steady-state power from the idle power and the energy of one whole fire.
* OUT starts just below its target, so a whole fire follows the precondition fire.

.param vout=2.0 iout=0
.include ../build/analysis/gears.inc
.param gear={gear_noload}
.include channel.inc
* Pull OUT to 1.0 mV below REF after the seek instead of 0.3 mV, so that the whole fires come right
* after the precondition and the run holds the idle stretch after the last of them.
* From 0.3 mV the cell's own pull, which is all the load there is, took until 7.5 us to reach the
* threshold while the taps' start drifted, and the window to 9 us then held no idle stretch of 2.5 us
* after a whole fire. From 1.0 mV two whole fires at 4.5 and 5.5 us take OUT over the threshold (each
* moves only about 0.4 mV with no load), and from 1.5 mV four did, the last at 6.5 us.
.param first_margin=1.0m

XDUT VDD 0 VDDL CLK RST_N POL GEAR_0 GEAR_1 GEAR_2 OUT RET REF RATIO_0 RATIO_1 RATIO_2 DIR himquadcycler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
source $ROOT/benches/save_nodes.ctl
tran 2n 10u 0 5n uic
set label = noload
source $ROOT/benches/save_point.ctl
.endc
.end
