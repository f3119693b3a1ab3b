* output buffer, one transconductor into diode-connected inverters
.include transconductor.sp

.subckt output_buffer VRAIL VSS INP INN OUTP OUTN
* outputs crossed to undo the inversion
xgm INP INN OUTN OUTP VRAIL VSS transconductor_full

* diode loads, 80 fingers: with the residual output conductance
* of the cell this gives a gain of about -0.7 dB
xlp OUTP OUTP VRAIL VSS inverter ng=80
xln OUTN OUTN VRAIL VSS inverter ng=80

* estimated wire loads
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends output_buffer
