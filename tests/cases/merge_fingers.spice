* merge case, two latches' worth of fingers
.subckt cell vdd vss clk a b
XA a clk t vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=5 w=4 l=0.15
XR1 vdd a vss sky130_fd_pr__res_high_po_1p41 l=1.25
XB t clk a vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=7 as=4 ps=11
+ w=4 l=0.15
XC t clk a vss sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=2 as=0.75 ps=1 w=4 l=0.15
XW a clk t vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=2 l=0.15
XG a b t vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
XM a clk t vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=20.88 ps=154.44 w=4 l=0.5
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=0.5
XR2 vdd b vss sky130_fd_pr__res_high_po_1p41 l=1.25
Cw0 a b 6.00064e-15
Cw1 a vss 2.5f
Cw2 t vss 1.17427e-14
.ends cell
