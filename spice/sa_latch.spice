.subckt sa_latch BL BLB SN VSS

* BL SIDE
XMA0 BL BLB SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two 2 um fingers, 4 um keeps the overlap coupling into the high bitline low
XMA1 BL BLB SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BLB SIDE
XMB0 BLB BL SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 BLB BL SN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sa_latch
