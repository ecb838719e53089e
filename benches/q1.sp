* q1: quadrant I at +2.0 V and +50 uA

.param vout=2.0 iout=50u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u 0 2n uic
set label = q1
source $ROOT/benches/save_point.ctl
.endc
.end
