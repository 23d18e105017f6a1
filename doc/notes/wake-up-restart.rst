Wake-up after hold as a restart
===============================

Failure
-------

The first macro bench ran the wake-up and the reads in the same trapezoidal transient that had
settled hold for 100 s at gmin 1e-17 and abstol 1e-18. It stopped with 'timestep too small' at
the first edges after hold at sf_cold, and at tt and ff_hot on three of four runs with other
data patterns. Two attempts at sf_cold (100 s and 1 ms of settling before the edge) failed the
same way, so the long steps were not the cause.

Fix
---

The bench now settles hold in a Gear run (gmin 1e-17, abstol 1e-18) and takes every cell's Q,
QB and A and every row's VG at its end. A second run starts from that state at ngspice's
ordinary tolerances: clamps hold those 784 nodes while the operating point of the rest of the
macro is solved (see the cost below), then release them for 1 us more of hold, the wake-up and
a read of every row. The run fails unless each held node at the operating point is within 1 mV
of its settled value (restart_error_mv), and it prints how far any held node moved during the
1 us of hold (hold_drift_mv). At tt on the checkerboard the restart read every row right with
a restart error of 0 and a hold drift of 1.4 mV (build/signoff/macro_tt).

Second data pattern
-------------------

The bench's second pattern (SIGNOFF_PATTERN 1: a pseudo-random word per row from a fixed
seed, then its inverse) was run once at tt outside CI with
`signoff sim benches/macro_pattern.toml macro --corner tt --at pattern=1 --out
build/signoff/macro_pattern`, on the schematic periphery with the extracted bit cell and sense
stage, at code 4. It gave 0 wrong bits (0 on the reads after each write, 0 cells lost in
either settled hold, 0 on the reads after either restart), a restart error of 0, a hold drift
of 1.44 mV and a VG drift of 0.23 mV, in 11.2 minutes with its two chains side by side.

Cost of the restart's operating point
-------------------------------------

The restart first held its 784 nodes by `.ic` while the operating point was solved. ngspice's
load of a `.ic` node clears that node's row by looking up every node of the circuit in the
matrix, so with 22679 equations each Newton iteration cost about 2 s against 0.04 s without
`.ic`: on the checkerboard restart of a macro run at tt, the operating point took 87
iterations and 193 s (gmin stepping with KLU at pivrel 0.1, noopiter, gminfactor 100), and the
whole restart 491 s.

The restart therefore clamps the held nodes instead: each by a behavioural current of
1 mS times its distance from its settled value, switched off over the second nanosecond. At
the settled state the clamps carry next to nothing, so the operating point still puts every
held node on its value; the restart fails unless each is within 1 mV (restart_error_mv). On
the same deck the clamped operating point took 95 iterations and 4 s. The deck's options
stay: at KLU's default pivot tolerance the clamped operating point took 220 iterations. These
runs are the restart deck of the macro run at tt in build/signoff/critail.sim.macro, run by
hand with the sign-off's start-up file and the transient cut to 2 ns (build/runs/restart_clamp;
schematic periphery, extracted bit cell and sense stage). A whole macro run at tt with the
clamps (`signoff sim benches/macro_pattern.toml macro --corner tt --out
build/signoff/macro_clamp`, on the checkerboard) read every row right, with a restart error of
0 and a hold drift of 0.377 mV against 0.382 mV with `.ic`, and each restart took about 4
minutes against 8.8.

The 1 us of hold in the restart has nothing moving, so the restart's maximum step is 20 ns
instead of 1 ns; the clock's breakpoints and the truncation error set the steps at the
edges. On the same deck that took the transient from about 4 minutes to 2.5 minutes and read
every row right.
