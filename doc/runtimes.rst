=================
critail run times
=================

1 Whole CI run
==============

`bash .ci/run` on a clean clone with an empty HOME, on this machine's 8 cores, took 19.3
minutes of wall-clock time and 102 minutes of CPU time in one run, and 20.3 and 112 minutes
in the next, in which the macro bench at ss_cold hit its time-out of 20 minutes (now 30). The
architecture's budget is 30 minutes on 8 cores and 100 on 2; at 112 CPU minutes a 2-core
machine would take about an hour if the benches kept both cores busy.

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

The macro bench is the longest. It stays within the plan's 10 minutes a corner at tt, but at
ss_cold, where every hold run powers up instead of solving an operating point, it took 19
minutes in one CI run and more than 20 in the next, over that budget. The trim sweep of all five
corners (`make trim-codes`) took about 26 minutes in parallel and is not part of CI.
