.subckt preq BL BLB SP PRE EQ VBLP_T VBLP_C VDD VSS

* BITLINE PRECHARGE
XM1 BL PRE VBLP_T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, sets the last 100 mV after EQ within 2 ns at fs
XM2 BLB PRE VBLP_C VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EQUALIZE
XM3 BL EQ BLB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a 0.84 um equalizer left the last winner's side high at fs, which the calibration took as offset

* RESTORE RAIL
XM5 SP PRE VBLP_T VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SP carries a few fF only

* KICK CANCELLATION
* PRE falling takes about 45 mV off both bitlines (precharge channels, trim plate resets, SN switch) and
* EQ falling more. An NMOS with source and drain on the bitline, gated by the inverted phase, gives that
* charge back as each phase falls, so the bitlines stay at VDD/2 until WL rises.
XP9 PRED PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN9 PRED PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 BL PRED BL VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; lvt as the devices it cancels, so it tracks them over the corners
XM11 BLB PRED BLB VSS sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XP8 EQD EQ VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.88 ps=3.88 ; strong pullup, so EQD rises while the equalizer is still turning off
XN8 EQD EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 BL EQD BL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the equalizer on each side
XM7 BLB EQD BLB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preq
