kit diode held through 0.1 V forward
* OUTP falls at 43 nA into 6 pF from 0.9005 V under IN at 1.0 V, so D1's
* forward voltage crosses 0.1 V, where the card's sidewall charge steps,
* about 70 ns in. The models and options come before this text.
vin in 0 1.0
xd in outp sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
c1 outp 0 6p
i1 outp 0 43n
.ic v(outp)=0.9005
.control
set num_threads=1
tran 5e-12 1e-6 0 5e-12
print v(outp)[length(v(outp))-1]
.endc
.end
