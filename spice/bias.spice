.subckt bias NBIAS VSS

* MIRROR DIODE
* One bias block serves the 16 columns of a macro. The reference current enters at NBIAS.
XM0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode for 10 uA, long for matching

* DECOUPLING
XC0 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; holds the mirror gate when the I2 leg switches

.ends bias
