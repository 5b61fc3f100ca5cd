* setup of dlxtp_1, D rising at GATE falling, both slews 10 ps, 0.5 fF, stepped by hand
.lib "${models}" tt
.include "${netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.param tdata=2n
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0

* GATE opens at 1 ns with D = 0 and closes at 6 ns; a 10 ps slew is a 16.667 ps ramp
vgate gate 0 pwl(0 0 0.9916667n 0 1.0083333n 1.8 5.9916667n 1.8 6.0083333n 0)

* D rises with its 50% point at tdata
vd d 0 pwl(0 0 {tdata-8.3333p} 0 {tdata+8.3333p} 1.8)

xdut d gate vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtp_1
cload q 0 0.5f

.control
* d_ref with D well ahead of GATE closing, and the window end 4 d_ref after the close
alterparam tdata = ${reference}
reset
tran 10p 8n 0 50p
meas tran td when v(d)=0.9 rise=1
meas tran tq when v(q)=0.9 rise=1
echo "reference td $$&td tq $$&tq"
* kept in a variable, because the next tran leaves the plot that holds the vector
let window = 6e-9 + 4 * (tq - td)
set window = "$$&window"

foreach offset ${offsets}
  alterparam tdata = $$offset
  reset
  tran 10p 8n 0 50p
  meas tran td when v(d)=0.9 rise=1
  meas tran tq when v(q)=0.9 rise=1
  meas tran qend find v(q) at=$$window
  echo "step $$offset td $$&td tq $$&tq qend $$&qend"
end
.endc
.end
