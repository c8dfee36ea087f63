.subckt wl_driver SEL WLE WL VDD VPP VSS

* ROW GATE
* WLE only reaches the drains of the pass pair, so a deselected driver loads it with two junctions.
XM1 SELB SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 ACT SEL WLE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 ACT SELB WLE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 ACT SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ACT low when deselected

* LEVEL SHIFTER
* X is pulled up from XRAIL, a diode drop below VPP, instead of from VPP. With ACT high the pullup
* then sits near its threshold and barely opposes XM8, so the shifter needs no feedback from WL.
XM6 XRAIL XRAIL VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM7 X ACT XRAIL VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 X ACT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
* After a pulse X returns to about a threshold below VPP and creeps up from there. XM9 is longer
* and narrower than the diode, so it leaks less than the diode charges X and fights XM10 less.
XM9 WL X VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 WL X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ also holds WL while VDD is off
.ends wl_driver
