* quadrants: +/-2.0 V at +/-50 uA
* Each point runs 11 us with the window from 3.5 us, to keep the whole sign-off inside CI's time;
* the window still holds part of the start-up (the gear climb and the recovery from the kick).

.param vout=2.0 iout=50u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 5n uic
set label = q1
source $ROOT/benches/save_point.ctl

alterparam iout=-50u
reset
tran 2n 11u 0 5n uic
set label = q2
source $ROOT/benches/save_point.ctl

alterparam vout=-2.0
reset
tran 2n 11u 0 5n uic
set label = q3
source $ROOT/benches/save_point.ctl

alterparam iout=50u
reset
tran 2n 11u 0 5n uic
set label = q4
source $ROOT/benches/save_point.ctl
.endc
.end
