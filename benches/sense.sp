brasense sense core read in the read's own phase order, input from a cell's stored level

.param sig=0.05
.param side=0 vcell=0.9 plate=0 onbl=1
* The trim is forced to 4 units and to full scale (15 units) on either side, each with the offset
* that it cancels, since calibrated parts in the mismatch run reach both.
.param t3=0 t2=1 t1=0 t0=0
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/delay_chain.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/cell.spice
.include $ROOT/spice/dummy_cell.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/col_io.spice
.include $ROOT/benches/bench_parts.spice

* The trim chains have floating inner nodes, so every node is given a 1 T shunt to ground.
.option rshunt=1e12

.include $ROOT/benches/sense_column.spice

.ic v(xc0.sn)={vcell} v(xc8.sn)={vcell}

.csparam vddc={vdd}
.csparam sigc={sig}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bl) v(blb) v(se) v(se2) v(rstb) v(eq) v(wl) v(wlb) v(nbias) v(xcore.sn) vcore#branch vchain#branch
let half = vddc/2
let v90 = 0.9*vddc
let probe_low = half - 0.1
let probe_high = half + 0.1

set trip4s0 = 0
set trip4s1 = 0
foreach trimunits 4 15
if $trimunits = 4
  alterparam t3 = 0
  alterparam t2 = 1
  alterparam t1 = 0
  alterparam t0 = 0
else
  alterparam t3 = 1
  alterparam t2 = 1
  alterparam t1 = 1
  alterparam t0 = 1
