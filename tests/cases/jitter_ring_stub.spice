* three-stage ring, two devices a stage, for netlist reading
.subckt ring vdd vss vctrl vref iring iout band0 band1 band2 band3 range0 range1 p0 p1 p2
xmsum    iout iout vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.3 m=2 mult=2
xminvp0  n0   n2   top0 vdd sky130_fd_pr__pfet_01v8     w=28  l=0.18
xmstn0   bot0 iout vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.3 m=20 mult=20
xminvp1  n1   n0   top1 vdd sky130_fd_pr__pfet_01v8     w=28  l=0.18
xmstn1   bot1 iout vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.3
+ m=20 mult=20
xminvp2  n2   n1   top2 vdd sky130_fd_pr__pfet_01v8     w=28  l=0.18
xmstn2   bot2 iout vss  vss sky130_fd_pr__nfet_01v8_lvt w=2.7 l=0.3 m=20 mult=20
xcap0_0  n0   plate0_0      sky130_fd_pr__cap_mim_m3_1  w=1.67 l=1.67
xmband0  plate0_0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
x1       n2   net_12_7      sky130_fd_pr__cap_mim_m3_1  w=1.67 l=1.67
x2       vss  band3 net_12_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
x3       net_9_9 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ring
