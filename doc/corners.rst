Crossed corners
===============

The specification's ranges allow corners between the three locked ones. Each block's shortest
bench runs once at seven crossings, outside CI, with ``make crossed`` (benches/crossed.toml, which
adds these corners to signoff/tbpf.toml): tail for the G_M's DAC, cmfb, pll for the core, loop
and bias, and tune for the tank, the G_M cells and the whole circuit. All figures are schematic, from
``signoff sim`` runs of commit b983410 on 2026-12-23, trapezoidal rule, whole-circuit decks at
0.25 ns, except the pll figures, which are from runs of commit 9d9d610 (2026-12-21): the bias,
core and loop cells that the pll bench holds are unchanged since. The cmfb, tail and testmode
runs were made before bit 6 of the code-scaled loss went from 0.16 to 0.19 uS a unit. The rows
q_max_resolved (benches/accuracy.toml) and l_count_crossed (this configuration, through
benches/testmode.toml) hold the highest code at a resolving step and L from the counts at the
crossings where K_VCO is highest and lowest.

================================  =======  ====  =====  ==========================================
crossing                          process  VDD   temp   passives (rppd, cap_cmim, hbt)
================================  =======  ====  =====  ==========================================
slow_cold_high                    ss       1.32  -40    wcs
slow_hot_low                      ss       1.08  125    wcs
fast_hot_low                      ff       1.08  125    bcs
slow_mos_fast_passives            ss       1.08  -40    bcs
fast_mos_slow_passives            ff       1.32  125    wcs
fast_cold_low                     ff       1.08  -40    bcs
slow_hot_high                     ss       1.32  125    wcs
================================  =======  ====  =====  ==========================================

Figures that the rows of the specification and of the project bound:

==========================  ==============  ============  ============  ======================  ======================  =============  =============
figure                      slow_cold_high  slow_hot_low  fast_hot_low  slow_mos_fast_passives  fast_mos_slow_passives  fast_cold_low  slow_hot_high
==========================  ==============  ============  ============  ======================  ======================  =============  =============
f0 at CODE 0 (MHz)          0.496           n.m.          0.559         0.607                   0.427                   0.729          0.391
f0 at CODE 127 (MHz)        2.189           1.688         2.594         2.659                   2.067                   3.155          1.829
code nearest 1 MHz          22              45            16            12                      30                      6              39
Q there                     16.1            9.7           8.4           8.7                     13.4                    13.1           11.1
Q at CODE 127               10.7            7.0           9.2           18.9                    8.6                     11.9           9.3
lock (us), pll              1.79            2.61          11.90         1.54                    1.60                    1.22           1.99
start-up (us), tune         3.9             3.1           20.1          3.9                     2.6                     3.4            3.2
CMFB phase margin (deg)     74.2            77.4          74.2          75.7                    77.8                    74.6           77.7
CMFB static error (mV)      0.39            0.83          0.28          0.72                    0.33                    0.31           0.26
tail unit error (%)         0.32            2.79          1.77          2.68                    2.34                    0.69           1.56
l_error (%), testmode                                                                                                   1.17           1.18
==========================  ==============  ============  ============  ======================  ======================  =============  =============

The tail unit is 3/2 IBIAS/34 = 0.221 uA at every crossing, from the G_M's unit reference, and
the DAC spans 7 + CODE units, so the codes cover K_VCO's spread (the kvco bench gave 12.9 MHz/V
at fast_cold_low and 4.5 MHz/V at slow_hot_low on 9d9d610). The tail unit error is the largest
of CODE 0, 15 and 127 against 0.221 uA. l_error is from ``make crossed-testmode``. At
slow_hot_low the tune bench prints no f0 at CODE 0: its record holds 2.9 cycles of the lowest
code and the fit asks for 3, and the bench's own crossings give 0.367 MHz there.

What fails:

- **fast_hot_low: the PLL does not lock.** Its filter voltage vb ends at 0.22 V after a peak of
  0.87 V (pll bench, 9d9d610): with the fast transistors hot at 1.08 V the replica runs above
  16 MHz with its fine share nearly off, so the ring's range no longer holds the reference. The
  whole circuit still filters there, because the signal rings need no lock to work, but
  start-up, which the tune bench counts until lock and a settled common mode, is not reached
  within the run. Listed on signoff/pending (crossed_fast_hot_low).
- **slow_hot_low: f0 at CODE 0 is not fitted** (above). Listed on signoff/pending
  (crossed_slow_hot_low).

At 0.05 ns steps (rung 2 of the integration ladder, ``make accuracy-rows``) Q at CODE 127 reads
10.3 at slow_cold_high (2.173 MHz) and 26.9 at slow, against the row q_max's 30 (the document
"Integration accuracy", where the reversed kick at slow_cold_high is explained).

The lowest Q at the code nearest 1 MHz, 8.4 at fast_hot_low, is above the row's 5 at the
sign-off step, which does not resolve it (the datasheet, "Q and the integration"). Nothing else
that was run missed a bound. The locked corners are unchanged.
