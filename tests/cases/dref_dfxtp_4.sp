* d_ref of dfxtp_4 by .meas at CLK 10 ps, D 500 ps, 0.5 fF
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* CLK: loads D = 0 at 1 ns, falls at 3 ns, test edge at 6 ns; 10 ps slew is a 16.667 ps ramp
vclk clk 0 pwl(0 0 0.9916667n 0 1.0083333n 1.8 2.9916667n 1.8 3.0083333n 0 5.9916667n 0 6.0083333n 1.8)

* D: rises at 3.5 ns, 2.5 ns before the test edge; 500 ps slew is an 833.33 ps ramp
vd d 0 pwl(0 0 3.0833333n 0 3.9166667n 1.8)

xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_4
cload q 0 0.5f

.tran 10p 8n 0 50p
.meas tran tclk when v(clk)=0.9 rise=2
.meas tran tq when v(q)=0.9 rise=last
.meas tran dref param='tq-tclk'
.end
