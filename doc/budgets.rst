Block measurements for the budgets
==================================

These figures come from block benches on the schematic. Each bench is defined in
signoff/tbpf.toml without a row, and ``make blocks`` runs them all at the typical corner with
``signoff sim signoff/tbpf.toml BENCH --corner tt``. Where a table gives three corners, each
column was run with ``--corner`` set to that corner.

G_M tail current against CODE
-----------------------------
Bench ``tail``: tbpf_bias and tbpf_gm, tank nodes held on V_R, every cell steering its tail
out of tankp. It prints the largest error of the unit at CODE 0, 15 and 127 against
3/2 IBIAS/34 = 0.221 uA, held to 3 % by the project's row tail_unit, with the half-tail PMOS's
margin to saturation, the tail's V_DS and the unit at CODE 127. Figures from
``signoff sim signoff/tbpf.toml tail --corner C`` on the schematic of commit b983410.

==============================  ==========  ==========  ==========
Figure                          tt          slow        fast
==============================  ==========  ==========  ==========
Unit error, worst code (%)      0.56        2.68        2.34
Half-tail margin (mV)           361.6       260.7       448.9
Tail V_DS at CODE 127 (mV)      325         383         277
Unit at CODE 127 (uA)           0.2206      0.2147      0.2235
==============================  ==========  ==========  ==========

The DAC's own unit is 53/35 IBIAS/34, 1 % above 0.221 uA, because the tail mirror after it
loses 1 to 2.5 % at slow (the G_M cell's comments). At fast the error is largest at CODE 0
(+2.3 %) and falls below zero between CODE 2 and 4; its cause is not measured.

Ring K_VCO from the tank input
------------------------------
Bench ``kvco``: tbpf_bias, tbpf_core and tbpf_loop with the PLL closed, tankn on V_R and tankp
stepped from V_R + 20 mV to V_R - 20 mV. Bench ``pull`` holds both tank nodes at V_R +- dV/2
through 100 Ohm each and takes K_VCO from dV = +-20 mV. Figures from
``signoff sim signoff/tbpf.toml BENCH --corner C`` on the schematic of the core with its own
bias branches for each signal ring.

================================  ==========  ==========  ==========
Figure                            tt          slow        fast
================================  ==========  ==========  ==========
K_VCO, kvco (MHz/V)               8.26        6.84        7.75
K_VCO, pull (MHz/V)               8.42        7.23        7.55
Change at 1 mV, error (%)         0.7         16.1        0.8
Phase step at 20 mV, spread (%)   0.5         1.8         0.6
Offset at dV = 0 (mV)             0.06        0.03        0.02
================================  ==========  ==========  ==========

The kvco row is from ``signoff sim`` with gear integration, and the pull rows are from the CI run
of 974f2fa (trapezoidal rule; with gear in the CI run of d9fbdd6 they were 0.0, 14.5 and 0.8 %
and 2.0, 2.1 and 1.3 %).
The project's rows pull_small and pull_step hold the two middle rows to 10 % at every corner.
The first cut's core gave 141.6 % and 111.7 % at tt. The change at 1 mV is near the integration
error of the bench (Design failures).

Replica range over the fine bias
--------------------------------
Bench ``ringrange``: tbpf_bias and tbpf_core with vb and vbs held by a bench source at
0.15 VDD and then at 0.85 VDD, the tank nodes on V_R. Each figure is from
``signoff sim signoff/tbpf.toml ringrange --corner CORNER`` on the schematic.

===============================  ==========  ==========  ==========
Figure                           tt          slow        fast
===============================  ==========  ==========  ==========
Replica at vb = 0.15 VDD (MHz)   13.11       11.48       14.44
Replica at vb = 0.85 VDD (MHz)   21.82       17.98       23.44
Ring P at vbs = 0.15 VDD (MHz)   13.16       11.52       14.49
Ring P at vbs = 0.85 VDD (MHz)   21.87       17.99       23.47
===============================  ==========  ==========  ==========

The range covers 16 MHz at every corner with about 10 % to spare at the tight ends (the bottom
at fast and the top at slow), and stays within 10 to 24 MHz. The corner spread of the load
(cap_cmim) and of the ring's delay per uA leaves no room for a wider fine range, because the
fast corner's top is already 0.6 MHz from 24 MHz.

Loop delay and inductance
-------------------------
Bench ``loop_delay``: tbpf_bias, tbpf_core, tbpf_loop and tbpf_gm at CODE 19, the tank held
through 100 Ohm and stepped by 20 mV. L from the current against the tank flux is 2.35, 2.97 and
2.25 mH at tt, slow and fast (2.06 mH from pi/(K_VCO I_tail M) at tt). The delay from a line fit
of the current moves with the fit window, from -12 to -25 ns at tt and 60 to 68 ns at slow, so no
delay is taken from this bench yet and the loss was set from ring-downs of the tune bench.

Ring supply sensitivity
-----------------------
S_f with the PLL and CMFB closed, and its ring-to-ring difference under mismatch, are not
measured yet. They are on the pending list.

PLL lock
--------
Bench ``pll`` (a row bench): tbpf_bias, tbpf_core and tbpf_loop, tank inputs on V_R, from EN.
Lock is the first edge after which every replica period stays within 0.5 % of REF's. Each
figure is from ``signoff sim signoff/tbpf.toml pll --corner CORNER`` on the schematic.

=======  ==========  =================  ===============  ==================
Corner   lock (us)   vb overshoot (mV)  vb locked (V)    vbs ripple (mVpp)
=======  ==========  =================  ===============  ==================
tt       0.789       343                0.588            28.9
slow     0.984       183                0.777            16.2
fast     0.783       619                0.442            44.3
=======  ==========  =================  ===============  ==================

With the core's own bias branches for each signal ring, lock is 1.54, 1.99 and 1.47 us at tt,
slow and fast and the ripple at the loop's vbs node 32.7, 16.9 and 54.5 mVpp. The extra 2 pF on
vbp and vr slows the start of the bias. The signal rings' gates now sit behind a further
100 kOhm and 1 pF, whose ripple at 32 MHz is estimated at a twentieth of that at vbs and was not
simulated. The replica spans 12.85 to 21.85, 11.22 to 18.01 and 14.13 to 23.56 MHz (ringrange).

The first 0.4 to 0.5 us of each lock time is the start of the bias, because vbp and V_R settle
on their decoupling capacitors before the rings run. The loop then locks within 0.5 us. The vb
overshoot is the highest vb after EN less its final mean, and most of it is detector ripple,
not ringing. While the rings wait for their bias, pd is a 16 MHz square wave, and at lock vb
still carries 200 to 400 mVpp at 32 MHz. The overshoot therefore says little about damping,
which the step bench below measures.

PLL step response
-----------------
Bench ``pllstep``: the circuit of ``pll``, with REF stepped from 16 to 17 MHz at 2.5 us after
lock. vb is averaged over one REF period before and after the step, which removes the ripple.
K_B is the 1 MHz step over the change of vb, and the damping follows from the overshoot of a
second-order loop. Each figure is from ``signoff sim signoff/tbpf.toml pllstep --corner CORNER``
on the schematic.

=======  ============  =============  =========
Corner   K_B (MHz/V)   overshoot (%)  damping
=======  ============  =============  =========
tt       12.76         13.5           0.54
slow     14.31         15.8           0.51
fast     9.09          11.8           0.56
=======  ============  =============  =========

K_B is close to the plan's 13 MHz/V, so the loop filter keeps R1 and C1. Only C2 grew, to
0.5 pF, because vb ripples most at the fast corner and vbs had 67 mVpp there with 0.2 pF.
