maeladderfilter forward body bias of the unit against its rail
* NMOS unit, gate and drain at half a 0.9 V rail
vng ngate 0 0.45
vnd ndrain 0 0.45
vnb nbody 0 0
xmn ndrain ngate 0 nbody sg13_lv_nmos w=1.4u l=0.2u ng=1

* PMOS unit, the same bias from a 0.9 V source
vps psource 0 0.9
vpg pgate 0 0.45
vpd pdrain 0 0.45
epb pbody 0 psource nbody 1
xmp pdrain pgate psource pbody sg13_lv_pmos w=2.8u l=0.2u ng=1

* Unit inverter on its own rail with both bodies forward biased by v(nbody).
* A diode replica with the same bias holds input and output at the trip point,
* xun gives gm and xdn the drain capacitance.
vunit urail 0 0.9
eib ibody 0 nbody 0 1
eub ubody 0 urail nbody 1
xrn trip trip 0 ibody sg13_lv_nmos w=1.4u l=0.2u ng=1
xrp trip trip urail ubody sg13_lv_pmos w=2.8u l=0.2u ng=1
ehold hold 0 trip 0 1
vin uin hold dc 0 ac 1
vout uout hold 0
xun uout uin 0 ibody sg13_lv_nmos w=1.4u l=0.2u ng=1
xup uout uin urail ubody sg13_lv_pmos w=2.8u l=0.2u ng=1
vdrive ud hold dc 0 ac 1
xdn ud hold 0 ibody sg13_lv_nmos w=1.4u l=0.2u ng=1
xdp ud hold urail ubody sg13_lv_pmos w=2.8u l=0.2u ng=1

.control
* The forward limit of each device is the last bias at which its junction
* current stays below 1% of its drain current.
set nmos_limit = 0
set pmos_limit = 0
set unit_limit = 0
echo "body: bias_V nmos_vth_V nmos_gm_uS nmos_id_uA nmos_body_A pmos_vth_V pmos_gm_uS pmos_id_uA pmos_body_A unit_gm_uS unit_cg_fF unit_cd_fF unit_trip_V"
let bias_step = 0
while bias_step <= 40
  let bias = bias_step*0.025
  set bias_v = $&bias
  alter vnb dc = $bias_v
  op
  let nvth = @n.xmn.nsg13_lv_nmos[vth]
  let ngm = @n.xmn.nsg13_lv_nmos[gm]*1e6
  let nid = -i(vnd)*1e6
  let nib = abs(i(vnb))
  let pvth = @n.xmp.nsg13_lv_pmos[vth]
  let pgm = @n.xmp.nsg13_lv_pmos[gm]*1e6
  let pid = i(vpd)*1e6
  let pib = abs(i(epb))
  let trip_v = v(trip)
  set device_row = "$&nvth $&ngm $&nid $&nib $&pvth $&pgm $&pid $&pib"
  set trip_row = $&trip_v
  if nib < 0.01e-6*nid
    set nmos_limit = $bias_v
    set nmos_shift = $&nvth
  end
  if pib < 0.01e-6*pid
    set pmos_limit = $bias_v
    set pmos_shift = $&pvth
  end
  if bias_step = 0
    set nmos_vth0 = $&nvth
    set pmos_vth0 = $&pvth
  end
  let both_below = (nib lt 0.01e-6*nid) and (pib lt 0.01e-6*pid)
  set both_below_v = $&both_below
  ac lin 1 10meg 10meg
  let unit_gm = -real(i(vout))*1e6
  let unit_cg = -imag(i(vin))/(2*pi*10e6)*1e15
  let unit_cd = -imag(i(vdrive))/(2*pi*10e6)*1e15
  echo "body: $bias_v $device_row $&unit_gm $&unit_cg $&unit_cd $trip_row"
  if bias_step = 0
    set unit_gm0 = $&unit_gm
  end
  if $both_below_v
    set unit_limit = $bias_v
    set unit_gm_limit = $&unit_gm
  end
  destroy all
  let bias_step = bias_step + 1
end

* the rail alone, bodies on their sources
alter vnb dc = 0
echo "rail: rail_V unit_gm_uS unit_cg_fF unit_cd_fF unit_trip_V"
foreach rail 0.80 0.85 0.90 0.95 1.00
  alter vunit dc = $rail
  op
  let trip_v = v(trip)
  set trip_row = $&trip_v
  ac lin 1 10meg 10meg
  let unit_gm = -real(i(vout))*1e6
  let unit_cg = -imag(i(vin))/(2*pi*10e6)*1e15
  let unit_cd = -imag(i(vdrive))/(2*pi*10e6)*1e15
  echo "rail: $rail $&unit_gm $&unit_cg $&unit_cd $trip_row"
  if $rail = 0.80
    set rail_gm_low = $&unit_gm
  end
  if $rail = 1.00
    set rail_gm_high = $&unit_gm
  end
  destroy all
end

* figures at the forward limit and over the rail window
let nmos_forward_limit_v = $nmos_limit
let pmos_forward_limit_v = $pmos_limit
let nmos_vth_shift_mv = ($nmos_shift - $nmos_vth0)*1000
let pmos_vth_shift_mv = ($pmos_shift - $pmos_vth0)*1000
let unit_forward_limit_v = $unit_limit
let unit_gm_ratio_body = $unit_gm_limit/$unit_gm0
let unit_gm_ratio_rail = $rail_gm_high/$rail_gm_low
print nmos_forward_limit_v nmos_vth_shift_mv pmos_forward_limit_v pmos_vth_shift_mv
print unit_forward_limit_v unit_gm_ratio_body unit_gm_ratio_rail
.endc
.end
