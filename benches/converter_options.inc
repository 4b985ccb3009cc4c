* Integration settings of every deck that runs the whole macro
* Gear (second order) at reltol = 1e-3 instead of the project's gear at 1e-4.
* The trapezoidal rule at the same reltol was 12 % cheaper, but it does not damp
* modes much faster than its step: undamped it let the ff_hot record on the
* extracted array ring until the step collapsed (889 ns), and damped by
* xmu = 0.45 it still stopped the fast_mos_slow_passives crossing (14 ns, node
* vinp) and the 24-sample record at ff_hot (2.25 us) with "timestep too small".
* Sparse 1.3, ngspice's default solver, with rshunt giving every node 1 Tohm to
* ground, which moves a held top plate by less than 0.01 LSB in a conversion.
* KLU was 23 % cheaper with the same decisions within 7 uV, but its runs stopped
* with "timestep too small, cause unrecorded" in 3 of 53. Sparse stopped 1 of 43,
* the record that also stopped on KLU (doc/failures.md), so it is not free of
* such stops either.
* cshunt puts 10 aF from every node to ground, far below any real node's wiring.
* Two records that stopped with "timestep too small, cause unrecorded" without it
* ran to their end with it, and the decisions moved by at most 52 uV. It does not
* cure every such stop (doc/failures.md).
.option method=gear reltol=1e-3 rshunt=1e12 cshunt=1e-17
* The comparator's SR latch has a balanced solution in the operating point, where
* it sits with both outputs at mid-rail until numerical noise tips it, and one
* record stopped there (5.7 ns). Every deck that includes this file starts each
* latch from a decided state with its own .ic, because the single and the dual
* macro name their latches differently.
