.subckt wl_driver SEL WLE WL VDD VPP VSS

* SELECT NAND
* Thin gates are minimum size because they drive only the shifter inputs.
XM1 NB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 NB WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 NB SEL MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 MID WLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRUE INPUT
XM5 ACT NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 ACT NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LEVEL SHIFTER
XM7 X ACT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ must beat XM9 with only VDD on its gate
XM8 Y NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to beat the long XM10
* XM9 is shorter than XM10, so X wins the race to VPP and WL starts low while VDD is still off.
XM9 X Y VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 Y X VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long so its gate holds X to VPP at power-up
XM13 VPP X VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap couples X up with a VPP ramp

* WORDLINE INVERTER
XM11 WL X VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, WL load is under 2 fF
XM12 WL X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a longer one lets WL float up at power-up
.ends wl_driver
