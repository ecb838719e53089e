* ripple: 50 uA where the chosen ratio has its largest headroom
* Each point runs 11 us with the window from 3.5 us, to keep the whole sign-off inside CI's time;
* the window still holds part of the start-up (the gear climb and the recovery from the kick).

* 1/2 at VDD/3 + 50 mV, 1/4 at +0.2 V, 0 at +0.24 VDD, 1 at -0.24 VDD
.param vfrac=0.333333 voffset=0.05 iout=50u
.param vout={vfrac*vdd + voffset}
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 5n uic
set label = half
source $ROOT/benches/save_point.ctl

alterparam vfrac=0
alterparam voffset=0.2
reset
tran 2n 11u 0 5n uic
set label = quarter
source $ROOT/benches/save_point.ctl

alterparam vfrac=0.24
alterparam voffset=0
alterparam iout=-50u
reset
tran 2n 11u 0 5n uic
set label = zero
source $ROOT/benches/save_point.ctl

alterparam vfrac=-0.24
alterparam iout=50u
reset
tran 2n 11u 0 5n uic
set label = one
source $ROOT/benches/save_point.ctl
.endc
.end
