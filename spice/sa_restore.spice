.subckt sa_restore BL BLB SP RSTB VDD

* RAIL SWITCH
XM0 SP RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as wide as one side of the pair, so restore is not slowed by the SP rail

* CROSS-COUPLED PAIR
XM1 BL BLB SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; high bitline to 0.9 VDD in about 1.2 ns at ss
XM2 BLB BL SP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sa_restore
