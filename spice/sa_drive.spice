.subckt sa_drive SN NBIAS SE SE2 PRE VDD VSS

* SN DURING PRECHARGE
* The diode balances the latch while both sit on the precharged bitlines, which leaves SN just above
* conduction. It pulls hard from above, so SN is back from the restore within the 5 ns of PRE.
XS5 SN PRE D5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on the SN side, so the diode's gate leaves SN when PRE falls
XD5 D5 D5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt like the latch, wide enough to outpull its body effect

* I1 LEG
XM1a D1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; with XM1b 3x the bias diode, I1 = 30 uA
XM1b D1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 SN SE D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* D1 rests at VSS while SE is low and takes a share of the SN charge as SE rises, so SN drops to the
* I1 point at once.
XCD1 VDD D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate capacitor, inverted over the whole D1 swing, sized to half the first bitline

* I2 LEG
XM2a D2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; five repeats, I2 = 100 uA
XM2b D2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2c D2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2d D2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2e D2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 SN SE2 D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, the latch limits the I2 phase long before this drop does

.ends sa_drive
