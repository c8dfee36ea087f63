.subckt sa_restore BL BLB SP RSTB VDD

* RAIL SWITCH
XM0 SP RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as wide as one side of the pair

* CROSS-COUPLED PAIR
XM1 BL BLB SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the bitline of the first core, so half the width
XM2 BLB BL SP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sa_restore
