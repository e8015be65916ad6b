* ----------------------------------------------------------------------------
* photodiode_w2000_h2000.spice : photodiode with two diode lines
* ----------------------------------------------------------------------------

* written by make_cases.py

.subckt photodiode_w2000_h2000 K A
X0 A K sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
X1 A K sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
Cw0 A K 5.8e-16
.ends photodiode_w2000_h2000
