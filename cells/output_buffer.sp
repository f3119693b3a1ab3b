* output buffer, one transconductor into diode-connected inverters
.include transconductor.sp

.subckt output_buffer VRAIL VSS INP INN OUTP OUTN
* outputs crossed to undo the inversion
xgm INP INN OUTN OUTP VRAIL VSS transconductor_full

* Diode loads of 79 fingers. The residual output conductance of the ladder
* grows as the tuned rail falls, so the gain runs from about -0.7 dB at
* ss_cold to -1.6 dB at ff_hot, and 79 fingers keep both ends three mismatch
* sigmas inside the window.
xlp OUTP OUTP VRAIL VSS inverter ng=79
xln OUTN OUTN VRAIL VSS inverter ng=79

* estimated wire loads
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends output_buffer
