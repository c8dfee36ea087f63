brasense model parameters from the read column: levels at SE, bitline capacitance, taps and kT/C

.param side=0 vcell=0.9 plate=0 onbl=1
.param t3=0 t2=1 t1=0 t0=0
.param ibl=0 iblb=0
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/delay_chain.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cell.spice
.include $ROOT/spice/dummy_cell.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/col_io.spice
.include $ROOT/benches/bench_parts.spice

.option rshunt=1e12

.include $ROOT/benches/sense_column.spice

* CHARGE INJECTION
* 1 fC into one bitline after the wordlines have settled and before SE, in a run of its own.
IBLQ 0 BL PULSE(0 {ibl} 26.5n 50p 50p 450p 100n)
IBLBQ 0 BLB PULSE(0 {iblb} 26.5n 50p 50p 450p 100n)

* NOISE INPUT
* .noise needs an input source, and its input-referred figure is not used.
VNIN NIN 0 0 ac 1
RNIN NIN 0 1k noisy=0

.ic v(xc0.sn)={vcell} v(xc8.sn)={vcell}

.csparam vddc={vdd}
.control
set num_threads=1
let half = vddc/2
let tlevel = 27.95n
let qinj = 1e-15

* NOISE DURING PRECHARGE
* The operating point at time zero has PRE and EQ on, so the bitlines sit on the precharge devices.
noise v(bl,blb) VNIN dec 20 1e3 1e12
setplot noise2
let bitline_noise_uv = onoise_total*1e6
echo "bitline_noise_uv = $&bitline_noise_uv"
setplot const
save v(bl) v(blb) v(se) v(se2) v(rstb) v(xcore.sn)

* LEVELS AT SE AND TAPS
* The cell holds VDD/2, so both bitlines sit at the reference side's level.
alterparam vcell = $&half
reset
tran 10p 33n
foreach figure tse10 tse tse2 trst
  let $figure = -1
end
meas tran tse10 when v(se)=0.1*half rise=2
meas tran tse when v(se)=half rise=2
meas tran tse2 when v(se2)=half rise=2
meas tran trst when v(rstb)=half fall=2
foreach figure tse10 tse tse2 trst
  if $figure < 20n
    echo "measure $figure failed"
    quit 1
  end
end
meas tran blse find v(bl) at=tse10
meas tran blbse find v(blb) at=tse10
meas tran snse find v(xcore.sn) at=tse10
meas tran bllevel find v(bl) at=tlevel
meas tran blblevel find v(blb) at=tlevel
let bl_se_mv = blse*1e3
let blb_se_mv = blbse*1e3
let sn_se_mv = snse*1e3
let tap1_ps = (tse2 - tse)*1e12
let tap2_ps = (trst - tse)*1e12
echo "bl_se_mv = $&bl_se_mv"
echo "blb_se_mv = $&blb_se_mv"
echo "sn_se_mv = $&sn_se_mv"
echo "tap1_ps = $&tap1_ps"
echo "tap2_ps = $&tap2_ps"
set bl_base = "$&bllevel"
set blb_base = "$&blblevel"

* BITLINE CAPACITANCE
* Each injection run is compared with the base run at the same time, so the kicks and the drift cancel.
alterparam iblb = 0
alterparam ibl = 2u
reset
tran 10p 28n
meas tran blq find v(bl) at=tlevel
meas tran blbcross find v(blb) at=tlevel
let bl_from_bl_mv = (blq - $bl_base)*1e3
let blb_from_bl_mv = (blbcross - $blb_base)*1e3
echo "bl_from_bl_mv = $&bl_from_bl_mv"
echo "blb_from_bl_mv = $&blb_from_bl_mv"
let dv = blq - $bl_base
if dv < 1m
  echo "the injection into BL moved it by less than 1 mV"
  quit 1
end
let c_bl_ff = qinj/dv*1e15
echo "c_bl_ff = $&c_bl_ff"
alterparam ibl = 0
alterparam iblb = 2u
reset
tran 10p 28n
meas tran blbq find v(blb) at=tlevel
meas tran blcross find v(bl) at=tlevel
let blb_from_blb_mv = (blbq - $blb_base)*1e3
let bl_from_blb_mv = (blcross - $bl_base)*1e3
echo "blb_from_blb_mv = $&blb_from_blb_mv"
echo "bl_from_blb_mv = $&bl_from_blb_mv"
let dv = blbq - $blb_base
if dv < 1m
  echo "the injection into BLB moved it by less than 1 mV"
  quit 1
end
let c_blb_ff = qinj/dv*1e15
echo "c_blb_ff = $&c_blb_ff"

* ONE TRIM UNIT
* The same injection on the trimmed side with one unit connected instead of four.
alterparam ibl = 0
alterparam iblb = 0
alterparam t2 = 0
alterparam t0 = 1
reset
tran 10p 28n
meas tran bl1 find v(bl) at=tlevel
meas tran blb1 find v(blb) at=tlevel
set bl_one = "$&bl1"
set blb_one = "$&blb1"
alterparam ibl = 2u
reset
tran 10p 28n
meas tran bl1q find v(bl) at=tlevel
let dv = bl1q - $bl_one
let c_bl_one_ff = qinj/dv*1e15
echo "c_bl_one_ff = $&c_bl_one_ff"
alterparam ibl = 0
alterparam iblb = 2u
reset
tran 10p 28n
meas tran blb1q find v(blb) at=tlevel
let dv = blb1q - $blb_one
let c_blb_one_ff = qinj/dv*1e15
echo "c_blb_one_ff = $&c_blb_one_ff"
.endc
.end
