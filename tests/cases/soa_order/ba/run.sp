* the same two transistors with their diffusions named in the other order
xn lo gn hi 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
xp hi gp lo hi sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.end
