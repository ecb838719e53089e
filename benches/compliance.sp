* compliance: +2.2 V at +20 uA and -2.2 V at -20 uA

.param vout=2.2 iout=20u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 5n uic
set label = pos
source $ROOT/benches/save_point.ctl

alterparam vout=-2.2
alterparam iout=-20u
reset
tran 2n 11u 0 5n uic
set label = neg
source $ROOT/benches/save_point.ctl
.endc
.end
