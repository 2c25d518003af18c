* three fingers of one inverter's NMOS, one turned round, and a finger of another
.subckt inv_pair a y b vdd vss
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.0 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.2 ps=2.2 w=1 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.0 w=2 l=0.15
X3 y b vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X4 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X5 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
Cw0 a y 1.5e-15
.ends inv_pair
