maeladderfilter unit inverter against rail and length
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* Unit inverters (one finger) on their own rail. Each length has a diode
* replica for the trip point, one inverter for gm and gate capacitance, one
* for go and drain capacitance, and a pseudo-differential pair for the
* third-order coefficient of its differential current.
vunit urail 0 0.9
vx vx 0 0

* length 130 nm
xrep130 trip130 trip130 urail 0 inverter l=0.13u
ehold130 hold130 0 trip130 0 1
xgm130 gi130 go130 urail 0 inverter l=0.13u
vgi130 gi130 hold130 dc 0 ac 1
vgo130 go130 hold130 0
xgd130 hold130 dd130 urail 0 inverter l=0.13u
vdd130 dd130 hold130 dc 0 ac 1
xpp130 pi130 po130 urail 0 inverter l=0.13u
xpn130 ni130 no130 urail 0 inverter l=0.13u
epi130 pi130 hold130 vx 0 0.5
eni130 ni130 hold130 vx 0 -0.5
vpo130 po130 hold130 0
vno130 no130 hold130 0

* length 200 nm
xrep200 trip200 trip200 urail 0 inverter l=0.2u
ehold200 hold200 0 trip200 0 1
xgm200 gi200 go200 urail 0 inverter l=0.2u
vgi200 gi200 hold200 dc 0 ac 1
vgo200 go200 hold200 0
xgd200 hold200 dd200 urail 0 inverter l=0.2u
vdd200 dd200 hold200 dc 0 ac 1
xpp200 pi200 po200 urail 0 inverter l=0.2u
xpn200 ni200 no200 urail 0 inverter l=0.2u
epi200 pi200 hold200 vx 0 0.5
eni200 ni200 hold200 vx 0 -0.5
vpo200 po200 hold200 0
vno200 no200 hold200 0

* length 300 nm
xrep300 trip300 trip300 urail 0 inverter l=0.3u
ehold300 hold300 0 trip300 0 1
xgm300 gi300 go300 urail 0 inverter l=0.3u
vgi300 gi300 hold300 dc 0 ac 1
vgo300 go300 hold300 0
xgd300 hold300 dd300 urail 0 inverter l=0.3u
vdd300 dd300 hold300 dc 0 ac 1
xpp300 pi300 po300 urail 0 inverter l=0.3u
xpn300 ni300 no300 urail 0 inverter l=0.3u
epi300 pi300 hold300 vx 0 0.5
eni300 ni300 hold300 vx 0 -0.5
vpo300 po300 hold300 0
vno300 no300 hold300 0

* length 500 nm
xrep500 trip500 trip500 urail 0 inverter l=0.5u
ehold500 hold500 0 trip500 0 1
xgm500 gi500 go500 urail 0 inverter l=0.5u
vgi500 gi500 hold500 dc 0 ac 1
vgo500 go500 hold500 0
xgd500 hold500 dd500 urail 0 inverter l=0.5u
vdd500 dd500 hold500 dc 0 ac 1
xpp500 pi500 po500 urail 0 inverter l=0.5u
xpn500 ni500 no500 urail 0 inverter l=0.5u
epi500 pi500 hold500 vx 0 0.5
eni500 ni500 hold500 vx 0 -0.5
vpo500 po500 hold500 0
vno500 no500 hold500 0

