* Four fingers of one pfet, drawn with alternating source and drain, a lone
* nfet, a resistor and a capacitor.
.subckt cell a b g vdd vss
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.3 ps=2 w=2 l=0.5
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.5
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.5
X3 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=0.5
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=0.15
X5 a b vss sky130_fd_pr__res_high_po_0p69 l=1.5
C0 a b 1.5e-15
.ends cell
