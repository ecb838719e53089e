* Read one sample's threshold for scripts/run_points.py
* OUT after the last step lies within 0.19 mV of the level at which the decision changes. The script
* takes its distance from the REF pin, at the end of the run, as the sample's threshold shift.

.control
set num_threads=1
tran 2n 3.95u 0 5n uic
let vcell = v(out) - v(ret)
let vtarget = v(ref) - v(ret)
let last = length(vcell) - 1
let shift = vcell[last] - vtarget[last]
print shift
.endc
