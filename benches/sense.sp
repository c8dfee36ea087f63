* sense core read transient with split precharge

.param sig=0.05
.param t4=0 t3=0 t2=0 t1=0 t0=0
.include $ROOT/spice/sense_core.spice

* The trim chains have floating inner nodes, so every node is given a 1 T shunt to ground.
.option rshunt=1e12

* SUPPLY AND BIAS
VDD VDDS 0 {vdd}
RDD VDDS VDD 0.5
IREF VDD IREF 10u

* PRECHARGE RAILS
VBT VBTS 0 {vdd/2+sig/2}
RBT VBTS VBLP_T 500
VBC VBCS 0 {vdd/2-sig/2}
RBC VBCS VBLP_C 500

* CONTROLS
VPRE PRES 0 PULSE({vdd} 0 3n 100p 100p 14.9n 40n)
RPRE PRES PRE 200
VEQ EQ_S 0 0
REQ EQ_S EQ 200
VSE SES 0 PULSE(0 {vdd} 8n 100p 100p 8.9n 40n)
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

* DEVICE UNDER TEST
XCORE BL BLB PRE EQ VBLP_T VBLP_C SE SE2 RSTB IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sense_core
XDELAY SE SE2 RSTB IREF VDD 0 delay_chain

* Each bitline sees 65 fF for eight cells, a dummy, col_io and the column wire, about 80 fF with the core.
CBL BL 0 65f
CBLB BLB 0 65f

.csparam vddc={vdd}
.control
set num_threads=1
save v(bl) v(blb) v(se) v(se2) v(rstb) v(iref) v(xcore.sn)
tran 5p 20n
let half = vddc/2
let v90 = 0.9*vddc
let split = abs(v(bl)-v(blb))
let sn = v(xcore.sn)

* SENSE TIME
meas tran tsense trig v(se) val=half rise=1 targ split val=v90 rise=1
let sense_time_ns = tsense*1e9
echo "sense_time_ns = $&sense_time_ns"

* DROOP BEFORE RESTORE
meas tran trst when v(rstb)=half fall=1
meas tran blstart find v(bl) at=8n
meas tran blmin min v(bl) from=8n to=trst
meas tran splitstart find split at=8n
meas tran splitmid find split at=9n
let split_start_mv = splitstart*1e3
let split_9ns_mv = splitmid*1e3
echo "split_start_mv = $&split_start_mv"
echo "split_9ns_mv = $&split_9ns_mv"
let droop_pct = (half-blmin)/half*100
let droop_from_start_mv = (blstart-blmin)*1e3
echo "droop_pct = $&droop_pct"
echo "droop_from_start_mv = $&droop_from_start_mv"

* TAP 1
meas tran ttap1 when v(se2)=half rise=1
meas tran splittap1 find split at=ttap1
meas tran sntap1 find sn at=ttap1
let split_tap1_mv = splittap1*1e3
let sn_tap1_mv = sntap1*1e3
let tap1_ns = (ttap1-8.05e-9)*1e9
let tap2_ns = (trst-8.05e-9)*1e9
echo "split_tap1_mv = $&split_tap1_mv"
echo "sn_tap1_mv = $&sn_tap1_mv"
echo "tap1_ns = $&tap1_ns"
echo "tap2_ns = $&tap2_ns"

* SN DURING I1
meas tran snmin min sn from=8n to=ttap1
let sn_min_i1_mv = snmin*1e3
echo "sn_min_i1_mv = $&sn_min_i1_mv"

* BIAS DIP
let tdipend = ttap1+2e-9
meas tran ibase find v(iref) at=ttap1
meas tran imin min v(iref) from=ttap1 to=tdipend
let bias_dip_mv = (ibase-imin)*1e3
echo "bias_dip_mv = $&bias_dip_mv"

* RESTORE RACE
meas tran lowpeak max v(blb) from=trst to=16.9n
let low_peak_mv = lowpeak*1e3
echo "low_peak_mv = $&low_peak_mv"

* RELEASE
meas tran tse2off when v(se2)=half fall=1
meas tran trstoff when v(rstb)=half rise=1
let release_ps = (tse2off-17.05e-9)*1e12
echo "release_ps = $&release_ps"
meas tran blend find v(bl) at=16.9n
let bl_final_mv = blend*1e3
echo "bl_final_mv = $&bl_final_mv"
.endc
.end
