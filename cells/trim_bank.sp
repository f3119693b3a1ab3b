* binary trim of one node's capacitance, one side
.subckt trim_bank NODE VSS TRIM0 TRIM1 TRIM2 side=20u fingers=12
* Unit MIMs to the node, each with its own switch on its bottom plate, so
* that the switch sits under its unit in the layout. A switch is sized for
* R C of about 12 ps, 1.5% of a radian at 200 MHz. When it is off, its drain
* junction leaves about 4% of the unit in series.
xc0 NODE bottom0 cap_cmim w={side} l={side}
xs0 bottom0 TRIM0 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}

xc1a NODE bottom1a cap_cmim w={side} l={side}
xs1a bottom1a TRIM1 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}
xc1b NODE bottom1b cap_cmim w={side} l={side}
xs1b bottom1b TRIM1 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}

xc2a NODE bottom2a cap_cmim w={side} l={side}
xs2a bottom2a TRIM2 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}
xc2b NODE bottom2b cap_cmim w={side} l={side}
xs2b bottom2b TRIM2 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}
xc2c NODE bottom2c cap_cmim w={side} l={side}
xs2c bottom2c TRIM2 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}
xc2d NODE bottom2d cap_cmim w={side} l={side}
xs2d bottom2d TRIM2 VSS VSS sg13_lv_nmos w={fingers*10u} l=0.13u ng={fingers}

.ends trim_bank
