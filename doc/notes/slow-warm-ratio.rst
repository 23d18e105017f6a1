Slow process ungated when warm
==============================

Failure
-------

The locked corners take the slow process at -40 C only, where its leakage ratio was 11. At
25 C and 105 C, with 1.62 V and 1.98 V, hold_leakage at the code that a trim keeps there
(code 2, 26/200 of vdd) gave 1.37 (25 C, 1.98 V), 1.92 (25 C, 1.62 V), 2.48 (105 C,
1.62 V) and 1.90 (105 C, 1.98 V), under the 3 of the specification (schematic periphery,
extracted bit cell, run build/runs/slow_warm_old with the tail of W 2 um and L 0.5 um).

Cause
-----

The ungated leakage of a row is the off current of the cells' nfet_01v8_lvt pull-downs
(M1, M2, L 0.15 um). Raising VG does not turn them further off, because the gate of an off
pull-down is the low storage node, which sits at VG. VG cuts their current only through the
body effect and DIBL, so the ratio needs VG at 0.2 V to 0.5 V, and VG rises only as far as
the starved tail lets it.

The tail was a single nfet_01v8 of W 2 um and L 0.5 um. At HS of 0.21 V its current over
that of one pull-down ranged from 0.15 (sf) to 150 (fs at -40 C) over the five processes
and -40 to 105 C, because the long, wide device hardly moves with the process while the
short lvt pull-downs move by three decades. At the slow process the tail was therefore 6 to
60 times stronger against its cells than at the fast process, and a tap of the same ratio
of vdd kept VG at 0.05 V to 0.19 V there. Code 2 could not come down for the slow process,
because the trim keeps it for every process whose code 0 retains, and the fast and sf
processes need it at 105 C (doc/notes/trim-window.rst).

Attempts
--------

1. Taps: code 0 at VSS and code 1 at 8/200, so that the trim tells the slow process,
   which retains at HS 0, from the fast and sf processes, with code 2 at 18/200 for the
   slow one. The array's hold curves of the slow process against a continuous HS put its
   ratio at 18/200 at 3.9 or more at 60 C and 105 C (runs build/runs/curve_ss_105_1.62,
   curve_ss_105_1.98 and curve_ss_60_1.98 of benches/curves.toml). But the trim controller,
   against the model with the product's hold of 1.34 s a code, kept code 2 for the fast and
   sf processes trimmed at -40 C too, because their loss at code 0 takes 3 to 6 s there
   (run build/runs/window_codes_taps), and 18/200 leaves ff at 105 C about 0.4 V across its
   cells (doc/curves/snm_ff_hot.csv). Not kept.
2. Tail of four separate nfet_01v8 of W 0.42 um and L 0.15 um. A finger's current over a
   pull-down's stays between 0.08 and 0.3 at every process and temperature. The slow
   process then reached 4.8 to 55 with code 2, but at ss_cold the tail carried almost
   nothing: VG in the butterfly row rose to 1.34 V within 40 s, leaving 0.28 V across the
   cells, and hold_leakage's VG still moved 26 mV late in its 10 s of hold (runs
   build/runs/bf_ss_cold and build/runs/hl_ss_cold). Not kept.
3. One nfet_01v8 of W 1.5 um and L 0.15 um, with the taps unchanged. Its current over a
   pull-down's stays within 0.28 to 2.0 over every process and temperature, and it grows
   towards the cold. By the hold model every process's edge then lies below code 0 from
   -40 C to 105 C at both supply ends, so every trim keeps code 2. The tail also pulls VG
   lower in access, and while RWL is high every cell of the read row that stores a 1
   conducts from VDDA through M7 and M8 into VG, so REN became a pulse that ends about 3 ns
   after the falling clock edge (seven inverters of L 1 um). Not kept yet, for the reasons
   below.

Status
------

The third attempt met the four slow-warm cases and kept every other row in single runs
(schematic periphery, extracted bit cell), as the next table gives.

============================ ============ ============= ==================================
Case                         W 2, L 0.5   W 1.5, L 0.15 Run of the new tail
============================ ============ ============= ==================================
ss, 25 C, 1.62 V             1.92         6.91          build/runs/slow_warm_new
ss, 25 C, 1.98 V             1.37         4.69          build/runs/slow_warm_new
ss, 105 C, 1.62 V            2.48         3.57          build/runs/slow_warm_new
ss, 105 C, 1.98 V            1.90         3.31          build/runs/slow_warm_new
tt, 0 C, 1.98 V              not run      5.94          build/runs/hl15_tt_0_198
tt                           4.96         7.77          build/runs/hl15_tt
fs_hot                       3.55         4.46          build/runs/hl15_fs_hot
============================ ============ ============= ==================================

The old tail's ss figures are from build/runs/slow_warm_old, its tt and fs_hot figures from
the clean-clone CI run at commit 1d85e7c. With the third attempt the fast process held with
code 2 at 105 C and 1.62 V kept 121.7 mV at mean minus 3 sigma of 30 samples
(build/runs/cross_ff_lv_w15), the supply power with the RWL pulse was 0.214 mW
(build/runs/power_pulse, against 0.312 mW without the pulse), read_access at ss_cold 2.07 ns,
model_agreement 2.08% at ss_cold, and hold_gmin at ss_cold 4.94%, close to its 5%.

Its clean-clone CI run (commit 0b55878, kept on the branch tail-l015) did not pass, for
two reasons:

- At ss_cold the tail at code 2 carries so little that a mismatch sample can leave VG
  settling for 27 s (butterfly sample 23), over an eighth of the bench's 40 s of hold, so
  hold_snm gave no figure there.
- The trim controller's flow ran over its own limit of 900 s in that loaded run (the flow
  now runs under the sign-off's time for its bench alone). The macro bench took
  about 30 minutes a run there and the sign-off part 76 minutes, but a clean-clone run of
  the W 2 um L 0.5 um tail on the same day (commit 28b9292) took about 30 minutes a macro
  run as well, so the run time does not come from the tail.

The tail of the product is therefore still W 2 um and L 0.5 um, and after these three
attempts the slow-warm row stays in signoff/pending with its figures until the rest of the
specification is built. What remains is a tail that keeps the slow process at -40 C away from the
junction-balanced VG with mismatch, for example a slightly wider device or a code 2 a unit
higher for the new tail, checked with the butterfly's 30 samples at ss_cold.
