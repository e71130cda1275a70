* ampdet, extracted by Magic
.subckt ampdet IN REF OUTP OUTN VSS
X0 VSS OUTP sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
X1 REF OUTN sky130_fd_pr__diode_pw2nd_05v5 perim=8 area=4
X2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=25.51 w=25.51
.ends ampdet
