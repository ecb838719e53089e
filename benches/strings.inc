* Sense strings at their DC share
* The compensated taps settle over about 10 us from any other start. The including deck gives the
* start levels of OUT (vstart) and of the REF pin (vref_pin).
.ic v(xdut.xcore.xdiv.out1)={vstart/12} v(xdut.xcore.xdiv.out2)={2*vstart/12} v(xdut.xcore.xdiv.out3)={3*vstart/12}
.ic v(xdut.xcore.out_div)={4*vstart/12} v(xdut.xcore.xdiv.out5)={5*vstart/12} v(xdut.xcore.xdiv.out6)={6*vstart/12}
.ic v(xdut.xcore.xdiv.out7)={7*vstart/12} v(xdut.xcore.xdiv.out8)={8*vstart/12} v(xdut.xcore.xdiv.out9)={9*vstart/12}
.ic v(xdut.xcore.xdiv.out10)={10*vstart/12} v(xdut.xcore.xdiv.out11)={11*vstart/12}
.ic v(xdut.xcore.xdiv.ref1)={vref_pin/12} v(xdut.xcore.xdiv.ref2)={2*vref_pin/12} v(xdut.xcore.xdiv.ref3)={3*vref_pin/12}
.ic v(xdut.xcore.ref_div)={4*vref_pin/12} v(xdut.xcore.xdiv.ref5)={5*vref_pin/12} v(xdut.xcore.xdiv.ref6)={6*vref_pin/12}
.ic v(xdut.xcore.xdiv.ref7)={7*vref_pin/12} v(xdut.xcore.xdiv.ref8)={8*vref_pin/12} v(xdut.xcore.xdiv.ref9)={9*vref_pin/12}
.ic v(xdut.xcore.xdiv.ref10)={10*vref_pin/12} v(xdut.xcore.xdiv.ref11)={11*vref_pin/12}
