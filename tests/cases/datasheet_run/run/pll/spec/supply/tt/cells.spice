* The cells of bench supply
* ring, extracted by the project
* ring
.subckt ring vdd vss vctrl
XM0 a vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 m=10
X1 a b sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2
+ m=2
.ends ring
* bias
.subckt unit d g s
X0 d g s s sky130_fd_pr__pfet_01v8 w=600000u l=400000u
.ends unit
.subckt bias vdd vss
xunit a b vdd unit m=3
xr a vss vss sky130_fd_pr__res_high_po_0p35 l=20
xc a vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cwire a vss 2f
.ends bias
