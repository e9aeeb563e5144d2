# A normal fit of the cells' retention voltage at fs, 1.08 V, 85 C (the production trim's supply
# and temperature, at the process corner that retains worst), for the tester's many-die run on the
# model (lirsam.tester: each die's 256 cells drawn from it, fixed seed).
# Made by `make tester-vret` (signoff sim signoff/lirsam.toml tester --corner fs --samples 4 -j 2,
# LIRSAM_TESTER_PART=vret), started 2026-12-25 16:30 UTC on branch tester's working tree (commit
# 285f929 with the 5 mV grid that commit 4a1dd03 then committed): the hold bench's butterfly deck (lirsam.snm: 512 bitcell halves of each
# die's 256 cells, word line low, bitline at 0.05 V, the fs hold run's floated level) at VM from
# 0.170 to 0.370 V in 5 mV steps; a cell's retention voltage is the middle of the 5 mV step in
# which its hold margin turns positive. 4 mismatch dies, 1024 cells: mean 0.2766 V, sigma 13.9 mV
# (dies: 0.2755-0.2774 V, 13.6-14.5 mV), range 0.2375-0.3275 V; skew +0.32: the upper tail is a
# little heavier than the fit's (99th percentile 0.3125 V against the fit's 0.3090 V).
mean_v = 0.2766
sigma_v = 0.0139
source = "DC fit at fs, 1.08 V, 85 C: 4 mismatch dies, 1024 cells (make tester-vret)"
