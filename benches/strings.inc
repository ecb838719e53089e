* Sense strings at their DC share, and both taps at the level that the comparator's kick holds them
* The compensated taps settle over about 10 us from any other start. The including deck gives the
* start levels of OUT (vstart) and of the REF pin (vref_pin).
* Clocked at 2 MHz, the comparator's input pair kicks both taps alike: the first samples lift them about
* 2.5 mV, and the kick's mean current then holds them about 0.6 mV below their DC share, which the
* 630 kohm string reaches over some 20 us. A start at the DC share therefore moves the taps' common mode
* by about 3.4 mV over the first 20 us, and a comparator with mismatch turns part of that into a moving
* threshold. Started 3.2 to 3.6 mV low (3.15 mV plus 0.18 mV a volt of OUT or REF, fitted from 0.3 to
* 2.6 V at tt, within 0.25 mV of the fit at ss and ff), the taps' level before each sample moves by
* 0.24 mV over 40 us instead (benches/blocks/tap_kick.sp). The kick's part that depends on the decision
* moves the two taps apart by only 0.12 mV at the output. scripts/run_points.py sets kick_on to 1 in
* every run whose window it sizes from the analysis (the tracking bench's mismatch samples also start
* from the sample's own shares and threshold). noload, settle, pol_change and power_up start the taps
* at their DC share.
.param kick_on=0
* A bench that reads the taps' DC shares of a mismatch sample first (benches/shares.ctl) sets them here.
.param tap_ratio_out={1/3} tap_ratio_ref={1/3}
.param tap_kick_out={-kick_on*(3.15m + 0.18m*vstart)}
.param tap_kick_ref={-kick_on*(3.15m + 0.18m*vref_pin)}
.ic v(xdut.xcore.xdiv.out1)={vstart/12} v(xdut.xcore.xdiv.out2)={2*vstart/12} v(xdut.xcore.xdiv.out3)={3*vstart/12}
.ic v(xdut.xcore.out_div)={tap_ratio_out*vstart + tap_kick_out} v(xdut.xcore.xdiv.out5)={5*vstart/12} v(xdut.xcore.xdiv.out6)={6*vstart/12}
.ic v(xdut.xcore.xdiv.out7)={7*vstart/12} v(xdut.xcore.xdiv.out8)={8*vstart/12} v(xdut.xcore.xdiv.out9)={9*vstart/12}
.ic v(xdut.xcore.xdiv.out10)={10*vstart/12} v(xdut.xcore.xdiv.out11)={11*vstart/12}
.ic v(xdut.xcore.xdiv.ref1)={vref_pin/12} v(xdut.xcore.xdiv.ref2)={2*vref_pin/12} v(xdut.xcore.xdiv.ref3)={3*vref_pin/12}
.ic v(xdut.xcore.ref_div)={tap_ratio_ref*vref_pin + tap_kick_ref} v(xdut.xcore.xdiv.ref5)={5*vref_pin/12} v(xdut.xcore.xdiv.ref6)={6*vref_pin/12}
.ic v(xdut.xcore.xdiv.ref7)={7*vref_pin/12} v(xdut.xcore.xdiv.ref8)={8*vref_pin/12} v(xdut.xcore.xdiv.ref9)={9*vref_pin/12}
.ic v(xdut.xcore.xdiv.ref10)={10*vref_pin/12} v(xdut.xcore.xdiv.ref11)={11*vref_pin/12}
