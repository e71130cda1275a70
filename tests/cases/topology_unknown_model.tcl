cell ampdet
kit sky130A
ports {OUTP {dir out} NB {dir in} VSS {dir inout}}
devices {M1 {kind nfet model sky130_fd_pr__nfet_g5v0d10v5 d OUTP g NB s VSS b VSS}}
design {i1_na 50}
