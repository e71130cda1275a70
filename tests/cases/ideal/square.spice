Square bursts on ideal diodes, I2/I1 of 0.5, 1 and 2, Vp of 50 mV and 500 mV

.include detector.spice

* SOURCES
* 1 MHz carrier against tau = C n VT / I1 = 51.7 us. The 0.1 ns edges keep
* the ramp share of the burst mean below 10 uV of the reading.
Vref ref 0 1.0
Vsmall small 0 pulse(1.0 1.05 0 0.1n 0.1n 499.9n 1u)
Vlarge large 0 pulse(1.0 1.5 0 0.1n 0.1n 499.9n 1u)

* CASES
Xsquare_r0p5_50mv small ref p_square_r0p5_50mv n_square_r0p5_50mv detector ratio=0.5
Xsquare_r1_50mv small ref p_square_r1_50mv n_square_r1_50mv detector ratio=1
Xsquare_r2_50mv small ref p_square_r2_50mv n_square_r2_50mv detector ratio=2
Xsquare_r0p5_500mv large ref p_square_r0p5_500mv n_square_r0p5_500mv detector ratio=0.5
Xsquare_r1_500mv large ref p_square_r1_500mv n_square_r1_500mv detector ratio=1
Xsquare_r2_500mv large ref p_square_r2_500mv n_square_r2_500mv detector ratio=2

.temp 27

.control
set num_threads=1
set numdgt=8

* 420 us is 8.1 tau; the mean of the last 20 periods moves by under 5 uV
* from the 20 periods before. Halving the 2.5 ns step limit moves no reading
* by more than 1 uV.
tran 0.1n 420u 0 2.5n

foreach name square_r0p5_50mv square_r1_50mv square_r2_50mv square_r0p5_500mv square_r1_500mv square_r2_500mv
  let vo = v(p_$name) - v(n_$name)
  meas tran window avg vo from=400u to=420u
  let vo_$name = window
  print vo_$name
end
.endc

.end
