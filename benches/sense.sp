* sense core read transient with split precharge and the column's own bitline loads

.param sig=0.05
.param t4=0 t3=0 t2=0 t1=0 t0=0
.include $ROOT/spice/sense_core.spice
.include $ROOT/spice/delay_chain.spice
.include $ROOT/spice/cell.spice
.include $ROOT/spice/dummy_cell.spice
.include $ROOT/spice/col_io.spice

* The trim chains have floating inner nodes, so every node is given a 1 T shunt to ground.
.option rshunt=1e12

* SUPPLIES
VCORE VCORES 0 {vdd}
RCORE VCORES VDD 0.5
VCHAIN VCHAINS 0 {vdd}
RCHAIN VCHAINS VDDT 0.5
VIO VDDIO 0 {vdd}
VREF VDDR 0 {vdd}
IREF VDDR IREF 10u

* PRECHARGE RAILS
VBT VBTS 0 {vdd/2+sig/2}
RBT VBTS VBLP_T 500
VBC VBCS 0 {vdd/2-sig/2}
RBC VBCS VBLP_C 500

* CONTROLS
VPRE PRES 0 PULSE({vdd} 0 3n 100p 100p 14.9n 20n)
RPRE PRES PRE 200
* EQ closes for the first 3 ns of each precharge, as in a read, and opens 2 ns before PRE so the split rails set the input.
VEQ EQS 0 PULSE(0 {vdd} 18n 100p 100p 2.9n 20n)
REQ EQS EQ 200
VSE SES 0 PULSE(0 {vdd} 8n 100p 100p 8.9n 20n)
RSE SES SE 200
VT4 T4S 0 {t4*vdd}
RT4 T4S TRIM4 1k
VT3 T3S 0 {t3*vdd}
RT3 T3S TRIM3 1k
VT2 T2S 0 {t2*vdd}
RT2 T2S TRIM2 1k
VT1 T1S 0 {t1*vdd}
RT1 T1S TRIM1 1k
VT0 T0S 0 {t0*vdd}
RT0 T0S TRIM0 1k

* WORDLINES
* The open cell and dummy stay on from the start, so their nodes follow the precharge and add a read's load.
VWLON WLONS 0 {vpp}
RWLON WLONS WLON 200
RDWLON WLONS DWLON 200
VWLOFF WLOFFS 0 0
RWLOFF WLOFFS WLOFF 200
VIOLOW IOLOWS 0 0
RIOLOW IOLOWS IOLOW 200

* DEVICE UNDER TEST
XCORE BL BLB PRE EQ VBLP_T VBLP_C SE SE2 RSTB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sense_core
XCHAIN SE SE2 RSTB IREF VDDT 0 delay_chain

* BL LOAD
XC0 BL WLON 0 cell
XC1 BL WLOFF 0 cell
XC2 BL WLOFF 0 cell
XC3 BL WLOFF 0 cell
XC4 BL WLOFF 0 cell
XC5 BL WLOFF 0 cell
XC6 BL WLOFF 0 cell
XC7 BL WLOFF 0 cell
XDT BL WLOFF 0 dummy_cell
CWBL BL 0 10f

* BLB LOAD
XC8 BLB WLOFF 0 cell
XC9 BLB WLOFF 0 cell
XC10 BLB WLOFF 0 cell
XC11 BLB WLOFF 0 cell
XC12 BLB WLOFF 0 cell
XC13 BLB WLOFF 0 cell
XC14 BLB WLOFF 0 cell
XC15 BLB WLOFF 0 cell
XDC BLB DWLON 0 dummy_cell
CWBLB BLB 0 10f

* COLUMN IO
XIO BL BLB IOLOW IOLOW IOLOW DOUT PRE VDDIO 0 col_io

.csparam vddc={vdd}
.control
set num_threads=1
save v(bl) v(blb) v(se) v(se2) v(rstb) v(iref) v(xcore.sn) vcore#branch vchain#branch
tran 5p 40n
let half = vddc/2
let v90 = 0.9*vddc
let split = v(bl)-v(blb)
let sn = v(xcore.sn)
let pcore = -vddc*vcore#branch
let pchain = -vddc*vchain#branch

* The first cycle starts from the operating point and only sets up the second, which is measured.

* SENSE TIME
meas tran tse when v(se)=half rise=2
meas tran tsense trig v(se) val=half rise=2 targ split val=v90 rise=2
let sense_time_ns = tsense*1e9
echo "sense_time_ns = $&sense_time_ns"

* DROOP BEFORE RESTORE
meas tran trst when v(rstb)=half fall=2
meas tran blstart find v(bl) at=tse
meas tran splitse find split at=tse
let split_se_mv = splitse*1e3
echo "split_se_mv = $&split_se_mv"
meas tran blmin min v(bl) from=tse to=trst
let droop_pct = (blstart-blmin)/half*100
echo "droop_pct = $&droop_pct"

* TAPS
meas tran ttap1 when v(se2)=half rise=2
meas tran splittap1 find split at=ttap1
meas tran sntap1 find sn at=ttap1
let split_tap1_mv = splittap1*1e3
let sn_tap1_mv = sntap1*1e3
let tap1_ns = (ttap1-tse)*1e9
let tap2_ns = (trst-tse)*1e9
echo "split_tap1_mv = $&split_tap1_mv"
echo "sn_tap1_mv = $&sn_tap1_mv"
echo "tap1_ns = $&tap1_ns"
echo "tap2_ns = $&tap2_ns"
meas tran blbtap2 find v(blb) at=trst
let low_tap2_mv = blbtap2*1e3
echo "low_tap2_mv = $&low_tap2_mv"

* BIAS DIP
let tdipend = ttap1+2e-9
meas tran ibase find v(iref) at=ttap1
meas tran imin min v(iref) from=ttap1 to=tdipend
let bias_dip_mv = (ibase-imin)*1e3
echo "bias_dip_mv = $&bias_dip_mv"

* RESTORE RACE
meas tran lowpeak max v(blb) from=trst to=36.9n
let low_peak_mv = lowpeak*1e3
echo "low_peak_mv = $&low_peak_mv"

* RELEASE
meas tran tsefall when v(se)=half fall=2
meas tran tse2off when v(se2)=half fall=2
meas tran trstoff when v(rstb)=half rise=2
let release_ps = (max(tse2off,trstoff)-tsefall)*1e12
echo "release_ps = $&release_ps"

* ENERGY OVER THE SECOND CYCLE
meas tran ecore integ pcore from=20n to=40n
meas tran echain integ pchain from=20n to=40n
let core_energy_fj = ecore*1e15
let chain_energy_fj = echain*1e15
echo "core_energy_fj = $&core_energy_fj"
echo "chain_energy_fj = $&chain_energy_fj"
.endc
.end
