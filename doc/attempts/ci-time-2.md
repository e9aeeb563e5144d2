# CI time, attempt 2: a looser time-step limit (not adopted)

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes).

Tried: the whole-macro decks' transient step limit (TMAX, the field @TMAX@ that lirsam.spice fills,
first value 100 ps) raised to 250 ps, on the costliest kind of run, one die of the write bench at
sf (the deck of the CI run of commit 21673a1, sample 1, with its own cells and header), run by
hand with ngspice's `rusage all` (2026-12-25, 16:25-16:37 UTC).

Where the CPU goes (the 100 ps run, rusage): 19,263 Newton iterations over 4,261 time points (3,390
accepted, 871 rejected), 4.5 iterations a point; 319 of 351 transient seconds are device loading
(PSP 103 through OSDI, about 3,000 devices), 14 s factoring and 3 s solving. The cost is the model's
evaluation at each iteration; the matrix (KLU) is not the bottleneck.

Figure: 389.3 CPU-s at 250 ps against 393.7 CPU-s at 100 ps (1% less): the step is set by the
truncation error at the edges, not by the limit. The figures moved by under 2 ps (slowest flip
0.37227 ns against 0.37233 ns; narrowest word line 0.78427 ns against 0.78556 ns). Not adopted: it
saves nothing.

Adopted instead (measured in the next whole CI run, attempt 3): the write bench's die in two runs of
22 cycles side by side (16% more CPU, half the wall time), because signoff starts the ten write dies
last (the project's rows come after the locked ones) and CI's last 14 minutes were their tail.
