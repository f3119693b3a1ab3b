* supply, bias, device under test and load, shared by the decks
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vss vss 0 0
ibias vdd ibias 10u
vtune vtune 0 0.9

* trim code, set by the tuning search
vtrim0 trim0 0 dc 0 pwl(0 0 1 0)
vtrim1 trim1 0 dc 0 pwl(0 0 1 0)
vtrim2 trim2 0 dc 0 pwl(0 0 1 0)

* reference clock (held low here; the pilot and calibration benches drive it), calibration and power-down
vrefclk refclk_source 0 dc 0
rrefclk refclk_source refclk 50
vcal cal 0 dc 0 pwl(0 0 1 0)
vpd pd 0 dc 0 pwl(0 0 1 0)
xdut vdd vss vtune ibias inp inn outp outn vcm vrail vsense trim0 trim1 trim2 refclk cal pd maeladderfilter
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* VSENSE tied to VRAIL through the loop bench's probe
vprobe vsense vrail dc 0 ac 0
