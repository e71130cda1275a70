cell ampdet
kit nokit
ports {IN {dir in}}
devices {D1 {kind diode model sky130_fd_pr__diode_pw2nd_05v5 anode IN cathode OUTP}}
design {i1_na 50}
