.subckt bias NBIAS VSS

* MIRROR DIODE
* One bias block serves the 16 columns of a macro. The reference current enters at NBIAS.
XM0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the width of a 4 um leg, so every leg carries twice its share of the 10 uA

* DECOUPLING
XC0 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; holds the mirror gate when the I2 leg switches

.ends bias
