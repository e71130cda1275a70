Attack and droop of an ideal-diode detector, sine burst of 500 mV, I2/I1 = 1

.include detector.spice

* SOURCES
* 1 MHz burst from 5 us to 405 us. Vstop cancels Vstart from 405 us on, 400
* whole periods later, so the burst ends on a zero crossing.
Vref ref 0 1.0
Vstart burst 0 sin(1.0 0.5 1meg 5u 0 0)
Vstop in burst sin(0 -0.5 1meg 405u 0 0)

* CASE
Xattack in ref p_attack n_attack detector ratio=1

.temp 27

.control
set num_threads=1
set numdgt=8

* Halving the 2.5 ns step limit moves t90 by 0.2 ns and the droop by under
* 1e-5 of a percent.
tran 1n 420u 0 2.5n
let vo = v(p_attack) - v(n_attack)
let burst_start = 5u
let burst_end = 405u
let period = 1u
let hold_time_attack = 10u

* SETTLED LEVELS
meas tran zero avg vo from=0 to=$&burst_start
let to = burst_end
let from = burst_end - 20 * period
meas tran settled avg vo from=$&from to=$&to
let target = zero + 0.9 * (settled - zero)

* ATTACK
* Raw Vo touches the target on the carrier ripple first, so the crossing is
* taken on one-period means, stepped by half a period and placed at the
* middle of their window.
let step = 0
let mean = zero
let previous = zero
while mean lt target and step lt 400
  let previous = mean
  let from = burst_start - period / 2 + step * period / 2
  let to = from + period
  meas tran window avg vo from=$&from to=$&to
  let mean = window
  let step = step + 1
end
if mean ge target
  let t90_attack = from + period / 2 - period / 2 * (mean - target) / (mean - previous) - burst_start
  print t90_attack
end

* DROOP
meas tran held find vo at=$&burst_end
let to = burst_end + hold_time_attack
meas tran after find vo at=$&to
let vo_attack_zero = zero
let vo_attack_settled = settled
let vo_attack_held = held
let droop_attack_pct = 100 * (held - after) / held
let sink_attack = @i.xattack.i1[dc]
let capacitor_attack = @c.xattack.c1[capacitance]
print vo_attack_zero vo_attack_settled vo_attack_held hold_time_attack droop_attack_pct sink_attack capacitor_attack
.endc

.end
