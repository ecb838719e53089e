* noload: +2.0 V with no cell current

.param vout=2.0 iout=0
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u 0 2n uic
set label = noload
source $ROOT/benches/save_point.ctl
.endc
.end
