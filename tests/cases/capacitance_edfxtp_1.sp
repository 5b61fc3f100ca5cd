* input capacitance of edfxtp_1 D with CLK = 0, DE = 1 and Q = 0, charge over swing by .meas, 0.5 fF
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* CLK stores D = 0 at 1 ns and falls at 2.5 ns; a 10 ps slew is a 16.667 ps ramp
vclk clk 0 pwl(0 0 0.9916667n 0 1.0083333n 1.8 2.4916667n 1.8 2.5083333n 0)
vde de 0 1.8

* D rises at 5 ns and falls at 7 ns
vd d 0 pwl(0 0 4.9916667n 0 5.0083333n 1.8 6.9916667n 1.8 7.0083333n 0)

xdut clk d de vgnd vnb vpb vpwr q sky130_fd_sc_hd__edfxtp_1
cload q 0 0.5f

.tran 10p 9n 0 50p
.meas tran qheld find v(q) at=4.5n
.meas tran charge_rise integ i(vd) from=4.5n to=6.5n
.meas tran charge_fall integ i(vd) from=6.5n to=9n
.end
