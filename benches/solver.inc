*==============================================================================
* solver.inc -- sparse solver of the transient and loop benches
*==============================================================================

* KLU solves the drawn core's matrices about a quarter faster than the
* default solver, with the same gain error to 0.000002 % (stage bench,
* typical). The noise bench keeps the default solver, which KLU breaks.
.option klu
