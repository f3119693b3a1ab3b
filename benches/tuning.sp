maeladderfilter cut-off against the tuning pin at every trim code
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

.control
op
let supply = v(vdd)
set supply_v = $&supply
destroy all

echo "tuning: code pin_V rail_V f3db_MHz gain_10m_dB"
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code/2) % 2
  let bit2 = floor($code/4)
  alter vtrim0 dc = bit0*$supply_v
  alter vtrim1 dc = bit1*$supply_v
  alter vtrim2 dc = bit2*$supply_v
  foreach pin 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00
    alter vtune dc = $pin
    op
    let rail = v(vrail)
    set rail_v = $&rail
    ac dec 40 1meg 2g
    let gain = vdb(outp,outn)
    meas ac g10 find gain at=10e6
    let limit = g10 - 3
    meas ac f3 when gain=limit fall=1
    let f3_mhz = f3/1e6
    echo "tuning: $code $pin $rail_v $&f3_mhz $&g10"
    destroy all
  end
end
.endc
.end
