cell ibias
kit sky130A

ports {
    NB  {dir out    about "mirror gate line for ampdet"}
    IU  {dir out    about "unit current sink for the slicer DAC"}
    VDD {dir inout  use power  about "supply, feeds the reference resistor"}
    VSS {dir inout  use ground about "ground"}
}

devices {
    R  {kind resistor model sky130_fd_pr__res_xhigh_po_0p35 top VDD bottom NB body VSS}
    MB {kind nfet model sky130_fd_pr__nfet_01v8 d NB g NB s VSS b VSS}
    MU {kind nfet model sky130_fd_pr__nfet_01v8 d IU g NB s VSS b VSS}
}

# MB keeps the length of ampdet's mirror. load_v is M1's drain, at the
# zero-input OUTP, where the finger share and I1 are simulated.
design {
    iref_ua        1.0
    iu_na          300
    finger_w_um    10.0
    segments       8
    resistor_w_um  0.35
    load_v         0.5
    dummies        2
}
