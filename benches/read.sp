brasense read bench: calibration from a supply ramp, checkerboard written and read twice

.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/brasense_column.spice
.include $ROOT/spice/bias.spice
.include $ROOT/benches/bench_parts.spice
.csparam vddc={vdd}

* SUPPLIES
* Every block has its own source so that the read energy can be split by block.
VDDWL VDDWL 0 PWL(0 0 20n {vdd})
VVPP VPP 0 PWL(0 0 20n {vpp})
VDDSA VDDSA 0 PWL(0 0 20n {vdd})
VDDTC VDDTC 0 PWL(0 0 20n {vdd})
VDDIO VDDIO 0 PWL(0 0 20n {vdd})
VBLPT VBLPT_SRC 0 PWL(0 0 20n {vdd/2})
RBLPT VBLPT_SRC VBLP_T 50
VBLPC VBLPC_SRC 0 PWL(0 0 20n {vdd/2})
RBLPC VBLPC_SRC VBLP_C 50
VPH VPH 0 PWL(0 0 20n {vdd})
VLOG VLOG 0 PWL(0 0 20n {vdd})
VBIAS VBIAS 0 PWL(0 0 20n {vdd})
IREF VBIAS NBIAS PWL(0 0 20n 5u)
* One bias block serves a macro's 16 columns.
XBIAS NBIAS 0 bias

* PHASES
* The sources stand for the timing generator's next-to-last stage and give each phase inverted.
* Its last stage is one inverter a phase on the metered phase rail.
VPREB PREB_SRC 0 PULSE(0 {vdd} 3n 100p 100p 14.9n 20n)
VEQB EQB_SRC 0 PULSE(0 {vdd} 2.75n 100p 100p 15.15n 20n)
VWLEB WLEB_SRC 0 PULSE({vdd} 0 4n 100p 100p 11.9n 20n)
VDWLEB DWLEB_SRC 0 PULSE({vdd} 0 4n 100p 100p 17.9n 20n)
VSEB SEB_SRC 0 PULSE({vdd} 0 8n 100p 100p 8.9n 20n)
VPRSTB PRSTB_SRC 0 PULSE(0 {vdd} 2.5n 100p 100p 15.4n 20n)
VCSLB CSLB_SRC 0 PULSE({vdd} 0 12n 100p 100p 2.9n 20n)
VWEPB WEPB_SRC 0 PULSE({vdd} 0 12n 100p 100p 2.9n 20n)
RPREB PREB_SRC PREB 200
REQB EQB_SRC EQB 200
RWLEB WLEB_SRC WLEB 200
RDWLEB DWLEB_SRC DWLEB 200
RSEB SEB_SRC SEB 200
RPRSTB PRSTB_SRC PRSTB 200
RCSLB CSLB_SRC CSLB 200
RWEPB WEPB_SRC WEPB 200
* The node is not named EQ, which ngspice's expressions take as an operator.
XIPRE PREB PRE VPH 0 bench_inv
XIEQ EQB EQUALIZE VPH 0 bench_inv
XIWLE WLEB WLE VPH 0 bench_inv
XIDWLE DWLEB DWLE VPH 0 bench_inv
XISE SEB SE VPH 0 bench_inv
XIPRST PRSTB PRST VPH 0 bench_inv
XICSL CSLB CSL VPH 0 bench_inv
* WE opens on write cycles only.
XIWE WEPB WRITEB WE VPH 0 bench_nor2

* CONTROLLER CLOCK AND RESET
VCLK CLK 0 PULSE(0 {vdd} 17n 100p 100p 4.9n 20n)
VRSTN RSTN 0 PWL(0 0 60n 0 60.1n {vdd})

* CONTROLLER AND SEQUENCER
ATOPIN [CLK RSTN DOUT] [dclk drstn dsa] bench_adc
ATOP [dclk drstn dsa]
+ [drow15 drow14 drow13 drow12 drow11 drow10 drow9 drow8 drow7 drow6 drow5 drow4 drow3 drow2 drow1 drow0
+  ddselt ddselc dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddin dwrite dread dblhigh dcal dseqdone
+  dc5 dc4 dc3 dc2 dc1 dc0 dran] null read_top
.model read_top d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/read_top.vvp"] delay=10p
* The selects leave the select latch inverted, so their last stage is one minimum inverter.
ATOPSEL [drow0 drow1 drow2 drow3 drow4 drow5 drow6 drow7 drow8 drow9 drow10 drow11 drow12 drow13 drow14 drow15
+  ddselt ddselc ddin]
+ [QROW0 QROW1 QROW2 QROW3 QROW4 QROW5 QROW6 QROW7 QROW8 QROW9 QROW10 QROW11 QROW12 QROW13 QROW14 QROW15
+  QDSELT QDSELC QDIN] bench_dac_inverted
ATOPOUT [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dwrite] [QTRIM4 QTRIM3 QTRIM2 QTRIM1 QTRIM0 QWRITE] bench_dac
ASTATUS [dread dblhigh dcal dseqdone dc5 dc4 dc3 dc2 dc1 dc0 dran]
+ [READ BLHIGH CALDONE SEQDONE C5 C4 C3 C2 C1 C0 RAN] bench_dac

