# tbpf: time-based gyrator bandpass filter on IHP SG13G2

tbpf is an analog macro for the receive channel of an automotive inductive position sensor. It is a parallel
RLC bandpass filter, tunable from 0.8 to 1.6 MHz at a Q of about 10, whose inductor is time-based: each tank node
drives the control share of a five-stage current-starved ring oscillator, XOR gates on matching taps of the two
rings turn their phase difference into PWM, and five switched G_M cells return that PWM to the tank as current,
so that L = pi / (K_VCO * I_tail * M) with M = 5 tap pairs. A Type-I PLL locks a replica ring to the 16 MHz
reference and sets the rings' fine bias. The macro runs from 1.08 to 1.32 V and -40 to 125 C.

This is the first transistor cut with the repairs of its design review, its real-number model and the test-mode
counter's bench and flow. Nothing is drawn yet, so every transistor figure below is from the schematic. The tank
tunes and rings down at every corner: the tuning range, lock, start-up, CMFB, bandpass and power rows are met, and
so are the swing after leaving test mode with VTEST at OUTN's level, the model's agreement with the transistors (f0
within 1.5 %) and settling, and the counter's bench, reset test and flow. Open: supply rejection, whose bench reads
its own ringing and whose circuit is likely short of it as well (at tt the ring supply bench reads the signal rings
94 to 143 kHz/V apart for a supply ripple, against 20, in `signoff sim` runs on the schematic of 9d9d610's circuit);
the compression point, whose bench does not yet trust its small-signal reference; the pull at 1 mV at slow; test
mode in CI, which holds l_count outside it (schematic, `signoff sim` runs of the testmode bench on b983410's
circuit with bit 6 of the loss at 0.16 uS, off at CODE 15: 1.58, 0.19 and 0.09 % at tt, slow and fast); two items of the crossed corners; and the layout. The tail unit
is 3/2 IBIAS/34 at every corner (b983410), so L follows from the counts, IBIAS and CODE. The Q rows are printed at the
sign-off step, which does not resolve Q; at 0.05 ns steps Q at the 1 MHz code at tt (CODE 15) reads 11.97 and Q at
CODE 127 26.9 at slow (schematic, `signoff sim benches/accuracy.toml` on b983410, the tt run with bit 6 at 0.16 uS), and the integration ladder's rungs
have not converged (the document "Integration accuracy"). The
datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the main figures and curves, and signoff/pending lists
every open item.

## Block diagram

```
            R_in                      tankp = OUTP
  INP ---/\/\/---+-------------------+------------------------+
                 |   C_T, R_sense    |  control share         |
                 |   (tbpf_tank)     v                        |
                 |               ring P ---- 5 taps --+       |
                 |                                     XOR x5 --> G_M x5 (tbpf_gm) --> tank
                 |               ring N ---- 5 taps --+   (tbpf_core)     coded tail, CODE[6:0]
                 |                   ^                        |
  INN ---/\/\/---+-------------------+------------------------+
            R_in                      tankn = OUTN
       CMFB (tbpf_cmfb): tank common mode held on V_R by a fixed-current trim pair
       PLL: replica ring + XOR against REF (tbpf_core) -> filter vb, vbs (tbpf_loop) -> fine share
       bias (tbpf_bias): V_R, vrt, pull-up bias, unit current from IBIAS
       test switch (tbpf_testsw): tankp <- VTEST, tankn <- vrt in test mode
       counter (rtl/tbpf_counter.sv): rising edges of each ring's five taps over 256 REF cycles
```

## Results

Transistor figures are from the schematic and model figures from the real-number model. Commit b983410 fixed the tail
unit at 3/2 IBIAS/34 over 7 + CODE units (design failures, "A tail unit on the fine bias misses the highest Q and L from
the counts"). The rows marked 6b1b80b are from the clean-clone `.ci/run` of that commit (`signoff run signoff/tbpf.toml`,
2026-12-23, trapezoidal rule, whole-circuit decks at 0.25 ns steps). The other rows are from the clean-clone `.ci/run`
of 921e210, whose rows ended with 22 of 28 items passed and the rest on signoff/pending. The model column is the
real-number model at tt from `make model-records` on the model parameters of 921e210, whose DAC spanned 14 + CODE units,
so its f0 and Q at the end codes are not those of this circuit. "n.m." means that the bench ran but printed no figure
for the row, with the reason on signoff/pending.

| Row | Limit | tt | slow | fast | model, tt | Status |
| --- | --- | --- | --- | --- | --- | --- |
| f0_low (MHz), 6b1b80b | at most 0.8 | 0.551 | 0.488 | 0.533 | 0.635 | met |
| f0_high (MHz), 6b1b80b | at least 1.6 | 2.477 | 2.136 | 2.506 | 2.009 | met |
| q_1mhz_typ, 6b1b80b | at least 10 | 12.7 (CODE 16) | | | 11.9 (fitted) | met; 11.97 at CODE 15 at 0.05 ns steps |
| q_1mhz, 6b1b80b | at least 5 | 12.7 (CODE 16) | 12.6 (CODE 23) | 8.5 (CODE 18) | | met, not resolved at slow and fast |
| q_max, 6b1b80b | at most 30, no oscillation | 12.9 | 22.0 | 9.6 | 32.3 | met; 26.9 at slow at 0.05 ns steps |
| startup (us), 6b1b80b | at most 20 | 3.34 | 3.90 | 2.25 | | met |
| lock (us), 6b1b80b | at most 10 | 1.48 | 1.80 | 1.28 | | met |
| settle (us), model, 6b1b80b | at most 40 | 20.6 | 22.1 | 6.0 | | met |
| cmfb_pm (deg), 6b1b80b | at least 45 | 76.8 | 75.0 | 74.7 | | met |
| power (uW), 6b1b80b | at most 400 | 391.1 | | | | met |
| bandpass_typ (dB), 6b1b80b | at least 20 | 25.4 | | | | met |
| bandpass (dB), 6b1b80b | at least 15 | 25.4 | 26.6 | 22.0 | | met |
| p1db_low, p1db_high (mV) | at least 80 | n.m. | n.m. | n.m. | 200 at CODE 20 | open |
| psr (dB), 3 samples a corner, 6b1b80b | at least 20 | 16.5, 11.5, 12.4 | 4.2, 6.8, 1.6 | 7.5, 6.0, 3.9 | | open (bench floor) |
| l_count (%), testmode outside CI, b983410 | at most 10 | 1.58 | 0.19 | 0.09 | | open (outside CI); 1.17 at ff, 1.08 V, -40 C and 1.18 at ss, 1.32 V, 125 C |
| model_f0 (%), 6b1b80b | at most 5 | 1.03 | 0.33 | 0.11 | | met |
| counter_bench, counter_reset | 0 | 0, 0 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| slack_slow, slack_fast (ns) | at least 0 | 0.278, 0.118 | | | | met |

The model's f0 is compared at the code nearest 1 MHz of each corner (CODE 15, 22 and 16 in the CI run of 6b1b80b),
where the transistor ring-down of the model bench gives 0.9982, 0.9917 and 1.0146 MHz. The model takes its loop delay
from that ring-down's Q, so its Q there is fitted, and away from that code it is no prediction: at CODE 127 it read
32.3 against the tune bench's 15.8 in the CI run of 921e210 (model_q_codes on signoff/pending). The counter and flow figures are from the counter's bench in Icarus
and Verilator on the model and from the stock OpenROAD flow (doc/counter.rst).

The project's own rows from the design review of the first cut:

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| pull_small (%), 6b1b80b | at most 10 | 2.3 | 15.8 | 0.3 | open |
| pull_step (%), 6b1b80b | at most 10 | 0.5 | 1.3 | 0.5 | met |
| tail_unit (%), 6b1b80b | at most 3 | 0.56 | 2.68 | 2.34 | met |
| cm_startup (mV), 6b1b80b | at most 100 | 0.30 | 0.21 | 9.07 | met |
| cmfb_static (mV), 6b1b80b | at most 5 | 0.30 | 0.69 | 0.29 | met |
| test_exit (mV), 6b1b80b | at most 50 | 14.8 (5.7 at CODE 15), with VTEST at OUTN's level as TEST falls | | | met |

In the CI run of 6b1b80b the planted PLL filter fault moved lock to 8.5 to 11.9 us (caught by the row lock), the G_M
swap moved model_f0 to 29.0 to 30.2 % at the three corners, and the counter's window fault failed 24 checks of
counter_bench. Every Q is fitted over the same band of tank swing, 40 to 20 mV. At 0.25 ns steps a single fit moves by
about 8 % with the kick's timing against REF, and at slow the sign-off step reads Q at the top code low (22.0 in CI,
26.9 at 0.05 ns), so Q at 1 MHz at slow and fast and the highest Q at every corner are not resolved by the CI figures
and should not be used to size the channel's bandwidth or settling (q_accuracy on signoff/pending). In the same run
the bandpass bench found Q 13.8 at CODE 16 (f0 1.011 MHz) at tt against the tune bench's 12.7 at CODE 16 (1.001 MHz).
The psr figures are the supply bench's floor: in the CI run of 9d9d610 at tt, sample 3, the tank held 12.74 mV of
1 MHz in the bench's window, and 12.86 mV when the same deck and sample ran with the ripple set to zero (design
failures, "Supply bench reads its own ringing").

