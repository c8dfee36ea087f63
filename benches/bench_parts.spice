* BRIDGES
* XSPICE bridges default to 1 ns of delay, so both are set near zero and the edges come from the buffers.
* The input thresholds are equal because a gap between them passes an unknown level that Icarus takes as a second edge.
.model bench_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bench_dac dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model bench_dac_inverted dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p

* LOGIC BUFFER
.subckt bench_buffer A Y VDD VSS
XN1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y MID VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.88 ps=3.88
.ends bench_buffer


* PHASE DRIVERS
* The last stage of the macro's timing generator, one inverter a phase on the metered rail.
.subckt bench_inv A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bench_inv

.subckt bench_inv_wide A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wordline enable, PRE and EQ
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.88 ps=3.88
.ends bench_inv_wide

.subckt bench_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.88 ps=3.88
XP2 Y B MID VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.88 ps=3.88
.ends bench_nor2
