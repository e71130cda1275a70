kit diode read at its source and at the device
* One 4 um2 pw2nd_05v5 at three forward voltages. The models, the temperature and
* the voltages low_v, middle_v and high_v come before this text.
* The source's branch passes the card's rs of 0.25 nOhm, and the double resolution
* of the node behind it leaves the branch in steps of 0.24 or 0.48 uA.
vd a 0 0
xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
.control
set num_threads=1
set numdgt=8

* LOW
alter vd dc = $&low_v
op
let low_branch = -i(vd)
let low_device = @d.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
print low_branch low_device

* MIDDLE
alter vd dc = $&middle_v
op
let middle_branch = -i(vd)
let middle_device = @d.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
print middle_branch middle_device

* HIGH
alter vd dc = $&high_v
op
let high_branch = -i(vd)
let high_device = @d.xd.dsky130_fd_pr__diode_pw2nd_05v5[id]
print high_branch high_device
.endc
.end
