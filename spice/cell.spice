.subckt cell BL WL VSS
XM1 BL WL SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest binned thick device, lowest leakage and WL load
XC1 SN VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ about 8.8 fF, Cbl/12 of the extracted ss bitline with the trim at full scale
.ends cell
