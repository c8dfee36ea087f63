brasense cell signal with the trim at both full-scale ends

.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/bias.spice

.csparam vddc={vdd}

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vpp vpp 0 {vpp}
Iref vdd nbias 5u
Xbias nbias 0 bias
Vblp blp_src 0 {vdd/2}
Rblp_t blp_src vblp_t 500
Rblp_c blp_src vblp_c 500

* PHASES
Vpre pre_src 0 PULSE({vdd} 0 3n 100p 100p 14.9n 20n)
Rpre pre_src pre 200
Vprst prst_src 0 PULSE({vdd} 0 2.5n 100p 100p 15.4n 20n)
Rprst prst_src prst 200
Veq eq_src 0 PULSE({vdd} 0 2.75n 100p 100p 15.15n 20n)
Req eq_src eq 200
Vwle wle_src 0 PULSE(0 {vdd} 4n 100p 100p 11.9n 20n)
Rwle wle_src wle 200
Vdwle dwle_src 0 PULSE(0 {vdd} 4n 100p 100p 17.9n 20n)
Rdwle dwle_src dwle 200
Vse se_src 0 PULSE(0 {vdd} 8n 100p 100p 8.9n 20n)
Rse se_src se 200
Vcsl csl_src 0 PULSE(0 {vdd} 12n 100p 100p 2.9n 20n)
Rcsl csl_src csl 200

* SEQUENCE
* Cycle 1 writes a 0. Cycle 2 reads it with BL loaded by 15 Cu and writes a 1, which cycle 3
* reads. The trim then moves to BLB at 57 ns, as it would from the controller. The first cycle
* after a trim change starts from the old bank's charge, so cycle 4 only restores the 1 and is
* not measured. Cycle 5 reads the 1 with BLB loaded and writes a 0, which cycle 6 reads.
Vwe we_src 0 PWL(0 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0 92n 0 92.1n {vdd} 95n {vdd} 95.1n 0)
Rwe we_src we 200
Vdin din_src 0 PWL(0 0 17n 0 17.1n {vdd} 77n {vdd} 77.1n 0)
Rdin din_src din 200
Vsign sign_src 0 PWL(0 {vdd} 57n {vdd} 57.1n 0)
Rsign sign_src trim4 200
Rmag mag_src magnitude 200
Vmag mag_src 0 {vdd}
Vsel sel_src 0 {vdd}
Rsel sel_src sel 200
Rlow low 0 200

* SENSE CORE
XCORE bl blb pre prst eq vblp_t vblp_c se se2 rstb nbias trim4 magnitude magnitude magnitude magnitude vdd 0 sense_core
XCHAIN se se2 rstb nbias vdd 0 delay_chain

* CELL UNDER TEST AND REFERENCE
Xcell bl wl 0 cell
Xdriver sel wle wl vdd vpp 0 wl_driver
Xdummy_c blb dwl_c 0 dummy_cell
Xdummy_driver sel dwle dwl_c vdd vpp 0 wl_driver
Cwl wl 0 1f
Cdwl dwl_c 0 1f

* COLUMN LOADS
Xbl1 bl low 0 cell
Xbl2 bl low 0 cell
Xbl3 bl low 0 cell
Xbl4 bl low 0 cell
Xbl5 bl low 0 cell
Xbl6 bl low 0 cell
Xbl7 bl low 0 cell
Xdummy_t bl low 0 dummy_cell
Xblb0 blb low 0 cell
Xblb1 blb low 0 cell
Xblb2 blb low 0 cell
Xblb3 blb low 0 cell
Xblb4 blb low 0 cell
Xblb5 blb low 0 cell
Xblb6 blb low 0 cell
Xblb7 blb low 0 cell
Xio bl blb csl we din dout pre vdd 0 col_io
Cwire_bl bl 0 10f
Cwire_blb blb 0 10f
Cdout dout 0 2f

.ic v(xcell.sn)={vdd/2} v(xdummy_c.sn)={vdd/2}

.control
set num_threads=1
save v(bl) v(blb) v(dout) v(xcell.sn)
tran 10p 120n
let split = v(bl) - v(blb)

* SIGNAL AT SE
meas tran zero_bl_loaded find split at=28n
meas tran one_bl_loaded find split at=48n
meas tran one_blb_loaded find split at=88n
meas tran zero_blb_loaded find split at=108n
let one_bl_loaded_mv = 1000*one_bl_loaded
let one_blb_loaded_mv = 1000*one_blb_loaded
let zero_bl_loaded_mv = -1000*zero_bl_loaded
let zero_blb_loaded_mv = -1000*zero_blb_loaded
let signal_one_mv = min(one_bl_loaded_mv, one_blb_loaded_mv)
let signal_zero_mv = min(zero_bl_loaded_mv, zero_blb_loaded_mv)
let worst_signal_mv = min(signal_one_mv, signal_zero_mv)
echo "one_bl_loaded_mv = $&one_bl_loaded_mv"
echo "one_blb_loaded_mv = $&one_blb_loaded_mv"
echo "zero_bl_loaded_mv = $&zero_bl_loaded_mv"
echo "zero_blb_loaded_mv = $&zero_blb_loaded_mv"
echo "signal_one_mv = $&signal_one_mv"
echo "signal_zero_mv = $&signal_zero_mv"
echo "worst_signal_mv = $&worst_signal_mv"

* READ DATA
* The reads must also restore and reach DOUT, or the signal figures mean nothing.
meas tran dout_one find v(dout) at=54.9n
meas tran dout_zero find v(dout) at=114.9n
meas tran sn_one find v(xcell.sn) at=59n
meas tran sn_zero find v(xcell.sn) at=119n
let read_ok = (dout_one gt 0.8*vddc) * (dout_zero lt 0.2*vddc) * (sn_one gt 0.8*vddc) * (sn_zero lt 0.2*vddc)
echo "read_ok = $&read_ok"
.endc
.end
