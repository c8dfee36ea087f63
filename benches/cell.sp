brasense cell, dummy and wordline driver testbench

.csparam vddc={vdd}
.csparam vppc={vpp}

* SUPPLIES
Vddwl vddwl 0 {vdd}
Vppwl vppwl 0 {vpp}
Vdddw vdddw 0 {vdd}
Vppdw vppdw 0 {vpp}

* PHASES
Vsel sel_src 0 PWL(0 0 1n 0 1.1n {vdd})
Rsel sel_src sel 200
Vwle wle_src 0 PULSE(0 {vdd} 4n 100p 100p 11.9n 20n)
Rwle wle_src wle 200
Vdwle dwle_src 0 PULSE(0 {vdd} 4n 100p 100p 17.9n 20n)
Rdwle dwle_src dwle 200

* BITLINES
* Each bitline stands for the latch: VDD/2 under precharge, then the restored level from 8 to 18 ns.
* The cell is written 1 in the first cycle and 0 in the second, and the dummy sees the reverse.
Vbl bl_src 0 PWL(0 {vdd/2} 8n {vdd/2} 8.1n {vdd} 18n {vdd} 18.1n {vdd/2} 28n {vdd/2} 28.1n 0 38n 0 38.1n {vdd/2})
Rbl bl_src bl 200
Cbl bl 0 70f
Vblb blb_src 0 PWL(0 {vdd/2} 8n {vdd/2} 8.1n 0 18n 0 18.1n {vdd/2} 28n {vdd/2} 28.1n {vdd} 38n {vdd} 38.1n {vdd/2})
Rblb blb_src blb 200
Cblb blb 0 70f

* CELL AND DUMMY
Xcell bl wl 0 cell
Xdummy blb dwl 0 dummy_cell
Xdriver sel wle wl vddwl vppwl 0 wl_driver
Xdummy_driver sel dwle dwl vdddw vppdw 0 wl_driver
Cwl wl 0 1f
Cdwl dwl 0 1f

* UNSELECTED DRIVER
* SEL is held low, and WLE reaches the driver through a 0 V source that meters its load.
Vwle_unsel wle wle_unsel 0
Vdd_unsel vdd_unsel 0 {vdd}
Vpp_unsel vpp_unsel 0 {vpp}
Rsel_unsel sel_unsel 0 200
Xunsel sel_unsel wle_unsel wl_unsel vdd_unsel vpp_unsel 0 wl_driver
Xunsel_cell pu_half wl_unsel 0 cell
Cwl_unsel wl_unsel 0 1f

* POWER-UP
* Spare drivers see VPP first, VDD first, both together and a 2 ns step of both, with SEL and WLE held low.
Vpua_dd pua_dd 0 PWL(0 0 150n 0 250n {vdd})
Vpua_pp pua_pp 0 PWL(0 0 100n {vpp})
Vpub_dd pub_dd 0 PWL(0 0 100n {vdd})
Vpub_pp pub_pp 0 PWL(0 0 150n 0 250n {vpp})
Vpuc_dd puc_dd 0 PWL(0 0 200n {vdd})
Vpuc_pp puc_pp 0 PWL(0 0 200n {vpp})
Vpud_dd pud_dd 0 PWL(0 0 10n 0 12n {vdd})
Vpud_pp pud_pp 0 PWL(0 0 10n 0 12n {vpp})
Rpu_low pu_low 0 200
Vpu_half pu_half 0 {vdd/2}
Xpua pu_low pu_low pua_wl pua_dd pua_pp 0 wl_driver
Xpub pu_low pu_low pub_wl pub_dd pub_pp 0 wl_driver
Xpuc pu_low pu_low puc_wl puc_dd puc_pp 0 wl_driver
Xpud pu_low pu_low pud_wl pud_dd pud_pp 0 wl_driver
Xpua_cell pu_half pua_wl 0 cell
Xpub_cell pu_half pub_wl 0 cell
Xpuc_cell pu_half puc_wl 0 cell
Xpud_cell pu_half pud_wl 0 cell
Cpua pua_wl 0 1f
Cpub pub_wl 0 1f
Cpuc puc_wl 0 1f
Cpud pud_wl 0 1f

