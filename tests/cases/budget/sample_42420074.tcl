# Sample 42420074 (signoff's --seed 4242, sample 74) at ff_hot, the one
# sample of a 300-sample draw that held past the engine's held residual
# budget. Figures in mV, from signoff sim of the trim and zero benches at
# that seed on the commit before the cell files, and from the held-drift
# decks of the same sample (Vo at every code of the sample and of its
# nominal twin). Labelled by reading each run's printed values.
seed 42420074
corner ff_hot
code 3
held_mv -1.3591
e_mv -0.875
m_mv 1.147
a 1.1932
b -0.1878
rest_mv -0.097
sample_room_mv {-5.877 -4.055 -2.527 -0.875 1.080 2.566 3.824 5.195}
nominal_room_mv {-7.426 -5.525 -3.727 -2.022 -0.399 1.148 2.626 4.042}
sample_corner_mv {-7.300 -5.149 -3.309 -1.359 0.880 2.639 4.158 5.781}
nominal_corner_mv {-8.850 -6.622 -4.513 -2.510 -0.603 1.217 2.957 4.624}
