* q2: quadrant II at +2.0 V and -50 uA
* Runs 24 us with the window from 9 us: the gear climbs one step every 4 us from its start
* at 1/2, so the efficiency and ripple rows read the gear after its climb, which the 11 us runs
* of other benches do not.

.param vout=2.0 iout=-50u
.include channel.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 24u 0 5n uic
set label = q2
source $ROOT/benches/save_point.ctl
.endc
.end