.control
set num_threads=1
save v(wl) v(wle) v(xcell.sn) v(xdummy.sn) v(pua_wl) v(pub_wl) v(puc_wl) v(pud_wl) i(vddwl) i(vppwl) i(vdddw) i(vppdw) i(vwle_unsel)
tran 10p 260n

* STORED LEVELS
meas tran sn_one find v(xcell.sn) at=23.5n
meas tran sn_zero find v(xcell.sn) at=43.5n
meas tran dummy_first find v(xdummy.sn) at=23.9n
meas tran dummy_second find v(xdummy.sn) at=43.9n
let stored_one_mv = 1000*sn_one
let stored_zero_mv = 1000*sn_zero
let dummy_after_mv = 500*(dummy_first + dummy_second)
let dummy_spread_mv = 1000*abs(dummy_first - dummy_second)
let ref_error_mv = dummy_after_mv - (stored_one_mv + stored_zero_mv)/2
echo "stored_one_mv = $&stored_one_mv"
echo "stored_zero_mv = $&stored_zero_mv"
echo "dummy_after_mv = $&dummy_after_mv"
echo "dummy_spread_mv = $&dummy_spread_mv"
echo "ref_error_mv = $&ref_error_mv"

* WORDLINE
meas tran wl_top max v(wl) from=24n to=36n
meas tran t_wle when v(wle)=$&vddc/2 rise=1 from=20n
meas tran t_wl when v(wl)=0.9*$&vppc rise=1 from=20n
let wl_high_v = wl_top
let wl_rise_ns = 1e9*(t_wl - t_wle)
echo "wl_high_v = $&wl_high_v"
echo "wl_rise_ns = $&wl_rise_ns"

* DRIVER ENERGY
meas tran q_pp integ i(vppwl) from=20n to=40n
meas tran q_dd integ i(vddwl) from=20n to=40n
meas tran qd_pp integ i(vppdw) from=20n to=40n
meas tran qd_dd integ i(vdddw) from=20n to=40n
let driver_energy_fj = -1e15*(q_pp*$&vppc + q_dd*$&vddc)
let wordline_pair_energy_fj = driver_energy_fj - 1e15*(qd_pp*$&vppc + qd_dd*$&vddc)
* A driver that never lifted WL would pass any energy limit, so the energy is printed only after a full pulse.
if wl_top gt 0.9*vppc
  echo "driver_energy_fj = $&driver_energy_fj"
  echo "wordline_pair_energy_fj = $&wordline_pair_energy_fj"
end

* WLE LOAD
* The charge is taken over the rising edge at 24 ns. Each result is preset to a failing value
* first, because a failed measure leaves its vector as it was.
let wle_start = $&vddc
let wle_end = 0
let q_wle = 0
meas tran wle_start find v(wle) at=23.5n
meas tran wle_end find v(wle) at=26n
meas tran q_wle integ i(vwle_unsel) from=23.5n to=26n
let wle_load_ff = 1e15*q_wle/$&vddc
if wle_start lt 0.1*vddc
  if wle_end gt 0.9*vddc
    if q_wle gt 0
      echo "wle_load_ff = $&wle_load_ff"
    end
  end
end

* POWER-UP
meas tran pua_max max v(pua_wl) from=0 to=260n
meas tran pub_max max v(pub_wl) from=0 to=260n
meas tran puc_max max v(puc_wl) from=0 to=260n
meas tran pud_max max v(pud_wl) from=0 to=260n
let powerup_wl_max_mv = 1000*max(max(pua_max, pub_max), max(puc_max, pud_max))
echo "powerup_wl_max_mv = $&powerup_wl_max_mv"
.endc
.end
