One trim for the whole temperature range
========================================

Failure
-------

The trim runs once, at start-up, and the part then lives over -40 to 105 C. With the taps of
the previous release (code 2 at 19/200 of vdd) a code kept by a cold trim lost its hold SNM
when the die warmed. An ff die trimmed at -40 C and 1.98 V keeps code 2, because no code
fails in its 1.34 s hold per code. Held at 105 C, code 2 left 0.46 V across the cells: the
butterfly bench at ff_hot with code 2 gave 68.2 mV nominal and 35.6 mV at mean minus 3 sigma
over 30 samples. An sf die trimmed at -40 C and held at 75 C gave 81.7 mV nominal.

Cause
-----

The retention edge moves with temperature. At -40 C the hold currents are femtoamps, every
code of the ladder retains or loses its data only after 10 to 30 s, and the trim ends at its
lowest code, 2. At 105 C the fast process has its edge at about 0.07 of vdd (1.98 V) to 0.08
of vdd (1.62 V), and VG moves six to nine times any step of HS there, so a code just above
the hot edge leaves the cells too little supply. Code 2 had been placed for the cold corners'
SNM and fs_hot's leakage ratio, not for a fast die at its hot end.

Levers
------

The levers were weighed against the measured curves below.

- A hold per code long enough to show a cold loss would take 10 to 30 s a code and pattern,
  tens of minutes for a trim, and the cold edge that it found would still lie far below the
  hot edge of the same die.
- A controller that does not trust a cold pass cannot tell a cold fast die from an fs die at
  any temperature: both retain at every code.
- A floor code in the controller and taps that make the lowest kept code safe hot have the
  same effect on the kept code. With a floor the codes below it never change the result, so
  the taps were moved instead and every code of the ladder keeps a use.
- Tail and cell sizes that flatten the edge against temperature, and a canary row that the
  controller can test in hold, need a new cell, array and layout, and were not taken in this
  release.

The taps were therefore placed so that code 2, the lowest code that any trim keeps, holds
the data with its SNM at the hot end of every process.

Choice of the taps
------------------

Code 2 trades the fast process's SNM at 105 C against the leakage ratio of the processes
that keep code 2 at their own corner. The next table gives both against HS as a fraction of
vdd: the nominal SNM of ff at 105 C at 1.881 V (5% under the trim's 1.98 V), and the leakage
ratio at tt and fs_hot.

======== ====================== =============== ===================
HS / vdd ff, 105 C, 1.881 V (mV) tt ratio        fs_hot ratio
======== ====================== =============== ===================
0.120    129.9                  7.8             4.1
0.125    141.5                  6.2             3.8
0.130    152.4                  5.0             3.6
0.140    173.0                  3.2             3.0
======== ====================== =============== ===================

The SNM column comes from the butterfly bench with HS from a source (schematic, run
build/runs/snm_ff_lv5 of ``signoff sim benches/curves.toml butterfly --corner ff_hot
--samples 0 --at vdd=1.881 --at hs_fraction=0.12,0.125,0.13,0.14``). The ratios come from
the hold model fitted at each corner, with the tail's current interpolated in its logarithm
between taps (runs build/runs/fit_tt and build/runs/fit_fs_hot of ``signoff sim
benches/model_fit.toml model_fit``). At tt the array's own hold curve (doc/curves/hold_tt.csv)
gives 4.95 at 0.130 and 6.96 at 0.1225, within 2% of the model.

Code 2 went to 25/200 of vdd. It keeps tt above the stretch ratio of 5 and fs_hot above the
limit of 3, and leaves ff at 105 C above the 110 mV budget at 5% under its trim supply.
fs_hot gives up the stretch ratio of 5 (5.12 at the previous code 2), which the critail
architecture (section 6) allows for one trim over the whole range.

Codes 0 (13/200) and 1 (19/200) lie above every process's cold edge and above tt's and sf's
edges at every temperature (below 0.06 of vdd), so those processes keep code 2 wherever they
are trimmed. ff's hot edge, 0.070 of vdd at 1.98 V, lies between codes 0 and 1, so ff_hot
retains from code 1 and keeps code 3; its edge at 1.62 V, 0.082 of vdd, lies below code 1 as
well. Above code 2 the ladder steps by 5 units (0.025 of vdd), so that two codes above any
edge inside the ladder leave a hot fast die about 0.05 of vdd of HS above its edge.

Results
-------

The window cases below hold the lowest code that a trim anywhere in -40 to 105 C keeps, at
the process's hot end, with 30 mismatch samples (schematic periphery, extracted bit cell).

============================== ==== ======= ============= =========================
Case                           Code Mean    Mean - 3 sigma Run
============================== ==== ======= ============= =========================
ff, 105 C, 1.98 V              2    152.8   132.4          build/runs/window_snm_ff
ff, 105 C, 1.881 V             2    135.4   115.6          build/runs/window_snm_ff_lv5
sf, 75 C, 1.62 V               2    141.5   120.0          build/runs/window_snm_sf75
============================== ==== ======= ============= =========================

Each run is ``signoff sim signoff/critail.toml butterfly`` at the corner of the case with
``--at code=2`` and the case's ``--at vdd`` or ``--at temp``. The ff and sf cases at 1.98 V
and 1.62 V are rows of the project's configuration (window_snm_ff, window_snm_sf, and the
readback rows window_readback_ff and window_readback_sf on the macro).
