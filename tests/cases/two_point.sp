* two-point test deck
.param point=1
.param vout={point == 1 ? 1.5 : -1.5}
.control
tran 1n 10n
set label = first
.endc
.end
