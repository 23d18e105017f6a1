=================
critail run times
=================

1 Whole sign-off run
====================

CI runs `signoff run` on signoff/critail.toml and signoff/critail_column.toml with one job a
core, and no more jobs than the memory holds runs of the whole macro or array (2.6 GB each),
which is six on this machine's 24 GB. Every ngspice run uses one core, so the sum of the runs'
CPU time over the job count is the shortest the run can take. The aim is 30 minutes and 150
CPU-minutes on 8 cores, so that a 2-core machine finishes in about 80 minutes. The CI run of
the previous release took 45 minutes and about 260 CPU-minutes.

The clean-clone CI run of 26 December 2026 at commit 1d85e7c (`bash .ci/run` with an empty
HOME, eight jobs, before the job count followed the memory) took 38 minutes and 193
CPU-minutes (user and system time of the whole job), with the four trim-window rows. It
missed the aim on both counts, and the item stays in signoff/pending (ci_budget). The next
table gives each bench's minutes in that run, the sum of its runs' wall-clock times, which in a
run of one ngspice process a job is close to their CPU time.

============ ============================================ ======= ==================================
Bench        Runs                                         Minutes Slowest run
============ ============================================ ======= ==================================
macro        5 corners and 2 window rows                  108.8   17.7 (sf_cold)
butterfly    5 corners and 2 window rows, 30 samples each 35.9    0.5 a sample (sf_cold)
model        5 corners                                    13.7    6.8 (ss_cold)
trim_flow    1                                            11.4    11.4
column_read  5 corners                                    5.1     1.1 (sf_cold)
hold_leakage 5 corners                                    4.3     1.3 (ss_cold)
power        tt                                           2.9     2.9
trim_logic   1                                            1.7     1.7
holdbias     5 corners                                    under 1 under 0.4
cell         5 corners                                    under 1 under 0.1
faults       3 faults, the model bench again at 5 corners 5.8     (wall-clock)
column       the drawn column's configuration             0.9     (wall-clock)
============ ============================================ ======= ==================================

The macro bench is the item that stands in the way: it alone took 109 CPU-minutes, seven runs
of 12 to 18 minutes each in the loaded run, against 12 to 14 CPU-minutes each alone (section
2.1). The sign-off started the two window rows' macro runs only after the five corners' runs
had ended, so they set the wall-clock time of the spec part, 31 minutes.

The clean-clone CI run of 27 December 2026 at commit 62ba70e (six jobs, the restarts' held
nodes clamped instead of fixed by `.ic`) took 63 minutes and 310 CPU-minutes, with the four
slow-warm hold_leakage runs added: the spec part 49 minutes, the faults 13 (the model bench
again, 10 minutes at ss_cold). Its benches' minutes, summed as above: macro 134.3 (seven runs
of 18 to 21 minutes, each restart about 4.3), butterfly 58.9, model 23.4 (13.8 at ss_cold),
trim_flow 17.8, hold_leakage 10.1, column_read 5.9, power 3.8, trim_logic 2.0, holdbias 2.0
and cell 0.5. On the same day, before the clamps, the restarts of a macro run took about 8.5
minutes each and a clean-clone run of commit 28b9292 had its corner macro runs at up to 30
minutes; this machine's speed varies from day to day, so the minutes of different days
compare only roughly. The window rows' macro runs started 28 minutes in, after the runs of
the locked rows, and ended the spec part.

The clean-clone CI run of 27 December 2026 at commit 68a55a2 (the same circuits and benches
as 62ba70e, on a faster day of the machine) took 27 minutes and 132 CPU-minutes, within the
aim on both counts: the spec part 22 minutes, the faults 5. Its benches' minutes, summed as
above: macro 61.1 (seven runs of 8.0 to 9.3 minutes), butterfly 18.7, model 8.7 (4.2 at
ss_cold), trim_flow 9.7, hold_leakage 4.1, column_read 3.2 and power 1.9. The two runs of the
same design differ by a factor of 2.3, so the aim holds only on the machine's faster days and
the item stays in signoff/pending. The next run, of commit cacdddc (documents only), took 24
minutes and 123 CPU-minutes, with macro runs of 7.0 to 9.1 minutes and the trim flow 8.5, and
that of commit e7b322f (column_read and power as plain decks) 20 minutes and 102 CPU-minutes:
macro 47.5 (runs of 6.1 to 7.5 minutes), butterfly 15.0, trim_flow 7.2, model 6.9,
hold_leakage 3.3, column_read 2.1 and power 1.3.
The run of commit c14c8a5 (documents only), later that day, took 52 minutes and 256
CPU-minutes, on a slower day again; its benches' minutes were not kept.

Memory bounds the jobs as well. Every ngspice run of the whole macro or of the array holds
about 2.6 GB, and at most six may run at once. The macro bench, hold_leakage, column_read and
power each hold one such run at a time, and the macro bench runs its two chains one after the
other. With eight jobs the run above had five macro runs and three column_read runs going at
once, 16 GB in all.

