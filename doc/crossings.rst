=====================
critail crossing runs
=====================

1 Crossings
===========

The five locked corners pair slow process with cold and the low supply, and
fast process with hot and the high supply, each with the passives matched to
the transistors. The specification's ranges (ss to ff, -40 to 105 C, 1.62 to
1.98 V, res and cap low or high) also allow the crossings between them. Each
block's shortest bench runs once at these crossings, outside CI, from their
own configuration (benches/crossings.toml). Table 1 lists its corners.

========== ======= ====== ====== ======== ===================================================
Corner     Process Supply Temp   Res, cap Reason
========== ======= ====== ====== ======== ===================================================
tt         tt      1.80 V 25 C   typical  the typical corner that the configuration needs
ss_cold_hv ss      1.98 V -40 C  low      slow and cold with the high supply, fast passives
ff_hot_lv  ff      1.62 V 105 C  high     fast and hot with the low supply, slow passives
gen_cold   tt      1.98 V -40 C  low      the largest current of the hold-bias string
ff_hot     ff      1.98 V 105 C  low      a locked corner, for the macro at the tt code
fs_hot     fs      1.62 V 105 C  low      a locked corner, for the macro at the tt code
========== ======= ====== ====== ======== ===================================================

2 Cases
=======

The block benches run at the crossings where their figures are expected to
be worst. The hold benches take the code of the neighbouring locked corner,
because a trim made there is what the array meets when the supply or the
temperature moves afterwards. Table 2 lists the cases.

============ ============================= ================================ ==========================================================
Bench        Crossings                     Code                             Purpose
============ ============================= ================================ ==========================================================
cell         ss_cold_hv, ff_hot_lv         none                             write of each polarity, read and dummy read through the periphery
holdbias     gen_cold, ss_cold_hv,         every code                       generator current and the return of HS after hold
             ff_hot_lv
column_read  ss_cold_hv, ff_hot_lv         15, as in access                 read access with 16 columns discharging, and a stored 0 beside them
butterfly    ss_cold_hv                    ss_cold's                        nominal hold SNM at the slow corner's code with 1.98 V
butterfly    ff_hot_lv                     ff_hot's                         nominal hold SNM with the code trimmed at 1.98 V held at 1.62 V
hold_leakage ff_hot_lv                     ff_hot's, and one step above it  leakage ratio where the supply leaves the least room
macro        ff_hot, fs_hot                tt's                             readback after a trim at 25 C followed by warming to 105 C
macro        ff_hot_lv                     ff_hot's                         readback after a trim at 1.98 V followed by a drop to 1.62 V
============ ============================= ================================ ==========================================================

The codes are read from the trim code table when the runs start, and reach
each bench through ``--at code=N``. The hold_leakage cases were read at the
operating point of the settled state, which hold_leakage used then; it now
sums the static currents of the devices on vdda instead
(doc/notes/cold-supply-current.rst), and these cases were not run again. The bit cell and the sense stage are
simulated as extracted by Magic (capacitance only). Every other block is
simulated from its schematic with estimated wire loads, and the holdbias
bench uses the generator alone.

Each figure is held to the specification's limit, to a row of the project
(cell_write_read, dummy_read, read_zero_margin) or to a budget of the
critail architecture, section 7. Stretch limits gate nothing. The butterfly
bench runs its nominal sample only, so a pass there does not show the
specification's mean minus 3 sigma.

``make crossings`` runs the block benches, at most three at once, and
``python3 benches/crossings.py --codes`` runs the macro. Both rewrite
doc/crossings.csv and the generated tables below, and keep the rows of the
part that did not run.

3 Results
=========

The runs below were made with the row tail of W 2 um and L 0.5 um and the hold-bias taps of
an earlier release (code 2 at 19/200 of vdd, code 4 at 25/200) and the codes trimmed with
them. Both have changed since (doc/holdbias.rst, doc/notes/slow-warm-ratio.rst), and these
runs were not repeated, except column_read at ss_cold_hv, where VG in access is now 0.805 V
and the read takes 1.26 ns (run build/runs/cross_vg_access_w15). The hold cases that one trim
over the whole range of temperature and supply needs were run again with the present tail
(critail datasheet, section 4.3).

.. results generated by benches/crossings.py from doc/crossings.csv

Table 3 lists every judged figure.

