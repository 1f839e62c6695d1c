.subckt stress_inner a b
* gate at half of b through an unloaded divider
rtop b half 10k
rbottom half 0 10k
xm1 a half vnw vnw sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