2 Benches
=========

Every figure below is the CPU time (user and system) of `signoff sim` with `-j 1`, from the
time command around it, so it includes the sign-off's own netlisting and extraction of the
drawn cells, about 10 s a run. "Before" is the bench of the previous release, "after" the
present one. The bit cell and the sense stage are extracted, the rest of the macro comes from
its schematics with estimated wire loads.

2.1 macro
---------

The macro bench runs six ngspice jobs of the whole macro for each corner, one after the other:
for each pattern a write, a settling of hold and a restart. The table gives the CPU-minutes.

============ ============== ============== ==========================================
Corner       Before         After          Runs (after)
============ ============== ============== ==========================================
tt           17.7           12.2 to 13.2   build/runs/budget_after1_macro_tt,
                                           build/runs/budget_after_macro_tt
ss_cold      not run        12.7 to 15.5   build/runs/budget_after_macro_ss_cold,
                                           build/runs/budget_final_macro_ss_cold
sf_cold      15.8           14.1           build/runs/budget_after_macro_sf_cold
ff_hot       not run        11.7           build/runs/budget_after_macro_ff_hot
fs_hot       not run        12.7           build/runs/budget_after_macro_fs_hot
ff window    not run        13.2           build/runs/budget_after_macro_window_ff
sf window    not run        11.7           build/runs/budget_after_macro_window_sf
============ ============== ============== ==========================================

The before-runs are build/runs/budget_before_macro_tt and budget_before_macro_sf_cold, with
code 2 at 25/200 of vdd. In the CI run of section 1 a macro run took 16 to 18 minutes at the
corners and 12 to 13 minutes for the window rows. At tt there the writes took 4.8 minutes
(33 cycles with a read after every write) and 2.5 minutes (17 cycles), each settling of hold
0.45 minutes and each restart 4.2 minutes (an operating point with 784 nodes held, 1 us of
hold and 18 cycles of reads), about 8.5 s a cycle of the whole macro.

2.2 butterfly
-------------

A sample runs both pushes in one ngspice process. The table gives, for 30 samples, the
ngspice CPU-minutes before and after on the same netlist and mismatch draws, the CPU-minutes
of the whole sign-off command after (which adds about 1.3 s a sample of its own and of
Python), and the slowest sample's ngspice time.

============ ============ ============ ============ ============ ====================================
Corner       ngspice      ngspice      Command      Slowest      Run (after)
             before       after        after        sample
============ ============ ============ ============ ============ ====================================
tt           4.6          2.8          3.4          12 s         build/runs/budget_after_butterfly_tt
ss_cold      44.4         5.2          5.9          16 s         build/runs/budget_after_butterfly_ss_cold
sf_cold      7.8          5.2          5.7          19 s         build/runs/budget_after_butterfly_sf_cold
ff_hot       3.0          2.2          2.9          8 s          build/runs/budget_after_butterfly_ff_hot
fs_hot       3.2          1.8          2.5          6 s          build/runs/budget_after_butterfly_fs_hot
ff window    not run      2.4          3.1          12 s         build/runs/budget_after_butterfly_window_ff
sf window    not run      2.4          3.0          11 s         build/runs/budget_after_butterfly_window_sf
============ ============ ============ ============ ============ ====================================

The after-runs were `signoff sim signoff/critail.toml butterfly --corner C --at window=0
--at temp=T -j 1 --out RUN`, with T the corner's own temperature, and with window=1 and
temp=105 for the window rows. The two `--at` keep the window rows from running again at every
corner. The before-runs are those of section 3. In a loaded sign-off the slowest sample took
27 s (sf_cold).

2.3 hold_leakage
----------------

The bench settles the array at the trimmed code and at code 15, and at tt and ss_cold once
more at gmin/10. The table gives the CPU-minutes of `signoff sim signoff/critail.toml
hold_leakage --corner C -j 1 --out RUN`. The before-runs at tt and ss_cold had code 2 at
25/200 of vdd, the others 26/200. On the 25/200 netlist the present bench took 1.05
CPU-minutes at ss_cold without the sign-off's own share (build/runs/budget_new3_hold_leakage).

============ ============== ============== =================================================
Corner       Before         After          Runs
============ ============== ============== =================================================
tt           0.84           0.75           build/runs/budget_before_hold_leakage_tt,
                                           build/runs/budget_after_hold_leakage_tt
ss_cold      11.18          1.04           build/runs/budget_before_hold_leakage_ss_cold,
                                           build/runs/budget_after_hold_leakage_ss_cold
sf_cold      0.67           0.56           build/runs/budget_before_hold_leakage_sf_cold,
                                           build/runs/budget_after_hold_leakage_sf_cold
ff_hot       not run        0.50           build/runs/budget_after_hold_leakage_ff_hot
fs_hot       not run        0.51           build/runs/budget_after_hold_leakage_fs_hot
============ ============== ============== =================================================

