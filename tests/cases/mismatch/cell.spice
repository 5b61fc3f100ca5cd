* vicorner mismatch tests: one transistor of each kit model, and one with mult
.subckt test_cell A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.1425 ps=1.285 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.066 pd=0.745 as=0.0657 ps=0.725 w=0.36 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65
+ l=0.15 mult=2
Cw0 A VGND 1.946e-17
.ends
