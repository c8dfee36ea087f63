brasense cell store and wordline driver testbench

.csparam vddc={vdd}
.csparam vppc={vpp}

* SUPPLIES
Vdd vdd 0 {vdd}
Vblp vblp 0 {vdd/2}
Vddwl vddwl 0 {vdd}
Vppwl vppwl 0 {vpp}

* CONTROLS
Vsel sel_src 0 PWL(0 0 1n 0 1.1n {vdd})
Rsel sel_src sel 500
Vwle wle_src 0 PWL(0 0 4n 0 4.1n {vdd} 16n {vdd} 16.1n 0 24n 0 24.1n {vdd} 36n {vdd} 36.1n 0 44n 0 44.1n {vdd} 56n {vdd} 56.1n 0)
Rwle wle_src wle 500
Vpre pre_src 0 0
Rpre pre_src pre 500
Vdwl dwl_src 0 0
Rdwl dwl_src dwl 500

* BITLINE WRITE SOURCE
Vbl bl_src 0 PWL(0 {vdd/2} 1n {vdd/2} 1.1n {vdd} 18n {vdd} 18.1n {vdd/2} 20n {vdd/2} 20.1n 0 38n 0 38.1n {vdd/2})
Rbl bl_src bl 200
Cbl bl 0 70f

* COLUMN UNDER TEST
Xcell bl wl 0 cell
Xdummy bl dwl pre vblp 0 dummy_cell
Xdriver sel wle wl vddwl vppwl 0 wl_driver
Cwl wl 0 1f

* POWER-UP RAMPS
* Spare drivers see VPP first, VDD first, both together and a 2 ns step of both, with SEL and WLE held low.
Vpua_dd pua_dd 0 PWL(0 0 150n 0 250n {vdd})
Vpua_pp pua_pp 0 PWL(0 0 100n {vpp})
Vpub_dd pub_dd 0 PWL(0 0 100n {vdd})
Vpub_pp pub_pp 0 PWL(0 0 150n 0 250n {vpp})
Vpuc_dd puc_dd 0 PWL(0 0 200n {vdd})
Vpuc_pp puc_pp 0 PWL(0 0 200n {vpp})
Vpud_dd pud_dd 0 PWL(0 0 10n 0 12n {vdd})
Vpud_pp pud_pp 0 PWL(0 0 10n 0 12n {vpp})
Rpu_low pu_low 0 500
Xpua pu_low pu_low pua_wl pua_dd pua_pp 0 wl_driver
Xpub pu_low pu_low pub_wl pub_dd pub_pp 0 wl_driver
Xpuc pu_low pu_low puc_wl puc_dd puc_pp 0 wl_driver
Xpud pu_low pu_low pud_wl pud_dd pud_pp 0 wl_driver
Xpua_cell vblp pua_wl 0 cell
Xpub_cell vblp pub_wl 0 cell
Xpuc_cell vblp puc_wl 0 cell
Xpud_cell vblp pud_wl 0 cell
Cpua pua_wl 0 1f
Cpub pub_wl 0 1f
Cpuc puc_wl 0 1f
Cpud pud_wl 0 1f

.control
set num_threads=1
save v(wl) v(wle) v(xcell.sn) v(pua_wl) v(pub_wl) v(puc_wl) v(pud_wl) i(vddwl) i(vppwl)
tran 10p 300n

* STORED LEVELS
meas tran sn_one find v(xcell.sn) at=17.5n
meas tran sn_one_open find v(xcell.sn) at=16n
meas tran sn_zero find v(xcell.sn) at=37.5n
let stored_one_mv = 1000*sn_one
let stored_zero_mv = 1000*sn_zero
let kick_mv = 1000*(sn_one_open - sn_one)
print stored_one_mv stored_zero_mv kick_mv

* WORDLINE
meas tran wl_top max v(wl) from=4n to=16n
meas tran t_wle when v(wle)=$&vddc/2 rise=1
meas tran t_wl when v(wl)=0.9*$&vppc rise=1
let wl_high_v = wl_top
let wl_rise_ns = 1e9*(t_wl - t_wle)
print wl_high_v wl_rise_ns

* DRIVER ENERGY
meas tran q_pp integ i(vppwl) from=40n to=60n
meas tran q_dd integ i(vddwl) from=40n to=60n
let driver_energy_fj = -1e15*(q_pp*$&vppc + q_dd*$&vddc)
print driver_energy_fj

* POWER-UP
meas tran pua_max max v(pua_wl) from=0 to=300n
meas tran pub_max max v(pub_wl) from=0 to=300n
meas tran puc_max max v(puc_wl) from=0 to=300n
meas tran pud_max max v(pud_wl) from=0 to=300n
let powerup_wl_max_mv = 1000*max(max(pua_max, pub_max), puc_max)
let powerup_step_wl_max_mv = 1000*pud_max
print powerup_wl_max_mv powerup_step_wl_max_mv
.endc
.end
