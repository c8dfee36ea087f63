.subckt dummy_cell BL DWL VSS
XM1 BL DWL SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same access device as the cell
XC1 SN VSS sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ same MIM as the cell
.ends dummy_cell
