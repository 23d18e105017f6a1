Hold timelines sized for each corner
====================================

Failure
-------

The hold benches settled every hold for 100 s in steps of up to 5 s, and the butterfly then
ramped its noise over 600 s, at every corner. That timeline was sized for VG at the low codes
of the earlier taps, where it took seconds to settle at -40 C. It made the cold corners the
slowest part of the sign-off. With code 2 at 25/200 of vdd the butterfly took 2.1 minutes of
CPU time a sample at ss_cold (`signoff sim signoff/critail.toml butterfly --corner ss_cold
--samples 3 -j 1 --out build/runs/budget_before_butterfly_ss_cold`), 64 minutes for its 30
samples, and hold_leakage 11.2 minutes there (build/runs/budget_before_hold_leakage_ss_cold).

Cause
-----

At -40 C and abstol 1e-18, steps of seconds fail Newton again and again. The stored-1 push of
sample 2 of that run, repeated by hand on its deck with ngspice's statistics, needed 20798
Newton iterations for 641 time points, 129 of them rejected, and 45 s of analysis. The same
happens in the settled part of a macro settling run: at ss_cold its first 3 s took 582
iterations and 12 s, the next 27 s with steps of 0.75 s took 4450 iterations and 81 s.

VG itself settles far sooner. At code 2 it comes within 10 mV of its settled value in 0.75
to 2.1 s at ss_cold, 0.33 to 0.52 s at sf_cold, 11 to 17 ms at tt, 1.1 to 1.4 ms at fs_hot
and 0.1 ms at ff_hot (every push of the 30-sample butterfly runs in doc/runtimes.rst), so the
slowest row at each end is twice as fast for about every 14 K.

Fix
---

Each hold bench sizes its timeline at -40 C and runs it faster at a warmer corner by
2^(-(T + 40) / 15) (holdarray.time_scale), so that the slowest process keeps its margin. At
-40 C:

============ ============ ========= ================= ==========================================
Bench        Settling     Ramp      Longest step      Checks
============ ============ ========= ================= ==========================================
butterfly    30 s         180 s     0.75 s (1.5 s     VG drift under 10 mV between quarter means,
                                    above 0 C)        VG within 10 mV in an eighth of the settling
macro        10 s         none      0.75 s            VG drift under 5 mV over the second half
hold_leakage 10 s         none      0.75 s            VG drift under 5 mV over the second half
============ ============ ========= ================= ==========================================

The butterfly keeps the longer settling because its ramp must stay slow against VG. Its step
moves the noise by vdd/800 below 0 C and by vdd/400 above, as before, because at -40 C the
longer step cost three times the iterations. A first version doubled the speed every 11 K.
At fs_hot VG then reached its 10 mV band only at 0.13 to 0.15 of the settling, lagged the
ramp, and the SNM of samples 1 to 3 read 4.5 to 8.4 mV above the previous bench on the same
netlist and headers. With 15 K they read within 3.1 mV of it, and the bench now fails a push
whose VG takes more than an eighth of the settling.

The macro's settled state at ss_cold after 10 s lay within 0.39 mV of the one after 30 s on
every held node, with a VG drift of 0.47 mV, in a third of the time. hold_leakage at ss_cold
gave a trimmed current of 1.0576e-05 nA per bit after 10 s, against 1.0521e-05 nA after
100 s on the same netlist, and its runs took 15 to 30 s instead of 4 to 6 minutes. The
figures before and after at every corner are in doc/runtimes.rst.
