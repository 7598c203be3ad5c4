.subckt pair in out vdd vss
xlow out in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
xhigh bst mid out out sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
xinner mid in vdd vss stage
.ends
.subckt stage a b vdd vss
xp a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1 m=1
.ends
