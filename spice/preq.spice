.subckt preq BL BLB SP PRE EQ VBLP_T VBLP_C VSS

* BITLINE PRECHARGE
XM1 BL PRE VBLP_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, sets the last 100 mV after EQ within 2 ns at fs
XM2 BLB PRE VBLP_C VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EQUALIZE
XM3 BL EQ BLB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESTORE RAIL
XM5 SP PRE VBLP_T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SP carries a few fF only

.ends preq
