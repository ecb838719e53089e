* psr: +1.5 V and -1.5 V at 20 uA, with and without supply ripple

.param vout=1.5 iout=20u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 25u 0 2n uic
set label = pos_clean
source $ROOT/benches/save_point.ctl

alterparam ripple_on=1
reset
tran 2n 25u 0 2n uic
set label = pos_ripple
source $ROOT/benches/save_point.ctl

alterparam vout=-1.5
alterparam iout=-20u
alterparam ripple_on=0
reset
tran 2n 25u 0 2n uic
set label = neg_clean
source $ROOT/benches/save_point.ctl

alterparam ripple_on=1
reset
tran 2n 25u 0 2n uic
set label = neg_ripple
source $ROOT/benches/save_point.ctl
.endc
.end
