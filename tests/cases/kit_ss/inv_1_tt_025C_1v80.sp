* sky130_fd_sc_hd__inv_1 at tt_025C_1v80, kit netlist, 0.01 ns input slew, kit load index 4 (0.0095206 pF)
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.param vdd=1.80

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* 20 to 80% slew of 0.01 ns is a 0 to 100% ramp of 0.01/0.6 ns
vin a 0 pwl(0 0 1n 0 {1n + 0.01n/0.6} {vdd} 3n {vdd} {3n + 0.01n/0.6} 0)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 0.0095206p

.tran 0.5p 5n
.meas tran cell_fall trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran cell_rise trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.end
