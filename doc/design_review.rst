Design review
=============

The plan was reviewed before design work, and a second pass on the plan added four cases.
The table keeps each failing case, how bad it was, what the design does about it, and the
run that covers it with its status in the first transistor cut. A status of "open" means
the covering run is not yet in sign-off or does not yet pass, and the item is on the
pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - Slow corner, K_VCO 6 MHz/V, C at wcs: the top of a 6-bit code reached only 1.50 MHz.
     - blocks f0_high
     - 7-bit code, I_tail = (7 + CODE) I_u, built in the G_M tail DAC
     - tune at every corner: f0_high 2.08 MHz at tt and 1.68 MHz at slow, not measured at
       fast (CI run of 513829a, schematic). Open, on the pending list.
   * - 2
     - Supply rejection budget failed on its own numbers (H0/Q = 0.044).
     - blocks psr
     - Fixed loss moved into the input resistors (133 kOhm), R_sense 2 x 2 MOhm
     - supply with 3 mismatch samples a corner: psr 0.1 to 22.5 dB (CI run of 513829a).
       Open, on the pending list.
   * - 3
     - Supply ripple reached a PMOS control share through the tank common mode.
     - blocks psr
     - Every frequency-setting share is NMOS on the pull-down, referenced to vss.
       The ring pull-up is a fixed PMOS current with its gate decoupled to vdd.
     - supply bench, same run. Open, with psr missed.
   * - 4
     - CMFB loop gain followed CODE through the coded half-tails (37 degrees).
     - blocks cmfb_pm
     - The CMFB drives its own cascoded trim pair of fixed current.
     - cmfb at CODE 0 and 127 and both input common-mode ends: 77.8 degrees at tt, 74.1 at
       slow and 77.6 at fast (schematic, CI run of 513829a).
   * - 5
     - DC loop gain of about 4 left 72 mV of CM error.
     - blocks f0_low, f0_high
     - Error amplifier with lag-lead compensation at its output, DC loop gain 800 to 3000
     - cmfb prints static_error_mv: 0.30 mV at tt, 0.60 at slow, 0.18 at fast (CI run of
       184f4f1, before the rings were resized). No check holds it to 5 mV yet, which is on the
       pending list.
   * - 6
     - CI time: 2 ms of whole-circuit transient at 10 CPU-s/us.
     - blocks CI
     - One start-up a run, stop/alter/resume, simulated-time budget a bench
     - Open and worse than planned: the whole circuit runs at 37 to 52 CPU-s/us with the KLU
       solver, and one CI run took 250 CPU-minutes (CI run of 513829a, see the failure notes).
   * - 7
     - PLL filter could not hold damping, ripple and margin in one loop.
     - costs margin
     - Replica on the single-pole node vb, signal rings on vbs behind a second RC
     - pll at every corner prints lock_us, vb overshoot and vbs ripple: lock in 0.79, 0.98
       and 0.78 us at tt, slow and fast after the ring resize, vbs ripple 16 to 44 mVpp.
       pllstep gives K_B 9.1 to 14.3 MHz/V and a damping of 0.51 to 0.56. Met on the
       schematic (Block measurements for the budgets).
   * - 8
     - Test mode loaded V_R through R_in, L from counts 23 % low.
     - blocks l_count
     - Separate V_R replica vrt held on vr by a slow loop, K_VCO from cnt_p in two windows
     - testmode at every corner: vr moves by 0.01 mV from normal to test mode at tt and by
       less than 0.01 mV at fast. l_count is 6.9 % at tt and 31 % at fast (schematic,
       signoff sim, with the rings of the first cut). Open, because the counter loses parity
       pulses, and the bench is not yet in sign-off for its CPU time.
   * - 9
     - Planted swapped XOR inputs change nothing, since XOR commutes.
     - blocks faults
     - Faults are a PLL loop-filter slip and xor/xorb swapped on one G_M cell
     - the PLL filter fault is a [[fault]] on the lock row. The swap fault moves model_f0 to
       29.6 and 28.6 % at tt and slow (CI run of 921e210) and 28.2 % at fast (patched copy,
       after the model bench was mended in 8e0d398).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - Fast corner, CODE 127, input CM 0.75 V: the trim runs out, no row shows it.
     - blocks f0 at the top code
     - Trim sized at 9 uA a node, the input current plus 10 % of the top-code half-tail
     - cmfb prints the static error at CODE 0 and 127 and both input CM ends. Holding it to
       5 mV in a check, and mismatch in that bench, are still open.
   * - 2
     - Supply budget multiplied mismatch by a sensitivity that the PLL had cancelled.
     - blocks psr
     - Budget the ring-to-ring difference: open-loop S_f times fine-share mismatch
     - Open: the ring supply-sensitivity block bench is not built yet.
   * - 3
     - The 2 MOhm sense line lags the CMFB by about 90 degrees at 1 MHz.
     - blocks cmfb_pm
     - Each half bridged by 0.5 pF of cap_cmim, taken out of C_T. The kit's rppd model
       carries its body capacitance, and each half is four segments.
     - cmfb phase margin 72.6 to 77.8 degrees over the corners with the bridged, segmented line.
   * - 4
     - The diode loss pair compresses within the signal range and raises the gain.
     - blocks p1db rows
     - No loss pair. The code-scaled loss is rppd branches between the tank nodes, switched
       by CODE bits 3 to 6 through transmission gates on the tank common mode, so it stays
       linear. compress reports the first 1 dB change in either direction.
     - compress at CODE 0 and 127, and tune for Q at both end codes. The branches are built;
       their size is a first cut from ring-downs at tt (Design failures).

