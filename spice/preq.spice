.subckt preq BL BLB SP PRE EQ VBLP_T VBLP_C VDD VSS

* BITLINE PRECHARGE
* After the equalizer shorts the restored levels, the dummy's reset and SN's return through the latch
* still take about 13 fC from the pair, which these devices must give back by the fall of EQ at ss.
XM1 BL PRE VBLP_T VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lvt for overdrive at 0.81 V
XM2 BLB PRE VBLP_C VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* EQUALIZE
XM3 BL EQ BLB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the latch sits just above conduction during precharge, so the equalizer must outpull its regeneration at ss

* RESTORE RAIL
XM5 SP PRE VBLP_T VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; SP carries a few fF only

.ends preq
