tbpf datasheet
==============

tbpf is a tunable bandpass filter macro on IHP SG13G2 for the receive channel of an inductive
position sensor. It is a parallel RLC tank whose inductor is time-based: each tank node drives the
control share of a five-stage current-starved ring, five XOR gates on matching taps turn the
rings' phase difference into PWM, and five switched G_M cells return it to the tank as current.
The inductance is L = pi / (K_VCO I_tail M) with M = 5, so the 7-bit code CODE, which sets
I_tail = (7 + CODE) I_u, tunes f0 in proportion to sqrt(7 + CODE). A Type-I PLL locks a
replica ring to the 16 MHz reference and sets the rings' fine bias, so the ring frequency follows
REF rather than the process. K_VCO still moves with process, temperature and the passives, by
2.85 to 1 over the specification's ranges. The tail unit I_u is 3/2 IBIAS/34 at every corner, so
L follows from K_VCO, IBIAS and CODE, and the code's span of 7 to 134 units covers K_VCO's
spread.

This is the first datasheet. Nothing is drawn yet, so every transistor figure is from the
schematic with estimated wire loads, and none is extracted. Each figure names the run that made
it, and the transistor figures were integrated with the trapezoidal rule at 0.25 ns steps, which
does not resolve the gyrator's Q (see "Q and the integration" below).
f0 and offsets are given at a fixed code, before any code selection.

Pins
----

==============  =========  ============================================================
Pin             Direction  Function
==============  =========  ============================================================
VDD, VSS        supply     1.08 to 1.32 V
INP, INN        input      differential input from a 1 kOhm source, common mode 0.45 to 0.75 V
OUTP, OUTN      output     tank nodes, up to 0.5 pF load each
REF             input      16 MHz CMOS reference
IBIAS           input      5 uA into the pin
EN              input      enable; low stops the rings and resets the PLL filter and counter
CODE[6:0]       input      G_M tail code, I_tail = (7 + CODE) x I_u, I_u = 3/2 IBIAS/34 (0.221 uA)
TEST            input      test mode: G_M and CMFB off, OUTP on VTEST, OUTN on a V_R replica.
                           With VTEST away from OUTN's level as TEST falls, the tank rings
                           down from the difference it held
VTEST           input      ring P's control voltage in test mode
START           input      opens a count window of 256 REF cycles
CNT_P, CNT_N    output     12-bit counts of the rising edges of ring P's and ring N's five taps
DONE            output     counts valid
==============  =========  ============================================================

Corners
-------

=======  =======  ======  ======  =====================
Corner   MOS      VDD     temp    rppd, cap_cmim
=======  =======  ======  ======  =====================
tt       typical  1.20 V  27 C    typical
slow     ss       1.08 V  -40 C   wcs
fast     ff       1.32 V  125 C   bcs
=======  =======  ======  ======  =====================

Characteristics
---------------

