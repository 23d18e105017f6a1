Entering hold in the macro benches
==================================

Failure
-------

The first macro bench started each hold from an operating point with a .nodeset on both
storage nodes of all 256 cells, the low node at 0.4 vdd.
Each such operating point took 45 to 60 s at tt, against 2.5 s without nodesets, and it was
often wrong:

- at tt and code 6 every cell stored 1 at the end of both hold runs, so 256 of the 512 bits
  read back after hold were wrong although every read before hold was right;
- at ff_hot and code 14 the array converged to the metastable solution, both storage nodes of
  every cell at 1.38 V and VG at 1.21 V, for a low-node and VG guess of 0, 0.3, 1.2 or 1.58 V.
  Only a guess of 0.6 V found the retaining solution (VG 0.35 V, 714 nA from vdda).

Two cheaper seeds failed too. A .nodeset on each cell's high node alone converged to the
metastable solution. A conductance from each high node to vdda, swept to zero in a DC
continuation at gmin 1e-17, needed gmin stepping at 22 of its points, which discards the
solution, and ended in the metastable state drawing 225 uA.

Cause
-----

ngspice applies a nodeset by clearing the node's matrix row in every Newton iteration of the
initial phase, with a search that scales with the number of nodes, so 512 nodesets on a circuit
of about 12,000 nodes cost about a second per iteration.
In hold, VG and the low storage nodes carry picoamps to nanoamps, and once the nodesets are
released Newton's first step moves them by hundreds of mV unless they were guessed close.

Fix
---

Every run now starts in access from the written state, which is seeded through 1 mS from each
cell's high node to vdda and ramped away in the first 3 ns.
A hold run then raises hold with the clock stopped and lets VG settle for 10 s, with steps of
up to 0.5 s, which is many times VG's time constant at every corner.
The state at the end of that settling time is the DC hold solution reached from the written
state, the same state that the trim reaches at each code; the bench fails if VG still moved by
more than 5 mV over the second half of it.
Hold runs use Gear integration, because trapezoidal steps of 0.5 s rang in the supply current
(the current at code 7 at ff_hot read -728 nA).
With Gear the settled current at codes 14 and 15 at ff_hot equals the current of a correct
operating point to four digits (714.09 against 714.08 nA, 3319.46 against 3319.5 nA).
All command benches use KLU, which halved the time of a transient of the whole macro.