Crossed corners (the document "Crossed corners", `make crossed`, outside CI, schematic of b983410): with the tail unit
fixed at 3/2 IBIAS/34 and the DAC at 7 + CODE units the codes span 0.8 to 1.6 MHz at all seven crossings, from 0.729 to
3.155 MHz at ff, 1.08 V, -40 C to 1.688 MHz at CODE 127 at ss, 1.08 V, 125 C. At ff, 1.08 V and 125 C the PLL still
does not lock, and at ss, 1.08 V and 125 C the tune bench's record is too short to fit f0 at CODE 0 (0.367 MHz from its
crossings); both are on signoff/pending. Outside CI on the same circuit (`make accuracy-rows`, `make testmode`,
`make crossed-testmode`, schematic): at 0.05 ns steps (rung 2 of the integration ladder) Q at CODE 127 reads 26.9 at
slow and 10.3 at ss, 1.32 V, -40 C, against at most 30, and Q at CODE 15 (0.999 MHz) at tt 11.97, against at least 10.
L from the test-mode counts agrees
with the ramp within 1.58, 0.19 and 0.09 % at tt, slow and fast and 1.17 and 1.18 % at ff, 1.08 V, -40 C and ss,
1.32 V, 125 C.

Block figures (schematic, `signoff sim` of the block benches, "Block measurements for the budgets"): K_VCO 8.3, 6.8 and 7.8 MHz/V at tt,
slow and fast, replica range 12.9 to 21.9 MHz at tt, tail unit at CODE 0, 15 and 127 within 2.7 % of 3/2 IBIAS/34 (b983410).

