* merge case, a junction area that is no number
.subckt cell vss clk a t
XA a clk t vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=two ps=5 w=4 l=0.15
XB t clk a vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=7 as=4 ps=11 w=4 l=0.15
.ends cell
