Operating point of the restart at sf_cold
=========================================

Failure
-------

The macro bench's restart solves the operating point of the whole macro with every cell's Q,
QB and A and every VG held by `.ic`. Each Newton iteration of that operating point cost about
1.1 s on this machine, because ngspice clears the row of every held node by looking up every
node of the circuit (the restart now clamps those nodes instead, doc/notes/wake-up-restart.rst). To cut the number of iterations, the restart was tried with direct Newton
first (ngspice's default) instead of gmin stepping alone (`noopiter`). At tt it converged in
36 iterations on the checkerboard and 39 on its inverse, against about 80 with gmin stepping.
At sf_cold direct Newton failed on both patterns after its 100 iterations, and the gmin
stepping that followed took 87 more, so each operating point took 5 to 6.5 minutes instead of
under 2.

These runs were the restart decks of build/runs/budget_before_macro_tt and
build/runs/budget_before_macro_sf_cold with the transient cut to 0.2 ns, run by hand
(extracted bit cell and sense stage, the rest of the macro from its schematics).

Fix
---

The restart keeps `noopiter`, so its operating point goes to gmin stepping at once, and sets
`gminfactor=100`, the factor by which each gmin step lowers the shunt conductance (ngspice's
default is 10). On the checkerboard restart at sf_cold the operating point then took 58
iterations and 75 s against 86 iterations and 111 s at the default, and 173 iterations at a
factor of 1000. Gmin stepping adapts its factor when a step fails, so a corner where 100 is
too coarse costs iterations, not a wrong state, and the restart still fails unless every held
node sits within 1 mV of its settled value. With ngspice's device bypass, which the writes
use, the same operating point took 64 iterations, and the first 0.2 ns of transient after it
160 iterations instead of 117, so the restarts run without bypass.
