brasense controller cosimulation smoke test

* CONTROLLER STIMULUS
* reset twice, sa_out held low for the first calibration and high for the second
Vclk   clk    0 PWL(0 1.8 3.5n 1.8 3.6n 0 8.5n 0 8.6n 1.8 10n 1.8) r=0
Vrst   rst_n  0 PWL(0 0 2n 0 2.1n 1.8 101n 1.8 101.1n 0 103n 0 103.1n 1.8)
Vsa    sa_out 0 PWL(0 0 100n 0 100.1n 1.8)
Vforce force_en 0 PWL(0 0)
Vcode  code    0 PWL(0 0)
Vaddr  addr    0 PWL(0 0)
Vdin   din     0 PWL(0 0)

* INPUT BRIDGES
Aadc [clk rst_n force_en code code code code code addr addr addr addr din sa_out]
+ [d_clk d_rst_n d_force_en d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_a3 d_a2 d_a1 d_a0 d_din d_sa_out] bridge_in
* A threshold band makes the bridge pass X during each ramp, and Verilog counts
* both 0 to X and X to 1 as a rising edge. Use one threshold to get one clock edge.
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* CONTROLLER
Actrl [d_clk d_rst_n d_force_en d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_a3 d_a2 d_a1 d_a0 d_din d_sa_out]
+ [d_row15 d_row14 d_row13 d_row12 d_row11 d_row10 d_row9 d_row8
+  d_row7 d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+  d_dsel_t d_dsel_c d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_din_phys d_dout d_cal_done] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["brasense_ctrl_cosim.vvp"] delay=10p

* OUTPUT BRIDGES
Adac [d_row15 d_row14 d_row13 d_row12 d_row11 d_row10 d_row9 d_row8
+ d_row7 d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+ d_dsel_t d_dsel_c d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_din_phys d_dout d_cal_done]
+ [row15 row14 row13 row12 row11 row10 row9 row8 row7 row6 row5 row4 row3 row2 row1 row0
+ dsel_t dsel_c trim4 trim3 trim2 trim1 trim0 din_phys dout cal_done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=100p t_fall=100p

.control
set num_threads=1
save v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(row0) v(row8) v(dsel_t) v(dsel_c) v(dout)
tran 10p 160n

* CALIBRATION TIMING
let t_first = 0
let t_second = 0
meas tran t_first when v(cal_done)=0.9 rise=1
meas tran t_second when v(cal_done)=0.9 rise=2

* AFTER FIRST CALIBRATION
let a4 = 0
let a3 = 0
let a2 = 0
let a1 = 0
let a0 = 0
let a_row0 = 0
let a_row8 = 1.8
let a_dsel_t = 1.8
let a_dsel_c = 0
let a_dout = 1.8
meas tran a4 find v(trim4) at=95n
meas tran a3 find v(trim3) at=95n
meas tran a2 find v(trim2) at=95n
meas tran a1 find v(trim1) at=95n
meas tran a0 find v(trim0) at=95n
meas tran a_row0 find v(row0) at=95n
meas tran a_row8 find v(row8) at=95n
meas tran a_dsel_t find v(dsel_t) at=95n
meas tran a_dsel_c find v(dsel_c) at=95n
meas tran a_dout find v(dout) at=95n

* DURING SECOND RESET
let r_done = 1.8
let r_row0 = 1.8
let r_dsel_c = 0
let r_dsel_t = 0
let r4 = 0
let r3 = 1.8
meas tran r_done find v(cal_done) at=102.5n
meas tran r_row0 find v(row0) at=102.5n
meas tran r_dsel_c find v(dsel_c) at=102.5n
meas tran r_dsel_t find v(dsel_t) at=102.5n
meas tran r4 find v(trim4) at=102.5n
meas tran r3 find v(trim3) at=102.5n

* AFTER SECOND CALIBRATION
let b4 = 1.8
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let b_dout = 0
meas tran b4 find v(trim4) at=158n
meas tran b3 find v(trim3) at=158n
meas tran b2 find v(trim2) at=158n
meas tran b1 find v(trim1) at=158n
meas tran b0 find v(trim0) at=158n
meas tran b_dout find v(dout) at=158n

* CHECKS
* cal_done must follow the fifth rising clock after each reset release (48.5 ns, 148.5 ns).
let high = 1.7
let low = 0.1
let first_ok = (t_first gt 48.5n) & (t_first lt 49.5n)
let first_ok = first_ok & (a4 gt high) & (a3 gt high) & (a2 gt high) & (a1 gt high) & (a0 gt high)
let first_ok = first_ok & (a_row0 gt high) & (a_row8 lt low) & (a_dsel_c gt high) & (a_dsel_t lt low) & (a_dout lt low)
let reset_ok = (r_done lt low) & (r_row0 lt low) & (r_dsel_c gt high) & (r_dsel_t gt high) & (r4 gt high) & (r3 lt low)
let second_ok = (t_second gt 148.5n) & (t_second lt 149.5n)
let second_ok = second_ok & (b4 lt low) & (b3 gt high) & (b2 gt high) & (b1 gt high) & (b0 gt high) & (b_dout gt high)
echo "cal_done_first_s = $&t_first"
echo "cal_done_second_s = $&t_second"
echo "checks first $&first_ok reset $&reset_ok second $&second_ok"
if first_ok & reset_ok & second_ok
  echo "cosim_smoke = pass"
else
  echo "cosim_smoke = fail"
end
.endc

.end