### Simulation budget

The budget is a count: at most 7 million Newton iterations in one `signoff run`, core-only benches counted at half,
faults included. The clean-clone `.ci/run` of 6b1b80b took 8.28 million iterations, 7.15 million counted, 2 % over
(cpu_budget on signoff/pending), and every bench ended, compress included. It took 66 of CI's 120 minutes on eight
cores. Iterations and time points come from `rusage all` in each deck, and CPU-seconds are of that run.

| Bench | Circuit | Simulated us a run | Runs | Time points a run | Newton iterations a run | Iterations a us | CPU s a run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tune | whole | 20.2 | 3 | 85,000 | 297,000 to 311,000 | 15,100 | 823 to 856 |
| bandpass | whole | 16 | 3 | 67,500 | 235,000 to 245,000 | 15,000 | 791 to 839 |
| supply | whole | 15.5 | 9 | 65,500 | 226,000 to 237,000 | 15,000 | 642 to 726 |
| compress | whole | 30.8 | 3 | 130,000 | 452,000 to 480,000 | 15,200 | 1308 to 1346 |
| testexit | whole | 12.5 | 1 | 52,700 | 187,000 | 15,000 | 665 |
| pull | core, loop, bias; 0.2 ns steps | 24 | 3 | 125,000 | 413,000 to 435,000 | 17,800 | 896 to 924 |
| pll | core, loop, bias; 0.5 ns steps | 12 | 3 | 28,000 | 118,000 to 128,000 | 10,300 | 199 to 219 |
| pll, planted fault | core, loop, bias | 12 | 3 | 28,000 | 122,000 to 129,000 | 10,400 | 195 to 233 |
| model: ring | core, loop, bias; 0.5 ns steps | 4.3 | 3 | 8,600 | 37,700 to 40,100 | 9,000 | 66 to 69 |
| model: tank and tail | tank, G_M, CMFB, bias, core at rest; 10 ns steps | 36 | 3 | 3,700 | 7,900 to 8,300 | 220 | 28 to 32 |
| model: ring-down | whole | 7.4 | 3 | 31,000 | 110,000 to 112,000 | 15,000 | 360 to 375 |
| model, planted fault | as the model | | 3 | | 154,000 a corner | | |

