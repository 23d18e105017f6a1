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
ordinary tolerances: `.ic` (without `uic`) holds those 784 nodes while the operating point of
the rest of the macro is solved, then releases them for 1 us more of hold, the wake-up and a
read of every row. The run fails unless each held node at the operating point is within 1 mV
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

The first restarts took 8 minutes each at tt, half of it in the operating point. ngspice's
load of a `.ic` node clears that node's row by looking up every node of the circuit in the
matrix, so with 784 held nodes and 22679 equations each Newton iteration cost about 1.25 s
against 0.02 s without `.ic`. With KLU at its default pivot tolerance the operating point
needed about 200 iterations (itl1 1000; at the default itl1 of 100 it went on to gmin
stepping and took as long). Kundert's sparse solver converged in 36 iterations but costs
4 s a load. KLU with `.option pivrel=0.1` converged in 36 iterations and 25 s on the
checkerboard's restart, to the same state (restart error 0). On the inverse pattern's restart
direct Newton still failed at pivrel 0.1 and gmin stepping followed; with `noopiter` gmin
stepping alone solved it in about 80 s, again with a restart error of 0. The restarts use
pivrel 0.1 and noopiter, so each operating point costs about a minute and a half. These runs
were made on the decks of the restarts of one macro run at tt (build/signoff/macro_tt), on
the schematic periphery with the extracted bit cell and sense stage.

The 1 us of hold in the restart has nothing moving, so the restart's maximum step is 20 ns
instead of 1 ns; the clock's breakpoints and the truncation error set the steps at the
edges. On the same deck that took the transient from about 4 minutes to 2.5 minutes and read
every row right.