3 Figures before and after
==========================

Each comparison below ran the bench of the previous release and the present one on the same
netlist and header, so that the circuit and the mismatch draw are the same. Where the
after-run came from `signoff sim`, the before-run was the previous bench run by hand with the
after-run's header and netlist of each sample or corner.

The butterfly's figure is the mean minus 3 sigma of snm_mv over 30 samples, with the same
30 mismatch draws before and after. The after-runs are those of section 2.2. Each before-run
was the previous bench run by hand on every sample's header of the after-run, output in
build/runs/budget_before30_butterfly_C.

============ ============ ============ ========================================
Corner       Before (mV)  After (mV)   After minus before, per sample (mV)
============ ============ ============ ========================================
tt           216.98       217.45       -4.0 to 2.5, mean -0.71
ss_cold      253.57       254.70       -1.2 to 2.9, mean 0.57
sf_cold      176.29       176.62       -0.7 to 2.6, mean 0.46
ff_hot       191.41       191.53       -2.9 to 3.4, mean -0.02
fs_hot       207.50       208.06       -2.8 to 3.5, mean 0.34
============ ============ ============ ========================================

A push is quantized by its time step, which moves the noise by vdd/400 (4 to 5 mV) above
0 C and by vdd/800 below, so a sample's figure moves by a few mV with the time points. The
window rows gave 142.78 mV (ff at 105 C) and 116.59 mV (sf at 105 C) after, and were not run
before on the same netlists.

hold_leakage was run before and after on the same netlists at tt and ss_cold (code 2 at
25/200 of vdd, the before-runs' netlists) and at sf_cold (26/200), the after-runs by hand on
those folders (build/runs/budget_new3_hold_leakage/C).

============ ======================== ======================== ====================== ======================
Corner       trimmed_na before        trimmed_na after         ratio before, after    gmin_change_pct
============ ======================== ======================== ====================== ======================
tt           0.0029725                0.0029725                6.2225, 6.2225         0.0051, 0.0060
ss_cold      1.0521e-05               1.0576e-05               14.497, 14.420         0.65, 1.69
sf_cold      8.6391e-05               8.6619e-05               8.9786, 8.9544         not run there
============ ======================== ======================== ====================== ======================

At ss_cold the trimmed current is about 2.7 pA in all. Runs there with other step sizes and
settling times gave 1.037e-05 to 1.058e-05 nA per bit and a gmin change of 0.23 to 3.5 %, so
the figure's own spread there is about 3 % and the hold_gmin row's about as large. The VG
drift over the second half of the settling was 1.9 mV after (0.16 mV before), against a limit
of 5 mV.

Every macro run before and after read back every bit of both patterns (bit_errors 0), with
the restart's operating point on the settled state (restart_error_mv 0) and the held nodes
within 0.37 to 1.71 mV over the hold.

4 What keeps the hold benches short
===================================

The levers below change how the transients are run, not what they measure.

- Hold timelines are sized at -40 C and run faster at warmer corners (doc/notes/hold-timeline.rst).
- A butterfly push stops once a cell of the row has flipped or collapsed, long after the loss
  that sets its SNM, and both pushes of a sample share one ngspice process, which saves the
  3 s that loading the kit's models and the row costs (doc/notes/butterfly-levels.rst).
- The macro bench's writes take steps of up to 5 ns and use ngspice's device bypass, which
  left the time points unchanged, moved the stored state by 1 uV at most and cut a write by
  a quarter. The restarts run without bypass, because it moved their hold drift from 0.45 to
  0.71 mV at sf_cold. The restart's operating point lowers gmin by a factor 100 a step
  (doc/notes/restart-gmin-steps.rst).
- The restart clamps its 784 settled nodes with behavioural currents instead of `.ic`, whose
  load in ngspice looks up every node of the circuit for each held node: the operating point
  of a restart at tt took 4 s instead of 193 s (doc/notes/wake-up-restart.rst).
- The macro bench runs its two chains one after the other everywhere.

Three levers were tried and dropped. Stimulus sources written as B-source PWLs, which set no
breakpoints, halved the time points of a write but took more Newton iterations and stored
wrong data in some cells. Gear integration for a write took 30 % more time points. Direct
Newton for the restart's operating point failed at sf_cold (doc/notes/restart-gmin-steps.rst).

5 Runs outside CI
=================

`make trim-codes`, five fits of the hold model through the sign-off command and five runs of
the trim controller in Icarus, took 30 s. `make crossings` took about 10 minutes for the block
benches, and `python3 benches/crossings.py --codes` about 20 minutes for its three macro runs
side by side. The macro bench on its second data pattern took 11.2 minutes at tt with its
chains side by side. These figures are from the previous release; `make trim-codes`, which now
writes the window codes as well, took 2.7 minutes (build/runs/trim_codes_final.txt).
