* ----------------------------------------------------------------------------
* mim_u2000_r2_c2_d1.spice : unit-cap array with an unreadable capacitor
* ----------------------------------------------------------------------------

* written by make_cases.py

.subckt mim_u2000_r2_c2_d1 TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 BOT TOP 2.O9e-15
.ends mim_u2000_r2_c2_d1
