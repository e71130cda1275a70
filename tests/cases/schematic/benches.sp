ampdet on its schematic netlist at tt, 27 C: zero-input output, tau from a 1 mV step, droop of a held output
.lib @LIB@ tt
.include @NETLIST@
.options temp=27

* SUPPLIES
vdd vdd 0 1.8
vref ref 0 1.0
vtd0 td0 0 0
vtd1 td1 0 0
vtd2 td2 0 0

* IN: 1 mV step at 1 us, settled by 41 us, then OUTP charged about 0.4 V above OUTN and released at 43 us
vin in 0 pwl(0 1.0 1u 1.0 1.001u 1.001 41u 1.001 41.01u 1.43 43u 1.43 43.01u 1.0)

* BIAS REFERENCE
iref vdd nb @I1@
@REFERENCE@

* CELL
@CELL@

.control
set num_threads=1

* ZERO-INPUT OUTPUT
op
let vo_000_v = v(outp) - v(outn)
let outp_000_v = v(outp)
let c1_model_f = @C1_SUM@
print vo_000_v outp_000_v c1_model_f
alter vtd0 dc=1.8
alter vtd1 dc=1.8
alter vtd2 dc=1.8
op
let vo_111_v = v(outp) - v(outn)
print vo_111_v

* TRANSIENT AT THE MID CODE
@MID_CODE@
save v(outp) v(outn) v(in) @M1_SAVE@
tran 5n 44.2u 0 10n
let vo = v(outp) - v(outn)
let i_m1 = @M1_SUM@

* TAU
meas tran t_step when v(in)=1.0005 rise=1
meas tran vo_start find vo at=0.99u
meas tran vo_end find vo at=40.9u
meas tran i_start find i_m1 at=0.99u
let target = vo_start + 0.632 * (vo_end - vo_start)
meas tran t_cross when vo=$&target rise=1
let tau_s = t_cross - t_step
let tau_step_v = vo_end - vo_start
let tau_i_m1_a = i_start
print tau_s tau_step_v tau_i_m1_a

* DROOP
* The hold starts 90 ns after IN falls so that the edge's feedthrough across D1 is over.
let hold_from = 43.1u
let hold_to = 44.1u
meas tran vo_from find vo at=$&hold_from
meas tran vo_to find vo at=$&hold_to
meas tran i_hold avg i_m1 from=$&hold_from to=$&hold_to
let droop_vo_v = vo_from
let droop_fall_v = vo_from - vo_to
let droop_hold_s = hold_to - hold_from
let droop_i_m1_a = i_hold
print droop_vo_v droop_fall_v droop_hold_s droop_i_m1_a
.endc
.end