All transistor figures in this table are from the schematic. Rows marked 6b1b80b are from the
``.ci/run`` of that commit on a clean clone (``signoff run signoff/tbpf.toml``, 2026-12-23), whose
tail unit is 3/2 IBIAS/34 at every corner. The model's compression figures are from
``make model-records`` on the model parameters of the ``.ci/run`` of commit 921e210, whose DAC
spanned 14 + CODE units. The PLL, the rings and the tank are the same in both commits, and the
code-scaled loss is not. The right-hand column gives the specification's limit where it has one.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 16 18

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - f0 at CODE 0 (MHz)
     - 0.551
     - 0.488
     - 0.533
     - at most 0.8
     - schematic, tune, 6b1b80b
   * - f0 at CODE 127 (MHz)
     - 2.477
     - 2.136
     - 2.506
     - at least 1.6
     - schematic, tune, 6b1b80b
   * - Code nearest 1 MHz, its f0 (MHz)
     - 16, 1.001
     - 23, 1.019
     - 18, 1.065
     -
     - schematic, tune, 6b1b80b; CODE 15 at tt at 0.05 ns
   * - Largest f0 step between codes (%)
     - 6.90
     - 6.90
     - 6.90
     -
     - model equation, CODE 0 to 1, f0 in proportion to sqrt(7 + CODE)
   * - Q at the code nearest 1 MHz
     - 12.7
     - 12.6, not resolved
     - 8.5, not resolved
     - at least 10 at tt, 5 at every corner
     - schematic, tune, 6b1b80b; 11.97 at CODE 15 at 0.05 ns, see below
   * - Highest Q of CODE 0, the 1 MHz code and CODE 127
     - 12.9
     - 22.0
     - 9.6
     - at most 30
     - schematic, tune, 6b1b80b; 26.9 at slow at 0.05 ns, see below
   * - Passband gain at f0, source to tank (dB)
     - -3.7
     - -3.3
     - -4.6
     -
     - schematic, bandpass, 6b1b80b
   * - Gain at f0 over gain at 2 f0 (dB)
     - 25.4
     - 26.6
     - 22.0
     - at least 20 at tt, 15 at every corner
     - schematic, bandpass, 6b1b80b
   * - 1 dB compression, peak differential at the tank (mV)
     - not measured
     - not measured
     - not measured
     - at least 80 at CODE 0 and 127
     - schematic, compress
   * - 1 dB compression at the code nearest 1 MHz (mV)
     - 200
     - 227
     - 226
     -
     - model, gain against amplitude
   * - Supply rejection, 1 MHz ripple, 3 mismatch samples (dB)
     - 16.5, 11.5, 12.4
     - 4.2, 6.8, 1.6
     - 7.5, 6.0, 3.9
     - at least 20
     - schematic, supply, 6b1b80b; the bench's floor, see below
   * - Tank offset from ring mismatch (mV)
     - not measured
     - not measured
     - not measured
     -
     - see below
   * - K_VCO per ring (MHz/V)
     - 8.33
     - 7.17
     - 7.54
     -
     - schematic, model bench, 6b1b80b
   * - Tail unit current (uA)
     - 0.221
     - 0.215
     - 0.224
     -
     - schematic, tail, 6b1b80b, at CODE 127; 3/2 IBIAS/34 by design
   * - Power at CODE 127, counter idle (uW)
     - 391
     - 325
     - 474
     - at most 400 at tt
     - schematic, tune, 6b1b80b
   * - PLL lock from EN (us)
     - 1.48
     - 1.80
     - 1.28
     - at most 10
     - schematic, pll, 6b1b80b
   * - Start-up from EN (us)
     - 3.34
     - 3.90
     - 2.25
     - at most 20
     - schematic, tune, 6b1b80b
   * - Output settled to 2 % from EN (us)
     - 20.6
     - 22.1
     - 6.0
     - at most 40
     - model, model bench, 6b1b80b
   * - Model f0 against the transistors (%)
     - 1.03
     - 0.33
     - 0.11
     - at most 5
     - model bench, 6b1b80b
   * - CMFB phase margin (degrees)
     - 76.8
     - 75.0
     - 74.7
     - at least 45
     - schematic, cmfb, 6b1b80b
   * - Area (mm2)
     - not drawn
     -
     -
     -
     - see below

Lock is the first edge after which every replica period stays within 0.5 % of REF's. Start-up
adds both rings running and the tank common mode within 5 mV of its level about 4 us after EN.
Power is at CODE 127, the largest tail current. The model has no nonlinearity but the phase
detectors' range, so its compression point is an upper bound on the circuit's. Its strongest PWM
spurs at the tank lie near ten times the ring frequency, at -54.6, -54.1 and -54.2 dBc of a
100 mV tone at tt, slow and fast. The lines at twice the ring frequency cancel between its
identical G_M cells and will not cancel as well in the circuit (the document "Real-number model").

Curves
------

The plots are generated by doc/figures.py from the records of the CI run of 921e210 and from the
model's code sweeps (``python3 doc/figures.py RUN build/model``). They show the circuit before
its tail unit followed the fine bias, and have not been drawn again since: on 6b1b80b, with the
tail at 7 + CODE units, f0 at CODE 0 is 0.49 to 0.55 MHz and at CODE 127 2.14 to 2.51 MHz (table
above). doc/figures.py now reads the bandpass bench's main kick at 10 us, so it takes records of
6b1b80b or later.

.. figure:: figures/tuning.png

   f0 and Q over CODE. Lines: the real-number model at each corner, every code (model,
   ``make model-sweep`` on the model parameters of the CI run of 921e210). Circles: the tune
   bench's ring-downs at CODE 0, the code nearest 1 MHz and CODE 127 (schematic, tune bench in
   the same run), whose Q the sign-off integration does not resolve. The model's loop delay is
   fitted to the transistor Q at the code nearest 1 MHz alone, so its Q away from that code is not
   a prediction.

