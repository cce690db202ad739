Crossed corners
===============

The specification's ranges allow corners between the three locked ones. Each block's shortest
bench runs once at seven crossings, outside CI, with ``make crossed`` (benches/crossed.toml, which
adds these corners to signoff/tbpf.toml): tail for the G_M's DAC, cmfb, pll for the core, loop
and bias, and tune for the tank, the G_M cells and the whole circuit. All figures are schematic,
from runs of commit 9d9d610 (tune at slow_cold_high, slow_mos_fast_passives and
fast_mos_slow_passives on 2026-12-22, the rest on 2026-12-21), trapezoidal rule, whole-circuit
decks at 0.25 ns. At fast_cold_low and slow_hot_high the tune deck that ``signoff sim`` wrote was
run by ngspice itself, because the bench's 45-minute time-out ended it on a loaded machine, and
its post ran on the record. The rows q_max_resolved (benches/accuracy.toml) and
l_count_crossed (this configuration, through benches/testmode.toml) hold the highest code at a
resolving step and L from the counts at the crossings where K_VCO is highest and lowest.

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
f0 at CODE 0 (MHz)          0.636           0.535         0.528         0.668                   0.605                   0.553          0.592
f0 at CODE 127 (MHz)        2.023           1.710         1.793         2.137                   2.004                   1.835          1.899
code nearest 1 MHz          21              36            33            17                      23                      33             26
Q there                     13.6            13.0          7.3           6.7                     17.4                    7.8            16.8
Q at CODE 127               24.5            19.8          11.3          15.5                    22.9                    11.5           25.6
lock (us), pll              1.79            2.61          11.90         1.54                    1.60                    1.22           1.99
start-up (us), tune         3.3             20.1          20.1          3.6                     2.8                     3.3            3.4
CMFB phase margin (deg)     74.7            77.2          73.6          76.1                    77.8                    75.2           77.5
CMFB static error (mV)      0.39            0.52          0.28          0.69                    0.33                    0.32           0.27
tail unit error (%)         0.49            1.84          2.03          0.74                    1.98                    0.68           1.56
==========================  ==============  ============  ============  ======================  ======================  =============  =============

The tail unit follows the PLL's fine bias vbs, which the PLL sets from 0.17 V at fast_cold_low
to 0.94 V at slow_hot_high, so the tuning range holds where K_VCO alone spans 2.85 to 1 (the
kvco bench gave 12.9 MHz/V at fast_cold_low and 4.5 MHz/V at slow_hot_low). Before that change
(commit f3f88e5) the lowest code gave 0.831 MHz at fast_cold_low and the highest 1.517 MHz at
slow_hot_high and 1.38 MHz at slow_hot_low (Design failures, "Tuning range at fast and cold, and
slow and hot").

What fails:

- **fast_hot_low: the PLL does not lock.** Its filter voltage vb ends at 0.22 V after a peak of
  0.87 V: with the fast transistors hot at 1.08 V the replica runs above 16 MHz with its fine
  share nearly off, so the ring's range no longer holds the reference. The whole circuit still
  filters there, because the signal rings need no lock to work, but start-up, which the tune
  bench counts until lock and a settled common mode, is not reached within the run. Listed on
  signoff/pending (crossed_fast_hot_low).
- **slow_hot_low: start-up prints the whole run.** The replica's last period outside 0.5 % of
  REF ends at 2.78 us, which leaves 19 locked periods before the first kick at 4 us, and the tune
  bench asks for 20 there. The pll bench gives lock at 2.61 us at this crossing. Listed on
  signoff/pending (crossed_slow_hot_low).

- **The highest Q misses 30 at slow and at slow_cold_high.** At 0.05 ns steps (rung 2 of the
  integration ladder, ``make accuracy-rows``, schematic of 9d9d610's circuit) Q at CODE 127 reads
  39.9 at slow (1.914 MHz) and 46.7 at slow_cold_high (1.999 MHz), against the row q_max's 30.
  The tune figures above, 24.5 at slow_cold_high and 25.6 at slow_hot_high, come from the
  sign-off step of 0.25 ns, which reads Q at the top code about 40 % low at slow. Listed on
  signoff/pending (q_max_resolved).
- **L from the test-mode counts misses by 55.8 % at fast_cold_low and 45.3 % at
  slow_hot_high** (``make crossed-testmode``, schematic of 9d9d610's circuit), against the row
  l_count's 10 %. The testmode post takes the tail unit at tt, 0.157 uA, and the unit follows
  the fine bias: the ramp implies 0.0695 uA at fast_cold_low and 0.228 uA at slow_hot_high.
  Listed on signoff/pending (l_count_crossed).

The lowest Q at the code nearest 1 MHz, 6.7 at slow_mos_fast_passives, is above the row's 5 at
the sign-off step, which does not resolve it (the datasheet, "Q and the integration"). Nothing
else that was run missed a bound. The locked corners are unchanged.