cmfb and tail (.ac and .op) take a few seconds, and the logic bench and the flow run no ngspice (about 1 and 3
minutes). testmode runs outside CI.

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input from a 1 kOhm source, common mode 0.45 to 0.75 V |
| OUTP, OUTN | output | tank nodes, 0.5 pF load each |
| REF | input | 16 MHz CMOS reference |
| IBIAS | input | 5 uA into the pin |
| EN | input | enable; low resets the PLL filter and stops the rings |
| CODE[6:0] | input | G_M tail code, I_tail = (7 + CODE) x I_u, with the unit I_u = 3/2 IBIAS/34 (0.221 uA) at every corner |
| TEST | input | test mode: G_M and CMFB off, tankp on VTEST and tankn on a V_R replica; when it falls, ring N rests for over 100 ns and restarts about a quarter period after ring P. With VTEST away from OUTN's level as TEST falls, the tank rings down from the difference it held |
| VTEST | input | test voltage for ring P's control |
| START | input | starts a 256-cycle count window (counter) |
| CNT_P[11:0], CNT_N[11:0] | output | rising edges of the five taps of ring P and of ring N in the window |
| DONE | output | counts are valid |

The SPICE top cell (cells/tbpf.spice) brings out the ten buffered ring taps (tapp, tapn) to the counter, which
is logic and is simulated through ngspice's d_cosim.

## Use

`make sim` runs the main bench (bandpass) at the typical corner and prints its figures. `make test` runs the
unit tests and then `signoff run` on each configuration in signoff/. `make blocks` runs the block benches of
"Block measurements for the budgets" at the typical corner, and `make testmode` runs the testmode bench at every corner outside CI,
because its count deck takes about 0.7 million Newton iterations a corner. `make accuracy` runs the integration
ladder of "Integration accuracy", also outside CI. `make crossed` runs each block's
shortest bench at the seven crossed corners of "Crossed corners", also outside CI.

`make model-bench` runs the model bench at each corner into build/signoff/model_CORNER, and `make model-records`
then runs the model's long records on those parameters (f0 and Q over every code, PWM spurs, gain against
amplitude, settling over codes; the document "Real-number model"). `make logic` and `make flow` run the counter's
bench and its OpenROAD flow (the document "Test-mode counter"). `python3 doc/figures.py RUN build/model` draws the
datasheet's plots from a sign-off run's folder and the model's code sweeps; it needs matplotlib, which nothing else
imports.

The project needs the `signoff` command (the project's sign-off tool, installed on the machines here) and
ngspice 45, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME) and KLayout, and
Python 3 with numpy, scipy and pytest (.ci/run installs the Python packages into a virtual environment). Only a run whose last line is SIGNOFF PASS is signed off. While rows are open, `signoff
run` ends SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block, and the top cell tbpf |
| rtl/ | the counter in SystemVerilog, its d_cosim wrapper and its self-checking bench (bench/) |
| model/ | the real-number model in SystemVerilog, its bench top and the long records |
| flow/ | the counter's OpenROAD flow settings, constraints and script |
| benches/ | ngspice decks and their Python post scripts |
| measure/ | measurement code used by the post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | datasheet and its plots, design review, design notes and failure notes |
