cell ampdet
kit sky130A

ports {
    IN   {dir in     about "RF input at VCM"}
    REF  {dir in     about "VCM reference, no signal"}
    OUTP {dir out    about "detector output, held by C1"}
    OUTN {dir out    about "reference output, held by C2"}
    NB   {dir in     about "mirror gate line from ibias"}
    TD   {dir in     width 3 about "trim code, static"}
    VDD  {dir inout  use power  about "supply, ties the deep n-well"}
    VSS  {dir inout  use ground about "ground, substrate ring"}
}

devices {
    D1   {kind diode model sky130_fd_pr__diode_pw2nd_05v5 anode IN  cathode OUTP well isolated}
    D2   {kind diode model sky130_fd_pr__diode_pw2nd_05v5 anode REF cathode OUTN well isolated}
    C1   {kind mim   model sky130_fd_pr__cap_mim_m3_1 top OUTP bottom VSS}
    C2   {kind mim   model sky130_fd_pr__cap_mim_m3_1 top OUTN bottom VSS}
    M1   {kind nfet  model sky130_fd_pr__nfet_01v8 d OUTP g NB s VSS b VSS}
    M2   {kind nfet  model sky130_fd_pr__nfet_01v8 d OUTN g NB s VSS b VSS}
    bank {kind trim_bank model sky130_fd_pr__nfet_01v8 d OUTN s VSS b VSS code TD bits {1 2 4}}
    sw   {kind gate_switch nmodel sky130_fd_pr__nfet_01v8 pmodel sky130_fd_pr__pfet_01v8 on NB off VSS code TD}
}

# First operating point and sizing targets. The bias spread is the margin
# that C1 and the bank are sized with; the drawn ibias spreads less.
design {
    i1_na            50
    fit_vds_v        0.5
    diode_area_um2   4
    bias_spread      {tt 1.0 ss_cold 0.63 ff_hot 1.55}
    droop_target_pct 4.0
    droop_corner     ff_hot
    hold_vp_mv       500
    mim_units        4
    mirror_w_unit_um 1.0
    mirror_l_um      4.0
    base_finger_units 2
    held_budget_share 0.5
    m1_fingers_max   32
    trim_mid_code    4
    switch_w_um      0.42
    switch_l_um      0.15
    switch_pw_um     0.84
    dummies          2
}
