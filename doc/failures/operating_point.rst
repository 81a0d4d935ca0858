Operating point of the whole converter in power-down
====================================================

The first whole-converter run at the slow corner spent three minutes in gmin and source
stepping and then stopped with every node at NaN.

Cause: in power-down many nodes (summing nodes, capacitor plates, cut ladder taps) have
only capacitors and open switches on them, so the matrix has no DC path there.

Fix: every simulation runs with rshunt = 1e12 (1 pA per volt on each node), and the
whole-converter benches skip the operating point (uic) and start from zero with
power-down asserted, which resets every register before the release.
