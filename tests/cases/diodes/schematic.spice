.subckt ampdet IN REF OUTP OUTN VSS
XD1 IN OUTP sky130_fd_pr__diode_pw2nd_05v5 area=4.0000 perim=8.0000
XD2 REF OUTN sky130_fd_pr__diode_pw2nd_05v5 area=4.0000 perim=8.0000
XC1_0 OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=25.51 L=25.51 m=1
.ends
