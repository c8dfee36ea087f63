brasense write over a restored latch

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
Vwe we_src 0 PULSE(0 {vdd} 12n 100p 100p 2.9n 20n)
Rwe we_src we 200

* DATA
* A 1 is written over the restored 0 in the first cycle, and a 0 over the restored 1 in the second.
Vdin din_src 0 PWL(0 {vdd} 17n {vdd} 17.1n 0)
Rdin din_src din 200
Vsel sel_src 0 {vdd}
Rsel sel_src sel 200
Rlow low 0 200

* SENSE CORE
XCORE bl blb pre prst eq vblp_t vblp_c se se2 rstb nbias low low low low low vdd 0 sense_core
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

.ic v(xcell.sn)=0 v(xdummy_c.sn)={vdd/2}

.control
set num_threads=1
save v(bl) v(blb) v(csl) v(xcell.sn)
tran 10p 40n
let split = v(bl) - v(blb)
let half = vddc/2

* RESTORED BEFORE THE WRITE
meas tran split_one find split at=11.9n
meas tran split_zero find split at=31.9n

* FLIP
meas tran t_csl_one when v(csl)=half rise=1
meas tran t_csl_zero when v(csl)=half rise=2
meas tran t_flip_one when split=0 rise=1 from=12n to=15n
meas tran t_flip_zero when split=0 fall=1 from=32n to=35n
let write_one_flip_ns = 1e9*(t_flip_one - t_csl_one)
let write_zero_flip_ns = 1e9*(t_flip_zero - t_csl_zero)
let write_flip_ns = max(write_one_flip_ns, write_zero_flip_ns)
echo "write_one_flip_ns = $&write_one_flip_ns"
echo "write_zero_flip_ns = $&write_zero_flip_ns"
echo "write_flip_ns = $&write_flip_ns"

* STORED AFTER WORDLINE CLOSE
meas tran sn_one find v(xcell.sn) at=19n
meas tran sn_zero find v(xcell.sn) at=39n
let write_ok = (split_one lt -0.8*vddc) * (split_zero gt 0.8*vddc) * (write_one_flip_ns lt 3) * (write_zero_flip_ns lt 3) * (sn_one gt 0.8*vddc) * (sn_zero lt 0.2*vddc)
echo "write_ok = $&write_ok"
let stored_one_mv = 1000*sn_one
let stored_zero_mv = 1000*sn_zero
echo "stored_one_mv = $&stored_one_mv"
echo "stored_zero_mv = $&stored_zero_mv"
.endc
.end
