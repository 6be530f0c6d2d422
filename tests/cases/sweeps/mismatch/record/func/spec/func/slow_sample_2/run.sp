* run at ss, 0.65 V, 0 C, res high, cap high
.option seed=2 gmin=1e-18
.end