Review of the first transistor cut
----------------------------------

One reviewer read the cells, benches and notes of the first cut, and one block run measured the
coupling of the signal rings. The statuses below are from ``signoff sim`` runs of the schematic
on the commits named, and from the CI run that the README cites.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 10
     - The signal rings pulled each other: at 2 mV of tank voltage their frequency difference
       moved by 28 % of K_VCO times 2 mV, and at 20 mV the phase step per ring cycle ran from
       1.05 to 5.96 degrees about a mean of 3.7.
     - blocks q rows, p1db, l_count, psr
     - Each signal ring takes vbs, vbp and vr through its own RC branch. Splitting one net at a
       time then found the detectors' selects kicking the tap buffers, so the signal-ring taps
       have a third inverter and the detectors read behind two.
     - Block bench pull at every corner with the project's rows pull_small and pull_step
       (at most 10 %): 0.7 and 0.5 % at tt, 16.1 and 1.8 % at slow, 0.8 and 0.6 % at fast (CI
       run of 171a20d, schematic). pull_step met; pull_small open at slow, where the figure is
       near the bench's integration error. The small-signal dead zone that the whole circuit
       seemed to show was the integration error (Design failures, "The dead zone was the
       integration error"): with ideal buffers between the tank and the control gates the
       ring-down did not change, and a reference run at reltol 3e-5 showed none.
   * - 11
     - The tail DAC's unit was 0.191 uA at CODE 0 against IBIAS/34 = 0.147 uA and fell by 22 %
       to CODE 127.
     - blocks f0_low, l_count
     - IBIAS runs through the 34 unit diodes under a cascode, the DAC sinks are cascoded to the
       diodes' level, and the cell tails are cascoded copies of a long PMOS mirror. The cascode
       sits between each tank node and its steering switch, so the switches' common node does
       not follow the tank.
     - tail at every corner with the project's row tail_unit (at most 3 %): 1.11, 2.93 and
       0.28 % at tt, slow and fast. Met, with little margin at slow.
   * - 12
     - Q at the 1 MHz code was 6.1, 36 and 5.1 at tt, slow and fast, and q_max read the G_M's
       ripple at slow as a growing swing.
     - blocks q_1mhz_typ, q_max
     - After fix 10 the largest loss left was the G_M cell's common node, recharged from the
       tank at every toggle (about 4 uS). With that gone, Q at 1 MHz rose above 20 at every
       corner, and a fixed 3.2 uS branch now sets it, beside 0.046 uS a unit on CODE bits 3
       to 6. The growth check averages over a ring period and ignores a swing below the ripple.
       Every ring-down is fitted over one band of swing, 40 to 20 mV.
     - tune at every corner: Q at the 1 MHz code 11.1, 10.9 and 9.5 at tt, slow and fast;
       q_max 15.8, 14.9 and 11.2 (CI run of 56addda, trapezoidal rule at 0.25 ns, bits 5 and
       6 at 0.068 uS a unit; 13.7, 11.3 and 10.9 and 17.9, 17.0 and 13.1 in the CI run of
       171a20d with the same steady-state circuit). Met. One fit scatters by about 10 %, and the sign-off
       integration reads Q 10 to 35 % above a reference at five times the CPU (q_accuracy).
       The loop_delay bench runs but gives no usable delay yet.
   * - 13
     - Leaving test mode restarted the gyrator at a random phase and kicked the tank by up to
       0.56 V.
     - costs start-up
     - TEST clears the start latch, ring N keeps running in test mode, and when TEST falls ring
       N stops, rests for over 100 ns and is released on a rising edge of ring P's tap 1,
       delayed by about 3 ns so that ring N settles 84 to 91 degrees behind P. The CMFB and
       the G_M take run as their enable.
     - testexit at tt with the project's row test_exit (at most 50 mV): 12.7 mV at CODE 127
       and 7.5 mV at CODE 19 (CI run of 56addda), against 70.9 mV before. Met.
   * - 14
     - One CI run took 250 to 434 CPU-minutes, and the whole circuit ran at 37 to 52 CPU-s/us.
     - blocks CI
     - One Q band so the kicks and windows are shorter, testmode out of sign-off until it
       fits, benches of 12 to 30.8 us. trtol 14 cut 27 % of the time points but erred by a
       large part of the signal; the trapezoidal rule at 0.25 ns is far more accurate than gear
       at 0.5 ns and costs about 14 % more.
     - The README's CPU table from the CI run of 56addda: 28 minutes on eight cores, 180
       CPU-minutes, 347 us of whole-circuit time, 21 to 30 CPU-s/us at tt. Open (cpu_budget):
       the whole-circuit time is 407 us with the model's 60 against 400, bandpass and
       testexit ran over 25 CPU-s/us, and the same circuit took 161 to 208 CPU-minutes in
       different runs.

Smaller findings of the same review:

- Nodes with only gmin to a rail while EN is low now have a level in every block (Design failures,
  "Whole-circuit operating point with EN low").
- The tank common mode no longer runs away after EN: the CMFB's trim settles onto its sinks' gate
  until run. tune prints cm_excursion_mv, held to 100 mV by the project's row cm_startup.
- tune, bandpass and supply fit Q over the same band and print it, and tune averages the G_M's
  ripple over one ring period instead of refusing the fast top-code fit. The lowest code's window
  is 8 us, four cycles at 0.52 MHz.
- The two MIM devices between the tank nodes now face opposite ways, so each tank node carries one
  bottom plate.

Review of the second landing
----------------------------

A clean-clone CI run of 7d11603 was read with a per-period lock-in, and a later pass on the plan
measured antiphase twins. Statuses cite the run that covers each item.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 15
     - The supply bench reads the tank's own ring from start-up and the find kick.
     - blocks psr
     - antiphase twins in one deck
     - Not built. In the CI run of 9d9d610 the same deck read the same 1 MHz with the ripple
       set to zero. Open (psr).
   * - 16
     - compress never reaches a settled point.
     - blocks p1db_low, p1db_high
     - no kick ring at the tone's start, its start-up excluded by time
     - Not built. Open (p1db_low, p1db_high).
   * - 17
     - Q moves with the integration, the kick's timing and the bench.
     - q_1mhz_typ not shown
     - make accuracy, one fit rule
     - make accuracy built (document "Integration accuracy"). At tt and CODE 18 the sign-off
       step reads 10.5 to 12.7 and 0.05 ns 9.7 to 9.9. Open (q_accuracy).
   * - 18
     - CPU-seconds are not a stable unit.
     - blocks CI on slower machines
     - a budget by count
     - README's table in iterations from the CI run of 9d9d610: about 7.06 million counted.
       Open (cpu_budget).
   * - 19
     - At ff, 1.08 V, 125 C the PLL does not lock, and at ss, 1.08 V, 125 C the top code
       reached 1.38 MHz.
     - blocks lock, f0_high inside the ranges
     - a tail that holds f0 at the top code
     - A fixed tail unit over 7 + CODE units (b983410); the range holds at all seven
       crossings (document "Crossed corners"). The lock is open (crossed_fast_hot_low).
   * - 20
     - bandpass at slow refused the find kick's ring.
     - blocks bandpass at slow
     - antiphase main kicks
     - bandpass read 25.8, 25.4 and 21.4 dB in the CI run of 9d9d610. Met.
   * - 21
     - The rings share the bench's 1 Ohm supply.
     - moves Q and f0
     - on-chip decoupling for the rings
     - Not run.
   * - 22
     - Twins at the sign-off step leave 1.3 mV, more than psr allows.
     - blocks psr
     - a null pair in CI at an integration whose floor is 10 dB below the allowance
     - Not built.
   * - 23
     - The supply path builds up with the tank's time constant after a code change.
     - psr optimistic
     - the window 3 tau after the change, or the build-up fitted
     - Not built.
   * - 24
     - "Within 5 % of converged" has no converged value.
     - Q rows not judgeable
     - a ladder of at least three rungs, four kicks a rung
     - Built. At tt and CODE 18 the rungs are not ordered (0.1 ns below 0.05 ns). Open
       (q_accuracy).
   * - 25
     - compress cannot drop its kick.
     - p1db misread
     - a small kick, then 3 tau of rest
     - Not built.
   * - 26
     - One test-mode window with ring N on the replica adds the ring offsets to K_VCO.
     - l_count method unsound
     - two windows of cnt_p at V_CM +- 50 mV, counts on the core
     - Built (benches/testmode.toml, outside CI): 1.01, 3.88 and 4.7 % at tt, slow and
       fast. Open (testmode_bench, l_count).
   * - 27
     - Supply rejection is likely a real miss.
     - blocks psr
     - the ring supply bench, then cut the path
     - ringsupply at tt: 94 to 143 kHz/V between the rings against 20. A core with both
       first-stage enables on vdd read 13 to 37 kHz/V and is not in the circuit yet. Open
       (ring_supply_bench).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 34 26

   * - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - The datasheet and README claimed more than the circuit holds.
     - no row missed
     - Q away from the 1 MHz code at tt marked unresolved, start-up level taken about 4 us
       after EN, test_exit stated with VTEST at OUTN's level
     - Datasheet and README corrected.
   * - f0 at CODE 0 0.831 MHz at ff, 1.08 V, -40 C; CODE 127 1.517 MHz at ss, 1.32 V, 125 C.
     - misses f0 rows inside the ranges
     - Tail unit follows the PLL's fine bias.
     - make crossed, seven crossings (document "Crossed corners"). Met.
   * - Unit on fine bias: Q127 39.9 at slow, 0.05 ns; L from counts 55.8 % off.
     - misses q_max, l_count
     - Fixed unit 3/2 IBIAS/34 via cascoded mirror; DAC 7 + CODE.
     - accuracy-rows, crossed-testmode: 26.9, 10.3; 1.18 %. Met.
