brasense model parameters from the sense blocks: latch and restore laws, leg currents, SN charge sharing

.param vcm=0.9 snstart=0.4 biason=0
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/sa_latch.spice
.include $ROOT/spice/sa_drive.spice
.include $ROOT/spice/sa_restore.spice
.include $ROOT/spice/bias.spice
.include $ROOT/benches/bench_parts.spice

.option rshunt=1e12

* SUPPLY
VDD VDD 0 {vdd}

* LATCH SIDE
* Side A of the latch on its own, every terminal on a source: drain BLL, gate BLBL, source SNL.
XLATCH BLL BLBL SNL 0 sa_latch
VBLL BLL 0 {vcm}
VBLBL BLBL 0 {vcm}
VSNL SNL 0 0

* LATCH NOISE
* The latch balanced on its own I1 leg, each bitline on a source, side A's drain current read
* through a noiseless 1 ohm resistor. The input is side A's gate, so the input-referred noise is the
* pair's differential noise.
XLATCHN BLN BLBN SNN 0 sa_latch
IREFN VDD NBN 5u
XBIASN NBN 0 bias
XDRIVEN SNN NBN VDD 0 0 VDD 0 sa_drive
VBLN BLNS 0 {vcm}
RBLN BLNS BLN 1 noisy=0
VBLBN BLBN 0 {vcm} ac 1

* DRIVE LEGS
* The drawn core's legs, measured where the latch carries their whole current from the bitlines.
* Both bitlines sit at VDD, so SN stays high and the legs stay saturated.
XCOREI BLI BLI PREI PREI PREI VBI VBI VDD SE2I VDD NBI TI TI TI TI TI VDD 0 sense_core
VBLI BLI 0 {vdd}
VPREI PREI 0 0
VBI VBI 0 {vdd/2}
VTI TI 0 0
IREFI VDD NBI 5u
XBIASI NBI 0 bias
VSE2I SE2I 0 PWL(0 0 1.5n 0 1.6n {vdd})

* LEG LAW
* Each leg's schematic with SN on a source, for the level where it leaves saturation.
IREFD VDD NBD 5u
XBIASD NBD 0 bias
XDRIVE SND NBD VDD 0 0 VDD 0 sa_drive
VSND SND 0 0
XDRIVE2 SND2 NBD 0 VDD 0 VDD 0 sa_drive
VSND2 SND2 0 0

* RESTORE SIDE
* The high side's PMOS: drain BLR, gate BLBR, source SP through the rail switch.
XRESTORE BLR BLBR SPR 0 VDD sa_restore
VBLR BLR 0 {vdd}
VBLBR BLBR 0 0

* CHARGE SHARING AT SN
* The drawn core with both bitlines at 0 V, so the latch stays off and SN keeps the level set by .ic.
* D1 and D2 start at VSS, as on the running mirror in a read. For the jumps NBIAS is held at 0 V, so
* no leg discharges SN between the edges.
XCORE BLJ BLJ PREJ PREJ PREJ VBJ VBJ SEJ SE2J RSTBJ NBJ TJ TJ TJ TJ TJ VDD 0 sense_core
VBLJ BLJ 0 0
VPREJ PREJ 0 0
VBJ VBJ 0 {vdd/2}
VTJ TJ 0 0
VRSTBJ RSTBJ 0 {vdd}
IREFJ VDD NBJS 5u
XBIASJ NBJS 0 bias
VNBJ NBJC 0 0
RNBJS NBJS NBJ {1/(1e-9 + biason)}
RNBJC NBJC NBJ {1/(1e-9 + 1 - biason)}
VSEJB SEJB_SRC 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
RSEJB SEJB_SRC SEJB 200
XISEJ SEJB SEJ VDD 0 bench_inv
VSE2JB SE2JB_SRC 0 PWL(0 {vdd} 1.8n {vdd} 1.9n {vdd*biason})
RSE2JB SE2JB_SRC SE2JB 200
XISE2J SE2JB SE2J VDD 0 bench_inv

