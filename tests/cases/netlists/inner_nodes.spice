* a made-up cell
.subckt sky130_fd_sc_hd__nokit_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
M2 mid B low VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
x3 low B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A mid 1e-17
Cw1 wire 0 2e-17
cw2 Y 0 3e-17
.ends sky130_fd_sc_hd__nokit_1