========== ============ ============== =================== ========= ========== ============================= ======
Crossing   Bench        Code           Figure              Value     Bound      Basis                         Result
========== ============ ============== =================== ========= ========== ============================= ======
ss_cold_hv butterfly    2 (ss_cold)    trim_code           2         = 2        the code applied              pass
ss_cold_hv butterfly    2 (ss_cold)    snm_mv              279.5 mV  >= 100 mV  specification, nominal sample pass
ss_cold_hv butterfly    2 (ss_cold)    snm_mv              279.5 mV  >= 120 mV  budget, nominal sample        pass
ff_hot_lv  butterfly    4 (ff_hot)     trim_code           4         = 4        the code applied              pass
ff_hot_lv  butterfly    4 (ff_hot)     snm_mv              85.52 mV  >= 100 mV  specification, nominal sample miss
ff_hot_lv  butterfly    4 (ff_hot)     snm_mv              85.52 mV  >= 120 mV  budget, nominal sample        miss
ff_hot_lv  hold_leakage 4 (ff_hot)     trim_code           4         = 4        the code applied              pass
ff_hot_lv  hold_leakage 4 (ff_hot)     ratio               48.21 x   >= 3 x     specification                 pass
ff_hot_lv  hold_leakage 4 (ff_hot)     ratio               48.21 x   >= 5 x     specification, stretch        pass
ff_hot_lv  hold_leakage 4 (ff_hot)     trimmed_na          0.1112 nA <= 5 nA    specification                 pass
ff_hot_lv  hold_leakage 4 (ff_hot)     pattern_errors      0 cells   <= 0 cells project row                   pass
ff_hot_lv  hold_leakage 5 (ff_hot + 1) trim_code           5         = 5        the code applied              pass
ff_hot_lv  hold_leakage 5 (ff_hot + 1) ratio               33.61 x   >= 3 x     specification                 pass
ff_hot_lv  hold_leakage 5 (ff_hot + 1) ratio               33.61 x   >= 5 x     specification, stretch        pass
ff_hot_lv  hold_leakage 5 (ff_hot + 1) trimmed_na          0.1595 nA <= 5 nA    specification                 pass
ff_hot_lv  hold_leakage 5 (ff_hot + 1) pattern_errors      0 cells   <= 0 cells project row                   pass
ss_cold_hv column_read  -              access_ns           1.511 ns  <= 5 ns    specification                 pass
ss_cold_hv column_read  -              access_ns           1.511 ns  <= 3 ns    specification, stretch        pass
ss_cold_hv column_read  -              read_zero_margin_mv 902.1 mV  >= 0 mV    project row                   pass
ss_cold_hv column_read  -              read_errors         0 bits    <= 0 bits  project row                   pass
ss_cold_hv column_read  -              vg_access_v         0.8494 V  <= 0.6 V   budget                        miss
ff_hot_lv  column_read  -              access_ns           1.185 ns  <= 5 ns    specification                 pass
ff_hot_lv  column_read  -              access_ns           1.185 ns  <= 3 ns    specification, stretch        pass
ff_hot_lv  column_read  -              read_zero_margin_mv 448.8 mV  >= 0 mV    project row                   pass
ff_hot_lv  column_read  -              read_errors         0 bits    <= 0 bits  project row                   pass
gen_cold   holdbias     -              supply_ua           1.334 uA  <= 2 uA    specification                 pass
gen_cold   holdbias     -              supply_ua           1.334 uA  <= 1.6 uA  budget                        pass
gen_cold   holdbias     -              hs_return_ns        6.844 ns  <= 15 ns   budget                        pass
ss_cold_hv holdbias     -              supply_ua           1.378 uA  <= 2 uA    specification                 pass
ss_cold_hv holdbias     -              hs_return_ns        7.372 ns  <= 15 ns   budget                        pass
ff_hot_lv  holdbias     -              supply_ua           0.7406 uA <= 2 uA    specification                 pass
ff_hot_lv  holdbias     -              hs_return_ns        8.744 ns  <= 15 ns   budget                        pass
ss_cold_hv cell         -              errors              0 bits    <= 0 bits  project row                   pass
ss_cold_hv cell         -              dummy_flips         0 cells   <= 0 cells project row                   pass
ff_hot_lv  cell         -              errors              0 bits    <= 0 bits  project row                   pass
ff_hot_lv  cell         -              dummy_flips         0 cells   <= 0 cells project row                   pass
ff_hot     macro        3 (tt)         trim_code           3         = 3        the code applied              pass
ff_hot     macro        3 (tt)         bit_errors          0 bits    <= 0 bits  specification                 pass
fs_hot     macro        3 (tt)         trim_code           3         = 3        the code applied              pass
fs_hot     macro        3 (tt)         bit_errors          0 bits    <= 0 bits  specification                 pass
ff_hot_lv  macro        4 (ff_hot)     trim_code           4         = 4        the code applied              pass
ff_hot_lv  macro        4 (ff_hot)     bit_errors          0 bits    <= 0 bits  specification                 pass
========== ============ ============== =================== ========= ========== ============================= ======

Table 4 lists the other figures that the runs printed.

