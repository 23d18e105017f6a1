Voltage sources on control nodes stall the butterfly
====================================================

Failure
-------

The butterfly bench now runs both pushes of a sample in one ngspice process, and a control
level (push) selects the stored state of the cell under test and the sign of the noise. In the
first version of that deck the level was a DC voltage source, and the noise and the row's
stop margins were voltage-defined B-sources. The first push of sample 1 at tt (on the netlist
and header of that sample in build/runs/budget_before_butterfly_tt, code 2) had not ended
after 60 s of CPU time. Removing the noise source while keeping the level source, or the
reverse, left the push just as slow. The earlier deck, with the noise as a current source
into 1 kOhm and no level source, ran the same push on the same timeline in 2.5 s.

Cause
-----

The cause was not isolated further. A voltage source's branch current must converge to
abstol like any other current, which is 1e-18 A in every hold bench, and the pin drivers of
the macro benches met that limit ('timestep too small' on a voltage source's branch into a
gate), which is why they are Norton sources (measure/stimulus.py). The seed's voltage
source, which drives only the seeds and is 0 V after 7 ns, did not slow the run.

Fix
---

Every level of the deck other than the supplies and the seed is a Norton source: the push
level is 1 mA into 1 kOhm (changed between the pushes by `alter ipush`), the noise is a
B-source current into 1 kOhm, and each cell's stop margin is a B-source current into 1 Ohm.
Sample 1 at tt then ran both pushes in 5.7 s of CPU time with a stored-1 SNM of 238.9 mV,
against 239.1 mV from the previous bench on the same netlist and header (the bench run by hand
with that sample's header, output in build/runs/budget_new2_butterfly/tt_sample_1).
