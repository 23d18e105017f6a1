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
cell's high node to vdda and ramped away in the first 3 ns. A hold run then raises hold with
the clock stopped and lets VG settle for 100 s, with steps of up to 5 s, many times VG's time
constant at every corner. The state at the end of that settling time is the DC hold solution
reached from the written state, the state that the trim reaches at each code.

Three numerical failures shaped how those runs are made:

- Trapezoidal steps of seconds ring. The supply current at code 7 at ff_hot read -728 nA, and
  VG at tt drifted 32 mV over the second half of the settling time. The settling runs that
  give the hold figures and judge retention therefore use Gear integration, and fail if VG
  still moves by more than 5 mV over the second half. With Gear the settled current at codes
  14 and 15 at ff_hot equals that of a correct operating point to four digits (714.09 against
  714.08 nA, 3319.46 against 3319.5 nA).
- Gear integration failed with 'timestep too small' where the steps of seconds end at the
  wake-up edges, at gmin 1e-17 and at the default gmin alike. The run that wakes and reads
  after hold therefore uses trapezoidal integration, with breakpoints a decade apart that shrink
  the steps before the first edge. Its hold state is not judged; a cell that lost its state in
  the Gear run counts as read wrong even where the wake-up run read it right.
- At ss_cold no operating point of the whole macro converges at gmin 1e-17: gmin and source
  stepping both fail in the decoder's stacks. Where that happens the run starts from zero and
  ramps the supplies and pins up while the seed holds the state (power_up_runs counts these).
  Starting that way everywhere failed at ff_hot and sf_cold at the hold edge.

The pins are driven by Norton sources (a current into the pin across the 1 kOhm source
resistance), because a voltage source's branch current into a gate did not converge to abstol
1e-18 ('timestep too small' on vre#branch). All command benches use KLU, which halved the time
of a transient of the whole macro.
