* Read one sample's sense-string shares for scripts/run_points.py
* The operating point of the point's own deck, whose netlist draws the same mismatch as its channel
* run, gives each tap's DC share of its pin. The kit's mismatch moves the two shares apart by up to a
* few parts in 10,000, which the compensated taps would otherwise reach only over some 20 us of the run,
* moving the threshold by up to about 1.5 mV at the output as they go.

.control
set num_threads=1
op
let tap_ratio_out = v(xdut.xcore.out_div)/v(out)
let tap_ratio_ref = v(xdut.xcore.ref_div)/v(ref)
echo "tap_ratio_out = $&tap_ratio_out"
echo "tap_ratio_ref = $&tap_ratio_ref"
.endc
