* psr: +1.5 V and -1.5 V at 20 uA with 100 mV peak to peak at 100 kHz on VDD
* The added deviation is the output's component at the ripple frequency, fitted over the window
* by the figures script; the fires' own sawtooth falls mostly at other frequencies.
* Each point runs 13 us with the window from 3 us, to keep the whole sign-off inside CI's time;
* the window still holds part of the start-up (the gear climb and the recovery from the kick).

.param vout=1.5 iout=20u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam ripple_on=1
reset
tran 2n 13u 0 5n uic
set label = pos_ripple
source $ROOT/benches/save_point.ctl

alterparam vout=-1.5
alterparam iout=-20u
reset
tran 2n 13u 0 5n uic
set label = neg_ripple
source $ROOT/benches/save_point.ctl
.endc
.end
