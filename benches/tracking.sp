* tracking: +1.5 V at +20 uA and -1.5 V at -20 uA
* Each point runs 11 us with the window from 3.5 us, to keep the whole sign-off inside CI's time;
* the window still holds part of the start-up (the gear climb and the recovery from the kick).

.param vout=1.5 iout=20u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 5n uic
set label = pos
source $ROOT/benches/save_point.ctl

alterparam vout=-1.5
alterparam iout=-20u
reset
tran 2n 11u 0 5n uic
set label = neg
source $ROOT/benches/save_point.ctl
.endc
.end
