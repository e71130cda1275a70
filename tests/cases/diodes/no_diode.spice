* ampdet, extracted by Magic
.subckt ampdet IN REF OUTP OUTN VSS
R0 IN OUTP 1k
R1 REF OUTN 1k
X2 OUTP VSS sky130_fd_pr__cap_mim_m3_1 l=25.51 w=25.51
.ends ampdet
