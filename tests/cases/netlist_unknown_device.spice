* a dlxtp_1 netlist that passes the text checks but names a subcircuit no file defines
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 Q D VGND VNB nokit_missing_device w=0.42 l=0.15
.ends
