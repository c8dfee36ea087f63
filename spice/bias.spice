.subckt bias NBIAS VSS

* MIRROR DIODE
* One bias block serves the 16 columns of a macro. The 5 uA reference enters at NBIAS.
XM0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of a 4 um leg at half the reference, so every leg carries the same current as with 10 uA into 2 um

* DECOUPLING
XC0 NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; holds the mirror gate when the I2 leg switches

.ends bias
