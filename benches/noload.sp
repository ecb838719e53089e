* noload: +2.0 V with no cell current
* Runs 24 us with the window from 9 us, so that the window holds no start-up fires.

.param vout=2.0 iout=0
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 24u 0 5n uic
set label = noload
source $ROOT/benches/save_point.ctl
.endc
.end
