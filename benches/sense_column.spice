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
IREF VDDR NBIAS 5u
XBIAS NBIAS 0 bias
VBLP VBLPS 0 {vdd/2}
RBLPT VBLPS VBLP_T 50
RBLPC VBLPS VBLP_C 50

* PHASES
* Inverted sources and one inverter a phase, as in the read bench.
VPREB PREB_SRC 0 PULSE(0 {vdd} 3n 100p 100p 14.9n 20n)
VEQB EQB_SRC 0 PULSE(0 {vdd} 2.75n 100p 100p 15.15n 20n)
VWLEB WLEB_SRC 0 PULSE({vdd} 0 4n 100p 100p 11.9n 20n)
VDWLEB DWLEB_SRC 0 PULSE({vdd} 0 4n 100p 100p 17.9n 20n)
VSEB SEB_SRC 0 PULSE({vdd} 0 8n 100p 100p 8.9n 20n)
VPRSTB PRSTB_SRC 0 PULSE(0 {vdd} 2.5n 100p 100p 15.4n 20n)
RPREB PREB_SRC PREB 200
REQB EQB_SRC EQB 200
RWLEB WLEB_SRC WLEB 200
RDWLEB DWLEB_SRC DWLEB 200
RSEB SEB_SRC SEB 200
RPRSTB PRSTB_SRC PRSTB 200
XIPRE PREB PRE VPH 0 bench_inv
XIEQ EQB EQ VPH 0 bench_inv
XIWLE WLEB WLE VPH 0 bench_inv
XIDWLE DWLEB DWLE VPH 0 bench_inv
XISE SEB SE VPH 0 bench_inv
XIPRST PRSTB PRST VPH 0 bench_inv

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
XCORE BL BLB PRE PRST EQ VBLP_T VBLP_C SE SE2 RSTB NBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 sense_core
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
