* MODELS
.model ideal d is=1e-14 n=1 rs=0 cjo=0
.param sink=1u capacitor=2n

* DETECTOR
.subckt detector in ref outp outn ratio=1
D1 in outp ideal
I1 outp 0 {sink}
C1 outp 0 {capacitor}
D2 ref outn ideal
I2 outn 0 {ratio * sink}
C2 outn 0 {capacitor}
.ends
