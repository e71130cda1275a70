cell slicer
kit sky130A

ports {
    OUTP {dir in     about "detector output, positive side"}
    OUTN {dir in     about "detector output, negative side"}
    THP  {dir in     about "threshold, positive side"}
    THN  {dir in     about "threshold, negative side"}
    CLK  {dir in     about "clock, evaluates on the rising edge"}
    TS   {dir in     width 4 about "DAC trim code, static, offset binary"}
    IU   {dir in     about "DAC unit current, sunk by ibias"}
    Q    {dir out    about "decision, held for a clock cycle"}
    VDD  {dir inout  use power  about "supply"}
    VSS  {dir inout  use ground about "ground"}
}

# Q is high when (OUTP - OUTN) - (THP - THN) is positive. The pairs charge X
# and Y from reset; the second stage fires about 0.1 V past the threshold of
# its nfet inputs, below the pairs' sources, so that a pair at 0.3 V keeps its
# gain through the decision. A and B fall from the precharge and set the NOR
# latch (QI, QB) through equal inverters, so Q holds until the next decision.
# The tails run continuously from the IU reference, so that each pair's
# current and gm do not depend on its own common mode.
devices {
    MP1A {kind pfet model sky130_fd_pr__pfet_01v8_lvt d X g OUTP s T1 b VDD}
    MP1B {kind pfet model sky130_fd_pr__pfet_01v8_lvt d Y g OUTN s T1 b VDD}
    MP2A {kind pfet model sky130_fd_pr__pfet_01v8_lvt d X g THN  s T2 b VDD}
    MP2B {kind pfet model sky130_fd_pr__pfet_01v8_lvt d Y g THP  s T2 b VDD}
    MT1  {kind pfet model sky130_fd_pr__pfet_01v8_lvt d T1 g IU s VDD b VDD}
    MT2  {kind pfet model sky130_fd_pr__pfet_01v8_lvt d T2 g IU s VDD b VDD}
    MR   {kind pfet model sky130_fd_pr__pfet_01v8_lvt d IU g IU s VDD b VDD}
    MRX  {kind nfet model sky130_fd_pr__nfet_01v8 d X g CLKB s VSS b VSS}
    MRY  {kind nfet model sky130_fd_pr__nfet_01v8 d Y g CLKB s VSS b VSS}
    MIA  {kind nfet model sky130_fd_pr__nfet_01v8_lvt d SA g X s VSS b VSS}
    MIB  {kind nfet model sky130_fd_pr__nfet_01v8_lvt d SB g Y s VSS b VSS}
    MNA  {kind nfet model sky130_fd_pr__nfet_01v8 d A g B s SA b VSS}
    MNB  {kind nfet model sky130_fd_pr__nfet_01v8 d B g A s SB b VSS}
    MLA  {kind pfet model sky130_fd_pr__pfet_01v8 d A g B s VDD b VDD}
    MLB  {kind pfet model sky130_fd_pr__pfet_01v8 d B g A s VDD b VDD}
    MHA  {kind pfet model sky130_fd_pr__pfet_01v8 d A g CLK s VDD b VDD}
    MHB  {kind pfet model sky130_fd_pr__pfet_01v8 d B g CLK s VDD b VDD}
    MKA  {kind nfet model sky130_fd_pr__nfet_01v8 d VDD g CLKB s SA b VSS}
    MKB  {kind nfet model sky130_fd_pr__nfet_01v8 d VDD g CLKB s SB b VSS}
    MCP  {kind pfet model sky130_fd_pr__pfet_01v8 d CLKB g CLK s VDD b VDD}
    MCN  {kind nfet model sky130_fd_pr__nfet_01v8 d CLKB g CLK s VSS b VSS}
    MUX  {kind pfet model sky130_fd_pr__pfet_01v8_lvt d X g IU s VDD b VDD}
    MUXD {kind pfet model sky130_fd_pr__pfet_01v8_lvt d X g VDD s VDD b VDD}
    MUY  {kind pfet model sky130_fd_pr__pfet_01v8_lvt d Y g G s VDD b VDD}
    MGP  {kind pfet model sky130_fd_pr__pfet_01v8 d G g TSB s IU b VDD}
    MGU  {kind pfet model sky130_fd_pr__pfet_01v8 d G g TS s VDD b VDD}
    MIP  {kind pfet model sky130_fd_pr__pfet_01v8 d TSB g TS s VDD b VDD}
    MIN  {kind nfet model sky130_fd_pr__nfet_01v8 d TSB g TS s VSS b VSS}
    MBPA {kind pfet model sky130_fd_pr__pfet_01v8 d AN g A s VDD b VDD}
    MBNA {kind nfet model sky130_fd_pr__nfet_01v8 d AN g A s VSS b VSS}
    MBPB {kind pfet model sky130_fd_pr__pfet_01v8 d BN g B s VDD b VDD}
    MBNB {kind nfet model sky130_fd_pr__nfet_01v8 d BN g B s VSS b VSS}
    MS1A {kind pfet model sky130_fd_pr__pfet_01v8 d N1 g AN s VDD b VDD}
    MS1B {kind pfet model sky130_fd_pr__pfet_01v8 d QI g QB s N1  b VDD}
    MS1C {kind nfet model sky130_fd_pr__nfet_01v8 d QI g AN s VSS b VSS}
    MS1D {kind nfet model sky130_fd_pr__nfet_01v8 d QI g QB s VSS b VSS}
    MS2A {kind pfet model sky130_fd_pr__pfet_01v8 d N2 g BN s VDD b VDD}
    MS2B {kind pfet model sky130_fd_pr__pfet_01v8 d QB g QI s N2  b VDD}
    MS2C {kind nfet model sky130_fd_pr__nfet_01v8 d QB g BN s VSS b VSS}
    MS2D {kind nfet model sky130_fd_pr__nfet_01v8 d QB g QI s VSS b VSS}
    MQP  {kind pfet model sky130_fd_pr__pfet_01v8 d Q g QB s VDD b VDD}
    MQN  {kind nfet model sky130_fd_pr__nfet_01v8 d Q g QB s VSS b VSS}
}

# Pair area from the offset target and the kit's Pelgrom coefficient; the
# DAC unit mirrors IU one to one, the tails tail_to_unit times its width.
design {
    offset_sigma_mv   3.5
    pair_l_um         0.6
    pair_finger_w_um  8
    tail_l_um         4
    tail_finger_w_um  8
    tail_to_unit      160
    unit_w_um         2.4
    unit_l_um         2
    dac_fixed_units   8
    dac_bits          {1 2 4 8}
    latch_in_w_um     4
    latch_in_l_um     0.15
    latch_p_w_um      1
    latch_p_l_um      0.15
    latch_n_w_um      1
    precharge_w_um    0.84
    source_precharge_w_um 0.42
    reset_w_um        0.84
    buffer_n_w_um     0.42
    buffer_p_w_um     0.84
    logic_l_um        0.15
    logic_n_w_um      0.84
    logic_p_w_um      2
    clock_n_w_um      2
    clock_p_w_um      4
    switch_w_um       0.42
    output_n_w_um     1.5
    output_p_w_um     3
    dummies           2
}
