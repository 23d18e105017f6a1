A cell lost in hold takes its row
=================================

Failure
-------

The first butterfly bench pushed a stored 1 and then a stored 0 of the same cell in one run.
At fs_hot the stored-0 SNM of 9 of 30 mismatch samples read 75 to 97 mV, against about
195 mV for the rest. In each of those samples 12 to 15 of the 15 neighbours had lost their
data after the first push flipped the cell under test: both storage nodes of every collapsed
cell sat about 80 mV above VG, and VG stayed at 1.18 V instead of 0.54 V. The second push was
measured in a dead row.

Cause
-----

The row's cells share one starved tail. While a pushed cell passes its trip point, both of
its inverters conduct, and that crossover current is far more than MG passes in hold, so VG
rises. Every other cell of the row then has less supply across it. Once VG is high enough,
the weakest neighbours lose their state, their own crossover current raises VG further, and
the row falls into a collapsed state that holds itself: a collapsed row draws enough current
to keep VG near vdda against the tail. Removing the noise does not bring the data back.

A row in hold therefore fails as a whole, and the cell that fails first need not be the one
under test. It can be a neighbour whose margin is smaller, or one that VG's rise reaches
before the pushed cell has flipped.

Fix
---

The butterfly bench pushes each polarity in a run of its own, from its own settled hold
state, with the cell under test written to the pushed value. The SNM of a push is the noise
at which the row loses its first bit, whichever cell that is, and the bench prints which it
was (first_lost_one and first_lost_zero, 0 for the cell under test, else the neighbour's
column). In the nominal tt run at HS = 0.10 vdd (`make curves`, run
build/signoff/curves_snm_tt, extracted bit cell) the stored-1 push first lost neighbour 13,
at 195.6 mV; at every other HS of that run the cell under test went first.

The datasheet must state that a cell lost in hold takes its row with it, so the start-up
trim has to find the edge of the weakest cell of the array, which it does because it reads
every bit back.
