* two-stage buffer with a helper subcircuit
.subckt stage A Y VPWR VGND
R1 A Y 1k
C1 Y VGND 1f
.ends stage

.SUBCKT buffer_2 A Y
+ VPWR VGND
Xfirst A mid VPWR VGND stage
Xsecond mid Y VPWR VGND stage
.ENDS buffer_2