* CONTROLLER OUTPUTS THROUGH GATES
XBROW0 QROW0 ROW0 VLOG 0 bench_inv
XBROW1 QROW1 ROW1 VLOG 0 bench_inv
XBROW2 QROW2 ROW2 VLOG 0 bench_inv
XBROW3 QROW3 ROW3 VLOG 0 bench_inv
XBROW4 QROW4 ROW4 VLOG 0 bench_inv
XBROW5 QROW5 ROW5 VLOG 0 bench_inv
XBROW6 QROW6 ROW6 VLOG 0 bench_inv
XBROW7 QROW7 ROW7 VLOG 0 bench_inv
XBROW8 QROW8 ROW8 VLOG 0 bench_inv
XBROW9 QROW9 ROW9 VLOG 0 bench_inv
XBROW10 QROW10 ROW10 VLOG 0 bench_inv
XBROW11 QROW11 ROW11 VLOG 0 bench_inv
XBROW12 QROW12 ROW12 VLOG 0 bench_inv
XBROW13 QROW13 ROW13 VLOG 0 bench_inv
XBROW14 QROW14 ROW14 VLOG 0 bench_inv
XBROW15 QROW15 ROW15 VLOG 0 bench_inv
XBDSELT QDSELT DSEL_T VLOG 0 bench_inv
XBDSELC QDSELC DSEL_C VLOG 0 bench_inv
XBTRIM4 QTRIM4 TRIM4 VLOG 0 bench_buffer
XBTRIM3 QTRIM3 TRIM3 VLOG 0 bench_buffer
XBTRIM2 QTRIM2 TRIM2 VLOG 0 bench_buffer
XBTRIM1 QTRIM1 TRIM1 VLOG 0 bench_buffer
XBTRIM0 QTRIM0 TRIM0 VLOG 0 bench_buffer
XBDIN QDIN DIN VLOG 0 bench_inv
XBWRITE QWRITE WRITEB VLOG 0 bench_inv

* COLUMN
XCOL VDDWL VPP VDDSA VDDTC VDDIO 0 VBLP_T VBLP_C NBIAS PRE PRST EQUALIZE WLE DWLE SE CSL WE DIN DOUT
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ DSEL_T DSEL_C TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 brasense_column
* DOUT drives the next stage of a macro's data path.
XBDOUT DOUT DOUT_BUF VLOG 0 bench_buffer

.control
set num_threads=1
save v(xcol.bl) v(xcol.blb) v(read) v(blhigh) v(caldone) v(seqdone) v(ran) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(pre) v(equalize) v(xcol.rstb) v(se) v(xcol.se2) v(csl)
+ v(xcol.wl0) v(xcol.wl1) v(xcol.wl2) v(xcol.wl3) v(xcol.wl4) v(xcol.wl5) v(xcol.wl6) v(xcol.wl7) v(xcol.wl8) v(xcol.wl9) v(xcol.wl10) v(xcol.wl11) v(xcol.wl12) v(xcol.wl13) v(xcol.wl14) v(xcol.wl15)
+ v(vddwl) v(vpp) v(vddsa) v(vddtc) v(vddio) v(vblpt_src) v(vblpc_src) v(vph) v(vlog) v(vbias)
+ i(vddwl) i(vvpp) i(vddsa) i(vddtc) i(vddio) i(vblpt) i(vblpc) i(vph) i(vlog) i(vbias)
tran 100p 1200n

* STATUS BITS AT THE END
let half = vddc/2
foreach bit ran caldone seqdone c5 c4 c3 c2 c1 c0
  let b_$bit = -1
  meas tran b_$bit find v($bit) at=1199n
end
let cosim_ran = b_ran gt half
let cal_done = b_caldone gt half
let seq_done = b_seqdone gt half
let correct_bits = 32*(b_c5 gt half) + 16*(b_c4 gt half) + 8*(b_c3 gt half) + 4*(b_c2 gt half) + 2*(b_c1 gt half) + (b_c0 gt half)
echo "cosim_ran = $&cosim_ran"
echo "cal_done = $&cal_done"
echo "seq_done = $&seq_done"
echo "correct_bits = $&correct_bits"

* WAVEFORMS FOR THE MEASUREMENT SCRIPT
let p_wl = -v(vddwl)*i(vddwl)
let p_vpp = -v(vpp)*i(vvpp)
let p_sa = -v(vddsa)*i(vddsa)
let p_tc = -v(vddtc)*i(vddtc)
let p_io = -v(vddio)*i(vddio)
let p_blpt = -v(vblpt_src)*i(vblpt)
let p_blpc = -v(vblpc_src)*i(vblpc)
let p_ph = -v(vph)*i(vph)
let p_log = -v(vlog)*i(vlog)
let p_bias = -v(vbias)*i(vbias)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
let read = v(read)
let bl_high = v(blhigh)
let pre = v(pre)
let equalize = v(equalize)
* One wordline at a time is open, so the sum shows when the selected one rises.
let wl = v(xcol.wl0) + v(xcol.wl1) + v(xcol.wl2) + v(xcol.wl3) + v(xcol.wl4) + v(xcol.wl5) + v(xcol.wl6) + v(xcol.wl7) + v(xcol.wl8) + v(xcol.wl9) + v(xcol.wl10) + v(xcol.wl11) + v(xcol.wl12) + v(xcol.wl13) + v(xcol.wl14) + v(xcol.wl15)
let rstb = v(xcol.rstb)
let se = v(se)
let se2 = v(xcol.se2)
let csl = v(csl)
set wr_singlescale
set wr_vecnames
wrdata read_wave.txt bl blb read bl_high pre equalize wl rstb se se2 csl p_wl p_vpp p_sa p_tc p_io p_blpt p_blpc p_ph p_log p_bias
.endc
.end
