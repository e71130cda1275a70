Sine bursts on ideal diodes, I2/I1 of 0.5, 1 and 2, Vp of 50 mV and 500 mV

.include detector.spice

* SOURCES
* 1 MHz carrier against tau = C n VT / I1 = 51.7 us
Vref ref 0 1.0
Vsmall small 0 sin(1.0 0.05 1meg 0 0 0)
Vlarge large 0 sin(1.0 0.5 1meg 0 0 0)

* CASES
Xsine_r0p5_50mv small ref p_sine_r0p5_50mv n_sine_r0p5_50mv detector ratio=0.5
Xsine_r1_50mv small ref p_sine_r1_50mv n_sine_r1_50mv detector ratio=1
Xsine_r2_50mv small ref p_sine_r2_50mv n_sine_r2_50mv detector ratio=2
Xsine_r0p5_500mv large ref p_sine_r0p5_500mv n_sine_r0p5_500mv detector ratio=0.5
Xsine_r1_500mv large ref p_sine_r1_500mv n_sine_r1_500mv detector ratio=1
Xsine_r2_500mv large ref p_sine_r2_500mv n_sine_r2_500mv detector ratio=2

.temp 27

.control
set num_threads=1
set numdgt=8

* 420 us is 8.1 tau; the mean of the last 20 periods moves by under 5 uV
* from the 20 periods before. At 500 mV the diode current around each crest
* is about 0.23 rad wide, so the step limit is 1/400 of a period, 15 steps
* over that width. Halving it moves no reading by more than 2 uV.
tran 1n 420u 0 2.5n

foreach name sine_r0p5_50mv sine_r1_50mv sine_r2_50mv sine_r0p5_500mv sine_r1_500mv sine_r2_500mv
  let vo = v(p_$name) - v(n_$name)
  meas tran window avg vo from=400u to=420u
  let vo_$name = window
  print vo_$name
end
.endc

.end
