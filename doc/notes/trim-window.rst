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

Code 2 trades the SNM of the fast and the sf process at 105 C against the leakage ratio of the
processes that keep code 2 at their own corner. The next table gives both against HS as a
fraction of vdd: the nominal SNM of ff at 105 C and 1.881 V (5% under the trim's 1.98 V), and
the leakage ratio at tt and fs_hot.

======== =============== ======== ============
HS / vdd ff at 1.881 V   tt ratio fs_hot ratio
         SNM (mV)
======== =============== ======== ============
0.120    129.9           7.8      4.1
0.125    141.5           6.2      3.8
0.130    152.4           5.0      3.6
0.140    173.0           3.2      3.0
======== =============== ======== ============

The SNM column comes from the butterfly bench with HS from a source (schematic periphery,
extracted bit cell, run build/runs/snm_ff_lv5 of ``signoff sim benches/curves.toml butterfly
--corner ff_hot --samples 0 --at vdd=1.881 --at hs_fraction=0.12,0.125,0.13,0.14``). The
ratios come from the hold model fitted at each corner, with the tail's current interpolated
in its logarithm between taps (runs build/runs/fit_tt and build/runs/fit_fs_hot of
``signoff sim benches/model_fit.toml model_fit``). At tt the array's own hold curve
(doc/curves/hold_tt.csv) gives 4.95 at 0.130 and 6.96 at 0.1225.

Code 2 first went to 25/200 of vdd, which kept tt above the stretch ratio of 5. With 30
mismatch samples at 105 C it left ff 132.4 mV at mean minus 3 sigma (build/runs/window_snm_ff)
and 115.6 mV at 1.881 V (build/runs/window_snm_ff_lv5), but the sf process at 105 C only
108.2 mV (build/runs/window_snm_sf105), under the 110 mV that the critail architecture
(section 7) budgets for a code held away from its trim temperature. Nominal runs of the sf,
ss and tt processes at 25 to 105 C with code 2 (build/runs/window_nominal) showed sf at 105 C
as the weakest: 131.8 mV nominal against 147.0 mV at 75 C, where its edge is highest, because
its cells keep less supply at 105 C. Code 2 therefore went to 26/200. That costs the stretch
ratio at tt (4.96) as well as at fs_hot (3.55), both above the limit of 3; the critail
architecture (section 6) allows the stretch to be traded for one trim over the whole range.

Codes 0 (13/200) and 1 (19/200) lie above every process's edge at -40 C by the physical model
(67 mV of HS or less) and above tt's and sf's edges at every temperature (below 0.06 of vdd),
so those processes keep code 2 wherever they are trimmed. ff's hot edge, 0.070 of vdd at
1.98 V, lies between codes 0 and 1, so ff_hot retains from code 1 and keeps code 3; its edge at
1.62 V, 0.082 of vdd, lies below code 1 as well. Above code 2 the ladder steps by 5 units
(0.025 of vdd), so that two codes above any edge inside the ladder leave a hot fast die about
0.05 of vdd of HS above its edge.

Results
-------

The window rows hold the lowest code that a trim anywhere in -40 to 105 C keeps (code 2 for
every process, benches/window_codes.csv) where it leaves the cells the least supply, with 30
mismatch samples, and read the macro back there. The next table gives them with the runs
outside CI at other conditions (mixed: extracted bit cell and sense stage, the rest from its
schematics).

=================================== ============== ============== ============================
Case                                Mean - 3 sigma Wrong bits     Run
                                    (mV)
=================================== ============== ============== ============================
ff, 105 C, 1.98 V (window_snm_ff)   142.8          0              clean-clone CI run, 1d85e7c
sf, 105 C, 1.62 V (window_snm_sf)   116.6          0              clean-clone CI run, 1d85e7c
sf, 75 C, 1.62 V                    129.8          not run        build/runs/window_snm_sf75_26
ff, 105 C, 1.881 V                  126.0          not run        build/runs/window_snm_ff_lv5_26
=================================== ============== ============== ============================

The last two rows are ``signoff sim signoff/critail.toml butterfly`` with ``--at code=2`` and
``--at temp=75`` or ``--at vdd=1.881``. The fast process trimmed cold and held at 105 C and
1.62 V, the full supply crossing, leaves 99.75 mV nominal with code 2 (build/signoff/cross_ff_lv,
27 December 2026)
and stays listed in signoff/pending (crossing_trim_supply).