.include benches/tune.sp
.control
op
let rail_tuned = v(vrail)
set rail_tuned_v = $&rail_tuned
echo "unit: L_nm rail_V trip_V gm_uS go_uS cg_fF cd_fF ft_GHz a3/a1_per_V2"
foreach rail 0.80 0.85 0.90 0.95 1.00 $rail_tuned_v
  alter vunit dc = $rail
  op
  set t130 = $&v(trip130)
  set t200 = $&v(trip200)
  set t300 = $&v(trip300)
  set t500 = $&v(trip500)
  ac lin 1 10meg 10meg
  let omega = 2*pi*10e6
  let gm_us = -real(i(vgo130))*1e6
  let go_us = -real(i(vdd130))*1e6
  let cg_ff = -imag(i(vgi130))/omega*1e15
  let cd_ff = -imag(i(vdd130))/omega*1e15
  let ft_ghz = gm_us*1e-6/(2*pi*(cg_ff + cd_ff)*1e-15)/1e9
  set m130 = "$&gm_us $&go_us $&cg_ff $&cd_ff $&ft_ghz"
  let gm_us = -real(i(vgo200))*1e6
  let go_us = -real(i(vdd200))*1e6
  let cg_ff = -imag(i(vgi200))/omega*1e15
  let cd_ff = -imag(i(vdd200))/omega*1e15
  let ft_ghz = gm_us*1e-6/(2*pi*(cg_ff + cd_ff)*1e-15)/1e9
  set m200 = "$&gm_us $&go_us $&cg_ff $&cd_ff $&ft_ghz"
  set unit_gm = $&gm_us
  set unit_go = $&go_us
  set unit_c = $&cg_ff
  set unit_cd = $&cd_ff
  let gm_us = -real(i(vgo300))*1e6
  let go_us = -real(i(vdd300))*1e6
  let cg_ff = -imag(i(vgi300))/omega*1e15
  let cd_ff = -imag(i(vdd300))/omega*1e15
  let ft_ghz = gm_us*1e-6/(2*pi*(cg_ff + cd_ff)*1e-15)/1e9
  set m300 = "$&gm_us $&go_us $&cg_ff $&cd_ff $&ft_ghz"
  let gm_us = -real(i(vgo500))*1e6
  let go_us = -real(i(vdd500))*1e6
  let cg_ff = -imag(i(vgi500))/omega*1e15
  let cd_ff = -imag(i(vdd500))/omega*1e15
  let ft_ghz = gm_us*1e-6/(2*pi*(cg_ff + cd_ff)*1e-15)/1e9
  set m500 = "$&gm_us $&go_us $&cg_ff $&cd_ff $&ft_ghz"
  dc vx -0.07 0.07 0.035
  let step = 0.035
  let di = i(vno130) - i(vpo130)
  let a1 = (8*(di[3] - di[1]) - (di[4] - di[0]))/(12*step)
  let a3 = ((di[4] - di[0]) - 2*(di[3] - di[1]))/(12*step^3)
  let a3_over_a1 = a3/a1
  set k130 = $&a3_over_a1
  let di = i(vno200) - i(vpo200)
  let a1 = (8*(di[3] - di[1]) - (di[4] - di[0]))/(12*step)
  let a3 = ((di[4] - di[0]) - 2*(di[3] - di[1]))/(12*step^3)
  let a3_over_a1 = a3/a1
  set k200 = $&a3_over_a1
  set unit_k3 = $&a3_over_a1
  let di = i(vno300) - i(vpo300)
  let a1 = (8*(di[3] - di[1]) - (di[4] - di[0]))/(12*step)
  let a3 = ((di[4] - di[0]) - 2*(di[3] - di[1]))/(12*step^3)
  let a3_over_a1 = a3/a1
  set k300 = $&a3_over_a1
  let di = i(vno500) - i(vpo500)
  let a1 = (8*(di[3] - di[1]) - (di[4] - di[0]))/(12*step)
  let a3 = ((di[4] - di[0]) - 2*(di[3] - di[1]))/(12*step^3)
  let a3_over_a1 = a3/a1
  set k500 = $&a3_over_a1
  echo "unit: 130 $rail $t130 $m130 $k130"
  echo "unit: 200 $rail $t200 $m200 $k200"
  echo "unit: 300 $rail $t300 $m300 $k300"
  echo "unit: 500 $rail $t500 $m500 $k500"
end

* the chosen length, 200 nm, at the tuned rail, the last point above
echo "unit_rail_v = $rail_tuned_v"
echo "unit_gm_us = $unit_gm"
echo "unit_go_us = $unit_go"
echo "unit_cg_ff = $unit_c"
echo "unit_cd_ff = $unit_cd"
echo "unit_a3_over_a1 = $unit_k3"
.endc
.end
