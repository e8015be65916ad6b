* ----------------------------------------------------------------------------
* mim_u2000_r2_c2_d1.spice : unit-cap array with wiring both ways round
* ----------------------------------------------------------------------------

* written by make_cases.py

.subckt mim_u2000_r2_c2_d1 TOP BOT
X0 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X13 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 BOT BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 BOT TOP 2.09798e-15
Cw1 BOT untied_substrate 3.8685e-15
Cw2 TOP untied_substrate 2.6289e-16
Cw3 TOP BOT 0.5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_u2000_r2_c2_d1
