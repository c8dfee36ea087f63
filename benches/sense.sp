brasense sense core read in the read's own phase order, input from a cell's stored level

.param sig=0.05
.param side=0 vcell=0.9 plate=0 onbl=1
* Largest trim magnitude that calibration gave over the mismatch run (4 units), forced on either side.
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

* SUPPLIES
VCORE VCORES 0 {vdd}
RCORE VCORES VDD 0.5
VCHAIN VCHAINS 0 {vdd}
RCHAIN VCHAINS VDDT 0.5
VIO VDDIO 0 {vdd}
VWL VDDWL 0 {vdd}
VVPP VPP 0 {vpp}
VPH VPH 0 {vdd}
VREF VDDR 0 {vdd}
IREF VDDR NBIAS 10u
XBIAS NBIAS 0 bias
VBLP VBLPS 0 {vdd/2}
RBLPT VBLPS VBLP_T 50
RBLPC VBLPS VBLP_C 50

* PHASES
* Inverted sources and one inverter a phase, as in the read bench.
VPREB PREB_SRC 0 PULSE(0 {vdd} 3n 100p 100p 14.9n 20n)
VEQB EQB_SRC 0 PULSE(0 {vdd} 3.5n 100p 100p 14.4n 20n)
VWLEB WLEB_SRC 0 PULSE({vdd} 0 4n 100p 100p 11.9n 20n)
VDWLEB DWLEB_SRC 0 PULSE({vdd} 0 4n 100p 100p 17.9n 20n)
VSEB SEB_SRC 0 PULSE({vdd} 0 8n 100p 100p 8.9n 20n)
RPREB PREB_SRC PREB 200
REQB EQB_SRC EQB 200
RWLEB WLEB_SRC WLEB 200
RDWLEB DWLEB_SRC DWLEB 200
RSEB SEB_SRC SEB 200
* PRE and EQ drive the drawn core's long bus tracks, so their last stage is the wide inverter.
XIPRE PREB PRE VPH 0 bench_inv_wide
XIEQ EQB EQ VPH 0 bench_inv_wide
XIWLE WLEB WLE VPH 0 bench_inv
XIDWLE DWLEB DWLE VPH 0 bench_inv
XISE SEB SE VPH 0 bench_inv

* TRIM
VT4 T4S 0 {side*vdd}
RT4 T4S TRIM4 1k
VT3 T3S 0 {t3*vdd}
RT3 T3S TRIM3 1k
VT2 T2S 0 {t2*vdd}
RT2 T2S TRIM2 1k
VT1 T1S 0 {t1*vdd}
RT1 T1S TRIM1 1k
VT0 T0S 0 {t0*vdd}
RT0 T0S TRIM0 1k

* OFFSET PLATES
* A calibrated part carries the latch offset that its trim code cancels. Two 1 fF plates step in
* opposite directions just after SE, which puts that offset on the latch's input without moving
* the split at SE.
VPLT PLTS 0 PWL(0 0 28.26n 0 28.3n {plate/2})
VPLB PLBS 0 PWL(0 0 28.26n 0 28.3n {-plate/2})
RPLT PLTS PLT 200
RPLB PLBS PLB 200
CPLT BL PLT 1f
CPLB BLB PLB 1f

* WORDLINES
* The cell under test opens in the second cycle only, so it still holds its set level there.
* The dummy on the other bitline opens in both, and the first cycle sets its node from the equalized
* bitline. The cell sits on BL, or on BLB for a 0 beyond what a level above 0 V can give.
VROW ROWS 0 PWL(0 0 21n 0 21.1n {vdd*onbl})
RROW ROWS ROW 200
VROWB ROWBS 0 PWL(0 0 21n 0 21.1n {vdd*(1-onbl)})
RROWB ROWBS ROWB 200
VDSEL DSELS 0 {vdd*onbl}
RDSEL DSELS DSEL 200
VDSELT DSELTS 0 {vdd*(1-onbl)}
RDSELT DSELTS DSELT 200
XWROW ROW WLE WL VDDWL VPP 0 wl_driver
XWROWB ROWB WLE WLB VDDWL VPP 0 wl_driver
XWDUM DSEL DWLE DWL VDDWL VPP 0 wl_driver
XWDUMT DSELT DWLE DWLT VDDWL VPP 0 wl_driver
RWLOFF WLOFF 0 200
RIOLOW IOLOW 0 200

* DEVICE UNDER TEST
XCORE BL BLB PRE EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sense_core
XCHAIN SE SE2 RSTB NBIAS VDDT 0 delay_chain

* BL LOAD
XC0 BL WL 0 cell
XC1 BL WLOFF 0 cell
XC2 BL WLOFF 0 cell
XC3 BL WLOFF 0 cell
XC4 BL WLOFF 0 cell
XC5 BL WLOFF 0 cell
XC6 BL WLOFF 0 cell
XC7 BL WLOFF 0 cell
XDT BL DWLT 0 dummy_cell
CWBL BL 0 10f
CWWL WL 0 1f

* BLB LOAD
XC8 BLB WLB 0 cell
XC9 BLB WLOFF 0 cell
XC10 BLB WLOFF 0 cell
XC11 BLB WLOFF 0 cell
XC12 BLB WLOFF 0 cell
XC13 BLB WLOFF 0 cell
XC14 BLB WLOFF 0 cell
XC15 BLB WLOFF 0 cell
XDC BLB DWL 0 dummy_cell
CWBLB BLB 0 10f
CWWLB WLB 0 1f
CWDWL DWL 0 1f
CWDWLT DWLT 0 1f

* COLUMN IO
XIO BL BLB IOLOW IOLOW IOLOW DOUT PRE VDDIO 0 col_io

.ic v(xc0.sn)={vcell} v(xc8.sn)={vcell}

.csparam vddc={vdd}
.csparam sigc={sig}
.control
set num_threads=1
save v(bl) v(blb) v(se) v(se2) v(rstb) v(eq) v(wl) v(wlb) v(nbias) v(xcore.sn) vcore#branch vchain#branch
let half = vddc/2
let v90 = 0.9*vddc
let probe_low = half - 0.1
let probe_high = half + 0.1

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
  foreach probe 0 1
    let target = (2*$probe - 1)*0.003
    let vprobe = probe_low + (target - $split_low)/$slope
    alterparam vcell = $&vprobe
    reset
    tran 10p 30.2n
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

  * OFFSET PLATE STEP
  let vbalance = probe_low + ($trip - $split_low)/$slope
  alterparam vcell = $&vbalance
  alterparam plate = 0.3
  reset
  tran 10p 30.2n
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

    foreach figure tsense trst ttap1 teqfall twl tsefall tse2off trstoff
      if $figure < 0
        echo "measure $figure failed"
        quit 1
      end
    end
  end
end
.endc
.end