========== ============ ============== ================= =========
Crossing   Bench        Code           Figure            Value
========== ============ ============== ================= =========
ss_cold_hv butterfly    2 (ss_cold)    snm_one_mv        280.1 mV
ss_cold_hv butterfly    2 (ss_cold)    snm_zero_mv       279.5 mV
ss_cold_hv butterfly    2 (ss_cold)    first_lost_one    0
ss_cold_hv butterfly    2 (ss_cold)    first_lost_zero   0
ss_cold_hv butterfly    2 (ss_cold)    hs_hold_v         0.1881 V
ss_cold_hv butterfly    2 (ss_cold)    cell_supply_v     1.304 V
ff_hot_lv  butterfly    4 (ff_hot)     snm_one_mv        85.52 mV
ff_hot_lv  butterfly    4 (ff_hot)     snm_zero_mv       88.15 mV
ff_hot_lv  butterfly    4 (ff_hot)     first_lost_one    0
ff_hot_lv  butterfly    4 (ff_hot)     first_lost_zero   0
ff_hot_lv  butterfly    4 (ff_hot)     hs_hold_v         0.2025 V
ff_hot_lv  butterfly    4 (ff_hot)     cell_supply_v     0.5182 V
ff_hot_lv  hold_leakage 4 (ff_hot)     ungated_na        5.363 nA
ff_hot_lv  hold_leakage 5 (ff_hot + 1) ungated_na        5.363 nA
ss_cold_hv column_read  -              sense_trip_v      1.064 V
ff_hot_lv  column_read  -              vg_access_v       0.7741 V
ff_hot_lv  column_read  -              sense_trip_v      1.158 V
ff_hot     macro        3 (tt)         write_read_errors 0 bits
ff_hot     macro        3 (tt)         hold_state_errors 0 bits
ff_hot     macro        3 (tt)         hold_read_errors  0 bits
ff_hot     macro        3 (tt)         restart_error_mv  0 mV
ff_hot     macro        3 (tt)         hold_drift_mv     2.54 mV
fs_hot     macro        3 (tt)         write_read_errors 0 bits
fs_hot     macro        3 (tt)         hold_state_errors 0 bits
fs_hot     macro        3 (tt)         hold_read_errors  0 bits
fs_hot     macro        3 (tt)         restart_error_mv  0 mV
fs_hot     macro        3 (tt)         hold_drift_mv     0.5108 mV
ff_hot_lv  macro        4 (ff_hot)     write_read_errors 0 bits
ff_hot_lv  macro        4 (ff_hot)     hold_state_errors 0 bits
ff_hot_lv  macro        4 (ff_hot)     hold_read_errors  0 bits
ff_hot_lv  macro        4 (ff_hot)     restart_error_mv  0 mV
ff_hot_lv  macro        4 (ff_hot)     hold_drift_mv     2.033 mV
========== ============ ============== ================= =========

Table 5 names each run folder, which holds the command's deck and log, the cells simulated as extracted and the wall time in minutes. The exact command of each run is in the last column of doc/crossings.csv.

======================================================== =============== ======= ======
Run folder                                               Extracted cells Minutes Status
======================================================== =============== ======= ======
``build/signoff/crossings_butterfly_ss_cold_hv_code2``   bit cell, sense 1.1     done
``build/signoff/crossings_butterfly_ff_hot_lv_code4``    bit cell, sense 0.1     done
``build/signoff/crossings_hold_leakage_ff_hot_lv_code4`` bit cell, sense 0.5     done
``build/signoff/crossings_hold_leakage_ff_hot_lv_code5`` bit cell, sense 0.5     done
``build/signoff/crossings_column_read_ss_cold_hv``       bit cell, sense 0.8     done
``build/signoff/crossings_column_read_ff_hot_lv``        bit cell, sense 0.7     done
``build/signoff/crossings_holdbias_gen_cold``            none            0.2     done
``build/signoff/crossings_holdbias_ss_cold_hv``          none            0.2     done
``build/signoff/crossings_holdbias_ff_hot_lv``           none            0.2     done
``build/signoff/crossings_cell_ss_cold_hv``              bit cell, sense 0.1     done
``build/signoff/crossings_cell_ff_hot_lv``               bit cell, sense 0.1     done
``build/signoff/crossings_macro_ff_hot_code3``           bit cell, sense 15.4    done
``build/signoff/crossings_macro_fs_hot_code3``           bit cell, sense 14.6    done
``build/signoff/crossings_macro_ff_hot_lv_code4``        bit cell, sense 14.4    done
======================================================== =============== ======= ======

.. end of generated results

4 Misses
========

Every crossing read back without a wrong bit, including the macro at the tt code at ff_hot and
fs_hot and at the ff_hot code at 1.62 V. Two figures missed, and both stay on the pending
list (signoff/pending).

The code trimmed at ff_hot, at 1.98 V, leaves a nominal hold SNM of 85.5 mV when the supply
drops to 1.62 V (ff_hot_lv). At the same HS ratio VG sits higher against a vdda 0.36 V lower, so only
0.52 V is left across the cells against about 0.9 V at ff_hot. The data was kept and read back, but
the margin is below the specification's 100 mV, so a trim is valid only within its supply
window, and the datasheet must state that a change of supply calls for a new trim.

At ss, 1.98 V and -40 C with low passives (ss_cold_hv) VG rises to 0.849 V while 16 columns
discharge their read bitlines, over the 0.6 V that the critail architecture (section 7)
budgets. The read is still right, in 1.51 ns, and the read-zero margin is 902 mV, so no row
of the specification is missed there. The budget protects the cells' hold margin during a
read, which the butterfly bench does not exercise with the read current on.
