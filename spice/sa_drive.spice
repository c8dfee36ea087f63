.subckt sa_drive SN IREF SE SE2 VDD VSS

* BIAS
XM0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for 10 uA, long for matching
XC0 IREF VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; holds the mirror gate when the I2 leg switches

* SN HOLD
* While SE is low a small sink draws SN down until the latch, with gates and drains near the
* precharge level, carries that current. SN then waits a few subthreshold steps above the I1 point,
* and the latch draws little from the bitlines between PRE and SE.
XP4 SEB SE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 SEB SE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 D3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.025x, 0.25 uA
XS3 SN SEB D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* I1 LEG
XM1a D1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two repeats, I1 = 20 uA
XM1b D1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 SN SE D1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* I2 LEG
XM2a D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; six repeats, I2 = 60 uA
XM2b D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2c D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2d D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2e D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2f D2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 SN SE2 D2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow, the latch limits the I2 phase long before this drop does

.ends sa_drive
