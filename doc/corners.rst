Crossed corners
===============

The specification's ranges allow corners between the three locked ones. Each block's shortest
bench ran once at five crossings, outside CI, with ``make crossed`` (benches/crossed.toml, which
adds these corners to signoff/tbpf.toml): tail for the G_M's DAC, cmfb, pll for the core, loop
and bias, and tune for the tank, the G_M cells and the whole circuit. All figures are schematic,
from one run of commit 171a20d with the files of crossed.toml and mk/blocks.mk as committed after
it, on 2026-12-20, trapezoidal rule, whole-circuit decks at 0.25 ns.

================================  =======  ====  =====  ==========================================
crossing                          process  VDD   temp   passives (rppd, cap_cmim, hbt)
================================  =======  ====  =====  ==========================================
slow_cold_high                    ss       1.32  -40    wcs
slow_hot_low                      ss       1.08  125    wcs
fast_hot_low                      ff       1.08  125    bcs
slow_mos_fast_passives            ss       1.08  -40    bcs
fast_mos_slow_passives            ff       1.32  125    wcs
================================  =======  ====  =====  ==========================================

Figures that the rows of the specification and of the project bound (q_1mhz_typ, power and
bandpass_typ hold at tt only and are given for information):

=======================  ==============  ============  ===========  ======================  ======================
figure                   slow_cold_high  slow_hot_low  fast_hot_low  slow_mos_fast_passives  fast_mos_slow_passives
=======================  ==============  ============  ===========  ======================  ======================
f0 at CODE 0 (MHz)       0.563           0.445         0.654        not fitted              0.511
f0 at CODE 127 (MHz)     1.810           **1.384**     2.115        2.194                   1.707
code nearest 1 MHz       30              57            19           15                      42
Q there                  11.9            10.4          9.0          8.4                     11.7
Q at CODE 127            17.8            10.0          17.6         17.6                    14.5
lock (us)                1.73            2.61          **11.9**     1.54                    1.60
start-up (us)            3.0             3.5           **20.1**     3.3                     3.1
CMFB phase margin (deg)  73.6            76.7          73.1         75.2                    77.1
CMFB static error (mV)   0.39            2.34          0.29         0.72                    0.33
tail unit error (%)      1.38            1.66          0.81         2.93                    0.28
=======================  ==============  ============  ===========  ======================  ======================

What failed:

- **fast_hot_low: the PLL does not lock.** Its filter voltage vb ends at 0.22 V after a peak of
  0.87 V: with the fast transistors hot at 1.08 V the replica runs above 16 MHz with its fine
  share nearly off, so the ring's range no longer holds the reference. The whole circuit still
  filters there (tune fits Q 9.0 near 1 MHz), because the signal rings need no lock to work, but
  start-up, which the tune bench counts until lock and a settled common mode, is not reached
  within its 20 us. Listed on signoff/pending
  (crossed_fast_hot_low); the mend is a range for the coarse share that follows temperature.
- **slow_hot_low: the top of the tuning range is 1.38 MHz**, against at least 1.6 MHz. Both
  ends sit at 0.69 of their tt values, and the ratio of the ends (3.1) is that of the tail
  current, so K_VCO times the tail unit falls by about half at ss and 125 C. Listed on
  signoff/pending (crossed_slow_hot_low).
- **slow_mos_fast_passives: the lowest code's ring-down is not fitted**, because the record holds
  fewer than three cycles of it within the band (the tune bench's window, not the circuit); so
  f0_low and q_max print no figure there. Listed (crossed_low_code_window).

Nothing else missed a bound. The locked corners are unchanged.
