maeladderfilter rail error and OTA headroom over the tuning range
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* source at zero EMF
vsp srcp vcm 0
vsn srcn vcm 0
rsp srcp inp 50
rsn srcn inn 50

.save v(vtune) v(vrail)
.save @n.xdut.xreg.xinput_sense.nsg13_lv_nmos[vds] @n.xdut.xreg.xinput_sense.nsg13_lv_nmos[vdss]
.save @n.xdut.xreg.xinput_reference.nsg13_lv_nmos[vds] @n.xdut.xreg.xinput_reference.nsg13_lv_nmos[vdss]
.save @n.xdut.xreg.xload_diode.nsg13_lv_pmos[vds] @n.xdut.xreg.xload_diode.nsg13_lv_pmos[vdss]
.save @n.xdut.xreg.xload_output.nsg13_lv_pmos[vds] @n.xdut.xreg.xload_output.nsg13_lv_pmos[vdss]
.save @n.xdut.xreg.xtail.nsg13_lv_nmos[vds] @n.xdut.xreg.xtail.nsg13_lv_nmos[vdss]
.save @n.xdut.xreg.xpass.nsg13_lv_pmos[vds] @n.xdut.xreg.xpass.nsg13_lv_pmos[vdss]

.control
dc vtune 0.8 1.0 0.01

* rail error
let error = abs(v(vrail) - v(vtune))
let rail_error_mv = 1000 * vecmax(error)

* saturation margins, vds - vdsat, each device in its own polarity
let sense = @n.xdut.xreg.xinput_sense.nsg13_lv_nmos[vds] - @n.xdut.xreg.xinput_sense.nsg13_lv_nmos[vdss]
let reference = @n.xdut.xreg.xinput_reference.nsg13_lv_nmos[vds] - @n.xdut.xreg.xinput_reference.nsg13_lv_nmos[vdss]
let diode = @n.xdut.xreg.xload_diode.nsg13_lv_pmos[vds] - @n.xdut.xreg.xload_diode.nsg13_lv_pmos[vdss]
let output = @n.xdut.xreg.xload_output.nsg13_lv_pmos[vds] - @n.xdut.xreg.xload_output.nsg13_lv_pmos[vdss]
let tail = @n.xdut.xreg.xtail.nsg13_lv_nmos[vds] - @n.xdut.xreg.xtail.nsg13_lv_nmos[vdss]
let ota_sat_margin_mv = 1000 * vecmin(sense)
foreach device reference diode output tail
  if 1000 * vecmin($device) < ota_sat_margin_mv
    let ota_sat_margin_mv = 1000 * vecmin($device)
  end
end

* The pass device may leave saturation at the top of the window at the lowest
* supply, so its margin is printed apart from the OTA's.
let pass = @n.xdut.xreg.xpass.nsg13_lv_pmos[vds] - @n.xdut.xreg.xpass.nsg13_lv_pmos[vdss]
let pass_sat_margin_mv = 1000 * vecmin(pass)

print rail_error_mv
print ota_sat_margin_mv
print pass_sat_margin_mv
.endc
.end
