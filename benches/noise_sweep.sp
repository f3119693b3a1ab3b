maeladderfilter input-referred noise from 1 MHz to 1 GHz
.include cells/maeladderfilter.sp
.include benches/fixture.sp

* 100 ohm differential source, EMF of 1 V differential
vsp srcp vcm dc 0 ac 0.5
vsn srcn vcm dc 0 ac -0.5
rsp srcp inp 50
rsn srcn inn 50

* the default KLU solver breaks .noise
.option sparse

.include benches/tune.sp
.control
set wr_singlescale
set wr_vecnames

* The 50 MHz point as the noise bench takes it. It runs first, so that its
* spectrum is the plot noise1. A single point makes no integrated plot, so
* the sweep's spectrum is noise2.
ac lin 1 50meg 50meg
let noise_gain = mag(v(outp) - v(outn))
set noise_gain_v = $&noise_gain
noise v(outp,outn) vsp lin 1 50meg 50meg
setplot noise1
let inoise_50m_nv = onoise_spectrum/$noise_gain_v*1e9
print inoise_50m_nv

* gain from the source's EMF and output noise on the same grid
ac dec 20 1meg 1g
let vdiff = v(outp) - v(outn)
wrdata noise_gain.txt vdiff
noise v(outp,outn) vsp dec 20 1meg 1g
setplot noise2
wrdata noise_output.txt onoise_spectrum
.endc
.end
