* ----------------------------------------------------------------------------
* nfet_mirror_w1000_l1000_r1x2.spice : 1:2 mirror with IN and OUT1 swapped
* ----------------------------------------------------------------------------

.subckt nfet_mirror_w1000_l1000_r1x2 OUT1 IN S B
XMIN IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XMOUT1 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4
.ends
