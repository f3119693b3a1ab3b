* binary trim of one node's capacitance, one side
.subckt trim_bank NODE VSS TRIM0 TRIM1 TRIM2 side=20u fingers=12
* Unit MIM to the node, bottom plate on the switch. The switch is sized for
* R C of about 12 ps, 1.5% of a radian at 200 MHz. When it is off, its drain
* junction leaves about 4% of the unit in series.
xc0 NODE bottom0 cap_cmim w={side} l={side}
xs0 bottom0 TRIM0 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}

xc1a NODE bottom1 cap_cmim w={side} l={side}
xc1b NODE bottom1 cap_cmim w={side} l={side}
xs1 bottom1 TRIM1 VSS VSS sg13_lv_nmos w={2*fingers*10u} l=0.13u ng={2*fingers}

xc2a NODE bottom2 cap_cmim w={side} l={side}
xc2b NODE bottom2 cap_cmim w={side} l={side}
xc2c NODE bottom2 cap_cmim w={side} l={side}
xc2d NODE bottom2 cap_cmim w={side} l={side}
xs2 bottom2 TRIM2 VSS VSS sg13_lv_nmos w={4*fingers*10u} l=0.13u ng={4*fingers}

.ends trim_bank
