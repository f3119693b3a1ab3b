maeladderfilter ac response at the tuned rail
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* Probe cells on copies of the tuned rail and the trip point. They measure
* the transconductance, the residual output conductance and the input and
* output capacitance of a full and a half cell, and the buffer's input.
erail prail 0 vrail 0 1
etrip ptrip 0 vcm 0 1

* transconductance and input capacitance
xgfull gfip gfin gfop gfon prail 0 transconductor_full
vgfip gfip ptrip dc 0 ac 0.5
vgfin gfin ptrip dc 0 ac -0.5
vgfop gfop ptrip 0
vgfon gfon ptrip 0
xghalf ghip ghin ghop ghon prail 0 transconductor_half
vghip ghip ptrip dc 0 ac 0.5
vghin ghin ptrip dc 0 ac -0.5
vghop ghop ptrip 0
vghon ghon ptrip 0

* residual output conductance and output capacitance
xrfull ptrip ptrip rfop rfon prail 0 transconductor_full
vrfop rfop ptrip dc 0 ac 0.5
vrfon rfon ptrip dc 0 ac -0.5
xrhalf ptrip ptrip rhop rhon prail 0 transconductor_half
vrhop rhop ptrip dc 0 ac 0.5
vrhon rhon ptrip dc 0 ac -0.5

* buffer input, loaded as in the filter
xbuffer bip bin bop bon prail 0 output_buffer
vbip bip ptrip dc 0 ac 0.5
vbin bin ptrip dc 0 ac -0.5
cbop bop 0 0.5p
cbon bon 0 0.5p

.include benches/tune.sp
.control
op
let rail_v = v(vrail)
let rail_error_tuned = abs(v(vrail) - v(vtune))*1000
set rail_error_tuned_v = $&rail_error_tuned
print rail_v

* response at the tuned rail
ac dec 40 1meg 2g
let vdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ac.txt vdiff

* cells at 10 MHz, per side, for a differential drive of 1 V
ac lin 1 10meg 10meg
let omega = 2*pi*10e6
let g_full = -real(i(vgfop))*2
let g_half = -real(i(vghop))*2
let r_full = -real(i(vrfop))*2
let r_half = -real(i(vrhop))*2
let cin_full = -imag(i(vgfip))*2/omega
let cin_half = -imag(i(vghip))*2/omega
let cout_full = -imag(i(vrfop))*2/omega
let cout_half = -imag(i(vrhop))*2/omega
let cin_buffer = -imag(i(vbip))*2/omega

* residual node conductance against each node's termination
let residual_n1_pct = 100*3*r_full/g_full
let residual_n2_pct = 100*(r_full + r_half)/g_full
let residual_n3_pct = 100*(r_full + r_half)/g_half
print residual_n1_pct residual_n2_pct residual_n3_pct

* device parasitics of each node against its capacitance G/wc, 2G/wc, G/(2 wc)
let wc = 2*pi*200e6
let parasitic_n1_pct = 100*(3*cout_full + 2*cin_full)/(g_full/wc)
let parasitic_n2_pct = 100*(cout_full + cout_half + 2*cin_full)/(2*g_full/wc)
let parasitic_n3_pct = 100*(cout_full + cout_half + 2*cin_half + cin_buffer)/(g_half/wc)
let g_mS = g_full*1000
print g_mS parasitic_n1_pct parasitic_n2_pct parasitic_n3_pct

* tuning pin at the top of its range
alter vtune dc = 1.0
op
let rail_error_top = abs(v(vrail) - v(vtune))*1000
set rail_error_top_v = $&rail_error_top
ac dec 40 1meg 2g
let top_gain = vdb(outp,outn)
meas ac top_g10 find top_gain at=10e6
let top_limit = top_g10 - 3
meas ac top_f3 when top_gain=top_limit fall=1
let f3db_top_mhz = top_f3/1e6
let rail_error_mv = max($rail_error_tuned_v, $rail_error_top_v)
print f3db_top_mhz rail_error_mv
.endc
.end
