* jitter_edge_stub.spice: two inverters and a NAND stack under one top
.subckt inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cw y vss 1f
.ends inv
.subckt nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 Y A a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_1# B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends nand2
.subckt stub_top vdd vss in en out
xfirst vdd vss in mid inv
xgate  mid en vss vss vdd vdd gated nand2
rlink  gated far 100
xlast  vdd vss far
+ out inv $ continued line
.ends stub_top