* The inner drive nodes are named as in the drawn core; the bench renames them for the schematic.
.ic v(xcore.sn)={snstart} v(xcore.xdrive_d1)=0 v(xcore.xdrive_d2)=0

.csparam vddc={vdd}
.csparam vcmc={vcm}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LATCH SWEEPS
* Source swept under four gate and drain settings around the read's common mode.
let sweep_end = vcmc
dc VSNL 0 $&sweep_end 5m
wrdata latch_gate0_drain0.txt -vbll#branch
alter VBLL dc = vcmc - 0.3
dc VSNL 0 $&sweep_end 5m
wrdata latch_gate0_drain-300.txt -vbll#branch
alter VBLL dc = vcmc
alter VBLBL dc = vcmc + 0.1
dc VSNL 0 $&sweep_end 5m
wrdata latch_gate100_drain0.txt -vbll#branch
alter VBLBL dc = vcmc - 0.1
dc VSNL 0 $&sweep_end 5m
wrdata latch_gate-100_drain0.txt -vbll#branch
alter VBLBL dc = vcmc

* RESTORE SWEEPS
* The high side's drain swept at three gate levels: fully on, and the low side's view as SP rises.
dc VBLR 0 $&vddc 10m
wrdata restore_gate0.txt vblr#branch
alter VBLBR dc = 0.3*vddc
dc VBLR 0 $&vddc 10m
wrdata restore_gate30.txt vblr#branch
alter VBLBR dc = 0.55*vddc
dc VBLR 0 $&vddc 10m
wrdata restore_gate55.txt vblr#branch
alter VBLBR dc = 0

* LATCH NOISE AT 100 MHZ
* Above the flicker corner and far below the 1 ohm pole, so the spectrum is flat there.
noise v(bln,blns) VBLBN lin 1 100Meg 100Meg
let latch_noise_nv = inoise_spectrum*1e9
let pair_gm_us = onoise_spectrum/inoise_spectrum*1e6
echo "latch_noise_nv = $&latch_noise_nv"
echo "pair_gm_us = $&pair_gm_us"

* LEG LAW
dc VSND 0 0.6 10m
wrdata leg_i1.txt -vsnd#branch
dc VSND2 0 0.6 10m
wrdata leg_i2.txt -vsnd2#branch

* LEG CURRENTS
* The bitline source carries I1, and I1 + I2 once SE2 has risen.
tran 10p 3n
meas tran ibl1 find vbli#branch at=1.4n
meas tran ibl12 find vbli#branch at=2.9n
let i1_ua = -ibl1*1e6
let i2_ua = -(ibl12 - ibl1)*1e6
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"

* SN JUMPS
* SE at 1 ns and SE2 at 1.8 ns, from two starting levels that put SN near its tap 1 level after SE.
alterparam biason = 0
foreach start 0 1
  let level = 0.75 - 0.25*$start
  alterparam snstart = $&level
  reset
  tran 5p 2.6n
  meas tran before find v(xcore.sn) at=0.95n
  meas tran middle find v(xcore.sn) at=1.75n
  meas tran after find v(xcore.sn) at=2.55n
  echo "jump_before_$start = $&before"
  echo "jump_middle_$start = $&middle"
  echo "jump_after_$start = $&after"
end

* SN CAPACITANCE WITH D1
* With the bias block on and SN started high, SN falls at I1 over the capacitance of SN and D1
* once the charge sharing has settled.
alterparam biason = 1
let level = vddc
alterparam snstart = $&level
reset
tran 5p 1.8n
let tse = -1
meas tran tse when v(sej)=vddc/2 rise=1
if tse < 0
  echo "no SE edge in the capacitance run"
  quit 1
end
let tearly = tse + 250p
let tlate = tse + 400p
meas tran snearly find v(xcore.sn) at=tearly
meas tran snlate find v(xcore.sn) at=tlate
let sn_slope_mv_per_ns = (snearly - snlate)/(tlate - tearly)*1e-6
echo "sn_slope_mv_per_ns = $&sn_slope_mv_per_ns"
let sn_slope_level_mv = snlate*1e3
echo "sn_slope_level_mv = $&sn_slope_level_mv"
.endc
.end
