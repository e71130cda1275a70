one diode settling under a 500 mV, 400 MHz sine
* DIODE and STEP are filled in by settle_steps.tcl, and the models come
* before this text. OUTP starts near its settled value, and the mean over
* the last 0.5 us of 12 us is the reading.
vin in 0 SIN(1.0 0.5 400e6 0)
DIODE
c1 outp 0 6p
i1 outp 0 43n
.ic v(outp)=0.9012
.control
set num_threads=1
save v(outp)
tran STEP 12e-6 0 STEP
meas tran reading avg v(outp) from=11.5e-6 to=12e-6
print reading
.endc
.end
