Integration accuracy
====================

The gyrator's state is carried by shifts of the ring edges, a few picoseconds a stage for a few
millivolts of tank swing, so every figure that rests on the tank's loss (Q, the highest Q, pull,
supply rejection and the compression reference) depends on how finely the transient is
integrated. We measure that dependence with one ring-down run at a ladder of integrations, and
a figure that CI prints counts as shown only where the ladder has converged and CI's own
integration is within 5 % of it.

The ladder
----------

The ringdown bench (benches/ringdown.sp) holds CODE from EN, kicks the tank once with 0.65 V
for 200 ns from the 1 kOhm source at 4 us, and fits Q and f0 over 40 to 20 mV of swing as tune
does. The kick moves by a quarter REF period from one phase to the next, so each run of a rung
places the ring edges differently among its time points. Each rung tightens the maximum step
and the tolerances together. Rung 0 is the sign-off's own integration.

====  ============  ======  =====
rung  maximum step  reltol  trtol
====  ============  ======  =====
0     0.25 ns       1e-3    14
1     0.1 ns        3e-4    7
2     0.05 ns       1e-4    7
3     0.025 ns      3e-5    7
====  ============  ======  =====

``make accuracy`` runs rungs 0 to 2 at four phases, at the code nearest 1 MHz that tune found
in the CI run of 9d9d610 and at both ends of the range, at each corner, and benches/accuracy.py
writes the table below from the run folders. A rung-2 run of the whole circuit costs about four
times the iterations of rung 0 and took about 4300 CPU-s on this machine beside other runs.

Results
-------

Schematic of 9d9d610, ``signoff sim benches/accuracy.toml ringdown --corner tt --at code=18
--at rung=0,1,2 --at phase=0,1,2,3`` (table written by benches/accuracy.py):

===============  ====  =========  ======  =====  =====  ======  ============  ========  ===========  ==========
corner           CODE  step (ns)  reltol  trtol  kicks  Q mean  Q spread (%)  f0 (MHz)  points a us  iterations
===============  ====  =========  ======  =====  =====  ======  ============  ========  ===========  ==========
tt, 1.2 V, 27 C  18    0.25       1e-3    14     4      11.52   19.3          1.0001    4216         125983
tt, 1.2 V, 27 C  18    0.1        3e-4    7      4      8.92    1.2           1.0090    11242        272754
tt, 1.2 V, 27 C  18    0.05       1e-4    7      4      9.75    2.1           1.0058    21860        487617
===============  ====  =========  ======  =====  =====  ======  ============  ========  ===========  ==========

The rungs are not ordered by fineness. At 0.25 ns one kick reads anywhere from 10.5 to 12.7 and
the mean is 18 % above 0.05 ns, while 0.1 ns reads 9 % below it with little spread. One more
scratch run of the same deck at 0.05 ns with reltol 1e-5 read 10.10 and 1.0036 MHz for the kick
at 4 us, against 9.70 and 1.0054 MHz at reltol 1e-4, and took 732,000 iterations. The ladder has
therefore not converged at tt: the tolerance still moves Q by 4 % at the finest step run, and
rung 3 (by estimate twice rung 2's time points) has not run, so no figure can yet be called within 5 % of
converged.

What this means for the rows:

- q_1mhz_typ (at least 10 at tt) prints 10.0 in the CI run of 9d9d610, at CODE 18. Rung 2 reads
  9.66 to 9.86 there and the tighter tolerance 10.1, so the row is not shown to be met and may
  be missed by a few percent. The tune bench's figure is not the ladder's rung 0 either: tune
  changes CODE 50 ns before its kick, and in the CI run's record the supply current settles for
  about 0.5 us after the change, inside the fitted span.
- q_max, pull, psr and the compression reference carry the same error and have no ladder yet.
- Slower logic edges are the lever that the next change to the core takes: with the detector
  inverters and the tap buffers' second and third inverters at L 1.6 um, the sign-off step read
  Q 15.1 to 16.1 over three kicks against 16.0 and 16.2 at 0.05 ns at tt, 3 % below on the mean
  (Design failures, "Sign-off step off by a fifth at the 1 MHz code").

Not run yet: slow and fast, CODE 0 and 127, rung 3, and the ladders for pull, psr and
compression (q_accuracy on signoff/pending).

Rows at a resolving step
------------------------

benches/accuracy.toml holds two rows at rung 2 with one kick phase, outside CI: q_max_resolved,
Q at CODE 127 at most 30 at slow and slow_cold_high (ss, 1.32 V, -40 C, wcs), and
q_1mhz_resolved, Q at the code nearest 1 MHz at least 10 at tt. ``make accuracy-rows`` runs
them. Note that ``signoff sim`` judges each run against both rows, so only the row whose code
and corner the run has applies. Figures from ``signoff sim benches/accuracy.toml ringdown`` on
the schematic of commit b983410 (2026-12-23). The runs at tt were made before bit 6 of the
code-scaled loss went from 0.16 to 0.19 uS a unit, a branch that is switched off at CODE 15 and 16:

=====================  ====  ============  ========  ============
row, corner            CODE  Q             f0 (MHz)  status
=====================  ====  ============  ========  ============
q_max_resolved, slow   127   26.9          2.126     met
q_max_resolved,        127   10.3          2.173     met
slow_cold_high
q_1mhz_resolved, tt    15    11.97         0.999     met
=====================  ====  ============  ========  ============

CODE 15 is the code nearest 1 MHz at tt at this step; CODE 16 reads Q 10.12 at 1.021 MHz, as bit
4 of the code-scaled loss switches in there. At slow_cold_high the tank still rings at about
20 mV from start-up when the kick comes. The row's kick of +0.65 V cancels most of that ring, and
the fit of the 10 mV left beside the G_M's 80 MHz ripple was refused (fit error 1.2 mV, over 10 %
of 9.7 mV), so ``make accuracy-rows`` kicks with -0.65 V there. The post then took a kick of
positive sign alone and stopped on that run; its figure above is from the post, changed to take
either sign, run on the run's record (``SIGNOFF_DIR=... python3 benches/ringdown.py``), and
``signoff sim`` has not judged it.
