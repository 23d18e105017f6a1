=================
critail run times
=================

1 Whole CI run
==============

`bash .ci/run` on a clean clone with an empty HOME, on this machine's 8 cores, took 19.3
minutes of wall-clock time and 102 minutes of CPU time. That run preceded the last change to the
butterfly bench (the second flip looked for inside its own push), which does not change its
run time. The architecture's budget is
30 minutes on 8 cores and 100 on 2; at 102 CPU minutes a 2-core machine would take about 55
minutes if the benches kept both cores busy.

2 Benches at tt
===============

The table gives wall-clock minutes of one bench at tt through `signoff sim`, measured while
seven other simulations shared the cores.

============================================ =======
Bench                                        Minutes
============================================ =======
macro                                        8.0
hold_leakage                                 1.1
butterfly, one sample without mismatch       0.1
column_read                                  0.5
power                                        1.5
holdbias                                     0.1
cell                                         0.1
============================================ =======

The macro bench is the longest, within the plan's 10 minutes a corner. Its hold runs at ss_cold
power up instead of solving an operating point, which adds little. The trim sweep of all five
corners (`make trim-codes`) took about 26 minutes in parallel and is not part of CI.
