* output buffer, one transconductor into diode-connected inverters
.include transconductor.sp

.subckt output_buffer VRAIL VSS INP INN OUTP OUTN
* outputs crossed to undo the inversion
xgm INP INN OUTN OUTP VRAIL VSS transconductor_full

* Diode loads of 78 fingers. The residual output conductance of the ladder
* grows as the tuned rail falls, so the gain runs from about -0.6 dB at
* ss_cold to -1.5 dB at ff_hot, and 78 fingers centre that spread on -1.0 dB.
xlp OUTP OUTP VRAIL VSS inverter ng=78
xln OUTN OUTN VRAIL VSS inverter ng=78

* estimated wire loads
cwp OUTP VSS 30f
cwn OUTN VSS 30f
.ends output_buffer
