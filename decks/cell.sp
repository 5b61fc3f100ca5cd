* vicorner cell bench: ${cell} (${view}) at ${corner}
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temp}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

* supplies
${supplies}

* inputs, each a PWL source moved by alter
${sources}

xdut ${ports} ${cell}
cload ${output} 0 ${load}

.save ${saves}