end
foreach trimside 0 1
  alterparam side = $trimside

  * CELL LEVEL
  * Two short runs give the split at SE against the stored level, which is linear.
  alterparam plate = 0
  alterparam onbl = 1
  foreach probe low high
    let vprobe = probe_$probe
    alterparam vcell = $&vprobe
    reset
    tran 10p 28.8n
    let tprobe = -1
    meas tran tprobe when v(se)=half rise=2
    if tprobe < 0
      echo "no SE edge in the level probe"
      quit 1
    end
    meas tran blse find v(bl) at=tprobe
    meas tran blbse find v(blb) at=tprobe
    let probe_split = blse - blbse
    set split_$probe = "$&probe_split"
  end
  * Each run makes a new plot, so results are carried over in variables.
  let slope = ($split_high - $split_low)/(probe_high - probe_low)
  if slope < 0.05
    echo "the cell moves the bitline by less than 5 % of its level"
    quit 1
  end
  set slope = "$&slope"

  * TRIM OFFSET
  * With 3 mV either way at SE the latch is still linear at tap 1, so the zero of its output there
  * is the offset that the trim code adds. A calibrated part carries the opposite offset.
  * At full scale the search starts from the 4-unit offset scaled by the code.
  let center = ($trimunits - 4)/11*3.75*((1 - $trimside)*$trip4s0 + $trimside*$trip4s1)
  set center = "$&center"
  foreach probe 0 1
    let target = $center + (2*$probe - 1)*0.003
    let vprobe = probe_low + (target - $split_low)/$slope
    alterparam vcell = $&vprobe
    reset
    tran 10p 31.6n
    let tprobe = -1
    let tout = -1
    meas tran tprobe when v(se)=half rise=2
    meas tran tout when v(se2)=half rise=2
    if tout < tprobe
      echo "no tap 1 in the offset probe"
      quit 1
    end
    meas tran blse find v(bl) at=tprobe
    meas tran blbse find v(blb) at=tprobe
    meas tran blout find v(bl) at=tout
    meas tran blbout find v(blb) at=tout
    let probe_split = blse - blbse
    let probe_out = blout - blbout
    set at_$probe = "$&probe_split"
    set out_$probe = "$&probe_out"
  end
  let gain = -1
  let gain = ($out_1 - $out_0)/($at_1 - $at_0)
  if gain < 1
    echo "the latch does not regenerate in the offset probe"
    quit 1
  end
  let trip = $at_0 - $out_0/gain
  let offset_cancelled_mv = -trip*1e3
  echo "offset_cancelled_mv = $&offset_cancelled_mv"
  set gain = "$&gain"
  set trip = "$&trip"
  if $trimunits = 4
    set trip4s$trimside = "$trip"
  end

  * OFFSET PLATE STEP
  let vbalance = probe_low + ($trip - $split_low)/$slope
  alterparam vcell = $&vbalance
  alterparam plate = 0.3
  reset
  tran 10p 31.6n
  let tprobe = -1
  let tout = -1
  meas tran tprobe when v(se)=half rise=2
  meas tran tout when v(se2)=half rise=2
  if tout < tprobe
    echo "no tap 1 in the plate probe"
    quit 1
  end
  meas tran blse find v(bl) at=tprobe
  meas tran blbse find v(blb) at=tprobe
  meas tran blout find v(bl) at=tout
  meas tran blbout find v(blb) at=tout
  let plate_gain = -1
  let plate_gain = ((blout - blbout)/$gain - (blse - blbse) + $trip)/0.3
  if plate_gain < 0.002
    echo "the offset plates do not reach the latch"
    quit 1
  end
  let plate_step = $trip/plate_gain
  alterparam plate = $&plate_step

  foreach data 1 0
    if $data = 1
      set polarity = 1
    else
      set polarity = -1
    end
    let vset = probe_low + ($polarity*sigc - $split_low)/$slope
    set direction = $polarity
    alterparam onbl = 1
    if vset < 0.05
      * The same level above VDD/2 on a BLB cell, with the dummy on BL.
      let vset = probe_low + (sigc - $split_low)/$slope
      set direction = 1
      alterparam onbl = 0
    end
    set vset = "$&vset"

    * Two more tries correct the level where the bitline's response bends (200 mV at SE).
    repeat 3
      alterparam vcell = $vset
      reset
      tran 10p 40n
      let dsplit = $polarity*(v(bl) - v(blb))
      let tse = -1
      meas tran tse when v(se)=half rise=2
      meas tran splitse find dsplit at=tse
      if abs(splitse - sigc) < 0.03*sigc
        break
      end
      let vset = $vset + $direction*(sigc - splitse)/$slope
      set vset = "$&vset"
    end
    if $data = 1
      let high = v(bl)
      let low = v(blb)
    else
      let high = v(blb)
      let low = v(bl)
    end
    let sn = v(xcore.sn)
    let pcore = -vddc*vcore#branch
    let pchain = -vddc*vchain#branch

    * The first cycle starts from the operating point and only sets up the second, which is measured.
    foreach figure tsense trst highse highmin ttap1 splittap1 sntap1 lowtap2 lowpeak nbiasbase nbiasmin teqfall twl tsefall tse2off trstoff ecore echain
      let $figure = -1
    end

    * SPLIT AT SE
    meas tran tse when v(se)=half rise=2
    meas tran splitse find dsplit at=tse
    let split_se_mv = splitse*1e3
    echo "split_se_mv = $&split_se_mv"
    let split_error_pct = 100*abs(splitse - sigc)/sigc
    echo "split_error_pct = $&split_error_pct"

    * SENSE TIME
    meas tran tsense trig v(se) val=half rise=2 targ dsplit val=v90 td=20n rise=1
    let sense_time_ns = tsense*1e9
    echo "sense_time_ns = $&sense_time_ns"

    * DROOP BEFORE RESTORE
    meas tran trst when v(rstb)=half fall=2
    meas tran highse find high at=tse
    meas tran highmin min high from=tse to=trst
    let droop_pct = (highse - highmin)/half*100
    echo "droop_pct = $&droop_pct"

    * TAPS
    meas tran ttap1 when v(se2)=half rise=2
    meas tran splittap1 find dsplit at=ttap1
    meas tran sntap1 find sn at=ttap1
    let split_tap1_mv = splittap1*1e3
    let sn_tap1_mv = sntap1*1e3
    let tap1_ns = (ttap1 - tse)*1e9
    let tap2_ns = (trst - tse)*1e9
    echo "split_tap1_mv = $&split_tap1_mv"
    echo "sn_tap1_mv = $&sn_tap1_mv"
    echo "tap1_ns = $&tap1_ns"
    echo "tap2_ns = $&tap2_ns"
    meas tran lowtap2 find low at=trst
    let low_tap2_mv = lowtap2*1e3
    echo "low_tap2_mv = $&low_tap2_mv"

    * BIAS DIP
    let tdipend = ttap1 + 2n
    meas tran nbiasbase find v(nbias) at=ttap1
    meas tran nbiasmin min v(nbias) from=ttap1 to=tdipend
    let bias_dip_mv = (nbiasbase - nbiasmin)*1e3
    echo "bias_dip_mv = $&bias_dip_mv"

    * RESTORE RACE
    meas tran lowpeak max low from=trst to=36.9n
    let low_peak_mv = lowpeak*1e3
    echo "low_peak_mv = $&low_peak_mv"

    * PRECHARGE KICK
    * Worst of either bitline against VDD/2 from the fall of EQ to the rise of WL.
    meas tran teqfall when v(eq)=half fall=2
    let wlsum = v(wl) + v(wlb)
    meas tran twl when wlsum=half rise=1
    meas tran blmin min v(bl) from=teqfall to=twl
    meas tran blmax max v(bl) from=teqfall to=twl
    meas tran blbmin min v(blb) from=teqfall to=twl
    meas tran blbmax max v(blb) from=teqfall to=twl
    let kick_bl = max(abs(blmin - half), abs(blmax - half))
    let kick_blb = max(abs(blbmin - half), abs(blbmax - half))
    let precharge_drop_mv = max(kick_bl, kick_blb)*1e3
    echo "precharge_drop_mv = $&precharge_drop_mv"

    * RELEASE
    meas tran tsefall when v(se)=half fall=2
    meas tran tse2off when v(se2)=half fall=2
    meas tran trstoff when v(rstb)=half rise=2
    let release_ps = (max(tse2off, trstoff) - tsefall)*1e12
    echo "release_ps = $&release_ps"

    * ENERGY OVER THE SECOND CYCLE
    meas tran ecore integ pcore from=20n to=40n
    meas tran echain integ pchain from=20n to=40n
    let core_energy_fj = ecore*1e15
    let chain_energy_fj = echain*1e15
    echo "core_energy_fj = $&core_energy_fj"
    echo "chain_energy_fj = $&chain_energy_fj"

    * WAVEFORMS FOR THE DATASHEET
    wrdata sense_wave_$trimunits$trimside$data v(bl) v(blb) v(xcore.sn) v(se) v(se2) v(rstb)

    foreach figure tsense trst ttap1 teqfall twl tsefall tse2off trstoff
      if $figure < 0
        echo "measure $figure failed"
        quit 1
      end
    end
  end
end
end
.endc
.end