.. figure:: figures/ringdown.png

   Ring-down at the code nearest 1 MHz at tt after a 0.65 V kick, with the envelope fitted over
   40 to 20 mV of tank swing (schematic, tune bench in the CI run of 921e210).

.. figure:: figures/bandpass.png

   Transfer from the source to the tank at the code nearest 1 MHz, from the bandpass bench's main
   kick (schematic, bandpass bench in the CI run of 921e210). The slow corner is left out,
   because its start-up ring is too large beside the kick's response for the bench to trust it.

Open and doubtful figures
-------------------------

Q and the integration
    The sign-off integration does not resolve the gyrator's Q. At 0.25 ns steps a single fit
    moves by about 8 % with the kick's timing against REF, and at slow it reads Q at the top code
    low. Ring-downs at 0.05 ns steps (rung 2 of the integration ladder, one kick,
    ``make accuracy-rows``, schematic, commit b983410; the runs at tt with bit 6 of the loss at
    0.16 uS a unit, which is off there) read Q 26.9 at CODE 127 at slow, against
    the specification's 30, and 11.97 at CODE 15 (0.999 MHz) at tt, against its 10; CODE 16
    (1.021 MHz) reads 10.12 there. At ss, 1.32 V, -40 C Q at CODE 127 reads 10.3 (the document
    "Integration accuracy"). The ladder
    at tt (the document "Integration accuracy") has not converged, so these figures carry a few
    percent of integration error. Q at the other codes and corners has not been run at a
    resolving step.

Supply rejection
    The supply bench's figures are its own floor and not the circuit's: the tank's ringing after
    start-up, the code change and the find kick cannot be told from the 1 MHz response in its
    window. With every block on a ripple-free supply the same deck read 7.4 dB at tt (an older
    run), and in the CI run of 9d9d610 the tank held 12.74 mV of 1 MHz at tt, sample 3, with the
    ripple and 12.86 mV with the ripple set to zero in the same deck and sample.
    Antiphase twin runs at 0.05 ns made for the design review read about 10 dB at tt (mismatch
    sample 1), and the response grew with the ripple, so supply rejection is likely a real miss
    of the 20 dB that the specification asks for, and not only a bench floor. The ring supply
    bench (rings, bias and PLL closed; signoff sim, schematic of 9d9d610's circuit) finds the
    two signal rings 94 to 143 kHz/V apart at tt over three mismatch samples, where the plan
    allows 20 kHz/V.

Test mode
    testmode runs outside CI. L from the test-mode counts agrees with L from the ramp within
    1.58, 0.19 and 0.09 % at tt, slow and fast and 1.17 and 1.18 % at ff, 1.08 V, -40 C and ss,
    1.32 V, 125 C (``make testmode``, ``make crossed-testmode``, schematic, commit b983410's circuit
    with bit 6 of the code-scaled loss at 0.16 uS a unit, a branch that is off at CODE 15), with
    the tail unit taken as 3/2 IBIAS/34 = 0.221 uA at every corner.

Compression
    Not measured. The compress bench does not yet trust its small-signal reference, because the
    gain still moves by more than 0.2 dB over the first quarter of its growing tone.

Tank offset from ring mismatch
    Not measured under mismatch. At the three corners without mismatch the rings differ by 0.03,
    -0.77 and -2.30 kHz at equal control (model bench, CI run of 921e210), which is 0.004, -0.11 and
    -0.31 mV of tank offset after division by K_VCO. The budget is 10 mV (1 sigma) for a
    ring-to-ring mismatch of 0.5 %.

Area
    Not drawn. The devices of the analog blocks take 0.034 mm2 by their drawn bodies (MIM
    0.022 mm2, rppd 0.007 mm2, MOS gates 0.005 mm2), from ``python3 -m measure.area`` on the
    schematic netlists of 6b1b80b. The counter takes 17,900 um2 of standard cells, 1432 cells in
    0.054 mm2 of core, after the stock flow (flow bench, CI run of 921e210). The MIM can sit
    above the devices, but the counter alone already takes more than half of the 0.03 mm2 budget
    of the macro.
