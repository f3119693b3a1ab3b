ideal RC low-pass behind a 2:1 divider, 200 MHz corner
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
r1p inp midp 1k
r2p midp 0 1k
* the divider leaves 500 ohm, so 500 ohm more against 795.8 fF puts the corner at 200 MHz
r3p midp outp 500
c1p outp 0 795.7747155f
r1n inn midn 1k
r2n midn 0 1k
r3n midn outn 500
c1n outn 0 795.7747155f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 2g
let vdiff = v(outp) - v(outn)
wrdata rc_divider_ac.txt vdiff
.endc
.end
