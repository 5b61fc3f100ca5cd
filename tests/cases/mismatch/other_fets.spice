* vicorner mismatch tests: made-up subcircuits around the kit's forms

* no draw at all
.subckt test_plain_fet d g s b
.param l = 1 w = 1
mfet d g s b test_plain_model l = {l} w = {w}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8*(0.008*8/l+0.992)}
.model test_plain_model nmos level = 54 version = 4.5
.ends test_plain_fet

* a process draw, which MC_MM_SWITCH does not switch
.subckt test_process_fet d g s b
.param l = 1 w = 1
mfet d g s b test_process_model l = {l} w = {w}
+ delvto = {MC_PR_SWITCH*AGAUSS(0,0.006,1)/sqrt(l*w)}
.model test_process_model nmos level = 54 version = 4.5
.ends test_process_fet

* a mismatch draw taken once for the whole circuit, whose width is the top level's and not the subcircuit's
.param test_width = 2
.param test_global_draw = {MC_MM_SWITCH*AGAUSS(0,0.004,2)*test_width/2}
.subckt test_global_fet d g s b
.param l = 1 w = 1 test_width = 5
mfet d g s b test_global_model l = {l} w = {w}
+ delvto = {test_global_draw/sqrt(l*w)}
.model test_global_model nmos level = 54 version = 4.5
.ends test_global_fet

* a draw that does not enter linearly
.subckt test_curved_fet d g s b
.param l = 1 w = 1
mfet d g s b test_curved_model l = {l} w = {w}
+ delvto = {0.01*exp(MC_MM_SWITCH*AGAUSS(0,0.5,1))}
.model test_curved_model nmos level = 54 version = 4.5
.ends test_curved_fet

* a mismatch draw in a model card shared by every instance
.model test_shared_model nmos level = 54 version = 4.5
+ vth0 = {0.4+MC_MM_SWITCH*AGAUSS(0,0.01,1)}
.subckt test_shared_fet d g s b
.param l = 1 w = 1
mfet d g s b test_shared_model l = {l} w = {w}
.ends test_shared_fet
