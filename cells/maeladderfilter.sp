* maeladderfilter top level
.include ladder_core.sp
.include output_buffer.sp
.include rail_regulator.sp
.include bias_mirror.sp
.include pilot.sp

.subckt maeladderfilter VDD VSS VTUNE IBIAS INP INN OUTP OUTN VCM VRAIL VSENSE TRIM0 TRIM1 TRIM2 REFCLK CAL PD
xbias VSS IBIAS vbn PD bias_mirror
xreg VDD VSS VTUNE VSENSE VRAIL vbn PD rail_regulator
xcore VRAIL VSS INP INN n3p n3n VCM TRIM0 TRIM1 TRIM2 ladder_core
xbuf VRAIL VSS n3p n3n OUTP OUTN output_buffer
xpilot VDD VSS REFCLK CAL PD VCM INP INN pilot

* estimated wire loads
cwrail VRAIL VSS 200f
cw3p n3p VSS 20f
cw3n n3n VSS 20f
.ends maeladderfilter
