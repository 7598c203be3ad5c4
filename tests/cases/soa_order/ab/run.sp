* an nfet and a pfet of the kit, each diffusion pair in one order
xn hi gn lo 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
xp lo gp hi hi sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.end
