ladder_core alone, ac response at a fixed rail and trim code
.include cells/output_buffer.sp

* fixed rail, trim code 5
vrail vrail 0 dc 0.95
vss vss 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* 100 ohm differential source, common mode from the core's replica
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

xcore vrail vss inp inn n3p n3n vcm trim0 trim1 trim2 ladder_core

* the output buffer as load, into 0.5 pF a side
xbuffer vrail vss n3p n3n outp outn output_buffer
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
op
ac dec 40 1meg 2g
let core_gain = vdb(n3p,n3n)
meas ac core_g10 find core_gain at=10e6
let core_limit = core_g10 - 3
meas ac core_f3 when core_gain=core_limit fall=1
let core_f3db_mhz = core_f3/1e6
let core_gain_10m_db = core_g10
meas ac core_g600 find core_gain at=600e6
let core_atten_600m_db = core_g10 - core_g600
print core_f3db_mhz core_gain_10m_db core_atten_600m_db
.endc
.end
