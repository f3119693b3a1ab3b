* output buffer, one transconductor into diode-connected inverters
.include transconductor.sp

.subckt output_buffer VRAIL VSS INP INN OUTP OUTN
* outputs crossed to undo the inversion
xgm INP INN OUTN OUTP VRAIL VSS transconductor_full

* diode loads, 80 fingers: with the cell's residual output conductance
* this puts the filter's gain at -1.0 dB at tt
xlp OUTP OUTP VRAIL VSS inverter ng=80
xln OUTN OUTN VRAIL VSS inverter ng=80

* estimated wire loads
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends output_buffer
