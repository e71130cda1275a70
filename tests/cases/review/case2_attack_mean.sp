ampdet at tt, 500 mV 400 MHz burst, D1 and D2 of 593 um2 (zero-bias junction capacitance 0.2 C1), I1/C1 = 12.5 mV/us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The sign-off options, abstol=1e-3 reltol=1e-3, moved the reading by about nVT ln 2 at each halving
* of the step here, and the saved junction currents missed KCL at OUTP by up to 1.3 mA. So the Newton
* is held strict, and trtol=1e9 keeps the step at its maximum. These options stall where a junction
* creeps through 0.1 V forward.
.option method=gear maxord=2 reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1e9

* SOURCES
VIN in 0 SIN(1.0 500m 400meg 0 0 0)
VREF ref 0 1.0

* DETECTOR
X1 in outp sky130_fd_pr__diode_pw2nd_05v5 area=593 perim=97.4
X2 ref outn sky130_fd_pr__diode_pw2nd_05v5 area=593 perim=97.4
I1 outp 0 50n
I2 outn 0 50n
C1 outp 0 4p
C2 outn 0 4p

.control
set num_threads=1
* The kit's rs, 1.65 pOhm at 593 um2, is below the double resolution of the node behind it, and the
* readings kept moving with the step. Raised a millionfold, it drops 3 nV at 2 mA.
altermod d.x1.dsky130_fd_pr__diode_pw2nd_05v5 rs=981e-6
altermod d.x2.dsky130_fd_pr__diode_pw2nd_05v5 rs=981e-6
save v(outp) v(outn)

* The figures move with the maximum step, so the run is repeated at three steps.
foreach step 5p 2.5p 1.25p
  tran $step 8u 0 $step
  let vo = v(outp) - v(outn)
  linearize vo

* SETTLED MEAN, DRIFT AND RIPPLE
  meas tran vend avg vo from=7.9975u to=8u
  meas tran vlate avg vo from=6.9975u to=7u
  let drift_mv_per_us = (vend - vlate) * 1e3
  meas tran vmax max vo from=7.9975u to=8u
  meas tran vmin min vo from=7.9975u to=8u
  let ripple_mv = (vmax - vmin) / 2 * 1e3
  let settled_mv = vend * 1e3
  let target = 0.9 * vend
  print settled_mv drift_mv_per_us ripple_mv

* RAW VO TO 90 %
  meas tran traw when vo=$&target rise=1
  let traw_ns = traw * 1e9

* MEAN OVER ONE CARRIER PERIOD TO 90 %
  let h = time[1] - time[0]
  let s = integ(vo)
  let n = length(s)
  let k = 2.5n / h
  let ma = (s[k,n-1] - s[0,n-1-k]) / 2.5n
  let tm = time[k,n-1]
  let mean_at_traw_mv = ma[traw / h - k] * 1e3
  let i = mean(ma lt target) * length(ma)
  let below_mv = ma[i-1] * 1e3
  let above_mv = ma[i] * 1e3
  let tmean_ns = tm[i] * 1e9
  print traw_ns mean_at_traw_mv tmean_ns below_mv above_mv
  destroy all
end
.endc
.end
