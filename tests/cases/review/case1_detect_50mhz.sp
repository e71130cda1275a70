ampdet at tt, 50 mV 400 MHz burst from the zero-input state, ideal 50 nA sinks, ideal hold capacitors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.options method=gear maxord=2 trtol=20
.param chold=5.3p

* SOURCES
VIN in 0 SIN(1.0 50m 400meg 0 0 0)
VREF ref 0 1.0

* DETECTOR
X1 in outp sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
X2 ref outn sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
I1 outp 0 50n
I2 outn 0 50n
C1 outp 0 {chold}
C2 outn 0 {chold}

.control
set num_threads=1
save v(outp) v(outn)

* 5.3 pF is the first size, 4 pF the first area estimate, 2.42 pF puts droop at 5 % at tt with Vo = 413 mV
foreach step 5p 2.5p
  foreach c 5.3p 4p 2.42p
    alterparam chold = $c
    reset
    tran $step 2.5u 0 $step
    let vo = v(outp) - v(outn)
    linearize vo
    meas tran vo400 avg vo from=397.5n to=400n
    let vo400_mv = vo400 * 1e3

* The mean over one carrier period comes from the running integral on the uniform grid.
* It rises monotonically here, so the crossing index is the count of points below 8 mV.
    let h = time[1] - time[0]
    let s = integ(vo)
    let n = length(s)
    let k = 2.5n / h
    let ma = (s[k,n-1] - s[0,n-1-k]) / 2.5n
    let tm = time[k,n-1]
    let i = mean(ma lt 8m) * length(ma)
    let below_mv = ma[i-1] * 1e3
    let above_mv = ma[i] * 1e3
    let t8_ns = tm[i] * 1e9
    let clk_cycles = tm[i] * 50meg
    echo step $step chold $c
    print vo400_mv t8_ns clk_cycles below_mv above_mv
    destroy all
  end
end
.endc
.end
