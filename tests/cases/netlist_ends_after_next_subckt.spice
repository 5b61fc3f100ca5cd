* the buffer's .ends comes after the helper subcircuit
.subckt buffer_2 A Y VPWR VGND
Xfirst A mid VPWR VGND stage
Xsecond mid Y VPWR VGND stage
.subckt stage A Y VPWR VGND
R1 A Y 1k
C1 Y VGND 1f
.ends stage
.ends buffer_2
