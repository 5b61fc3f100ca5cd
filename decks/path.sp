* vicorner path bench: ${cell} (${view}) launch, capture and next stage at ${corner}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* supplies
${supplies}

* clock and first data, PWL sources moved by alter
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 0 1 0)

* n1 is the timed net, n2 the captured output
xlaunch ${launch} ${cell}
xcapture ${capture} ${cell}
xnext ${next} ${cell}
cnet1 n1 0 0
cnet2 n2 0 0
cnet3 n3 0 0

.save v(clk) v(n1) v(n2)
