cell ampdet
kit sky130A
ports {OUTN {dir out} VSS {dir inout}}
devices {C2 {kind varactor model sky130_fd_pr__cap_var_lvt top OUTN bottom VSS}}
design {i1_na 50}
