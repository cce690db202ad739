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
circuit: 1.58, 0.19 and 0.09 % at tt, slow and fast); two items of the crossed corners; and the layout. The tail unit
is 3/2 IBIAS/34 at every corner (b983410), so L follows from the counts, IBIAS and CODE. The Q rows are printed at the
sign-off step, which does not resolve Q; at 0.05 ns steps Q at the 1 MHz code at tt (CODE 15) reads 11.97 and Q at
CODE 127 26.9 at slow (schematic, `signoff sim benches/accuracy.toml` on b983410), and the integration ladder's rungs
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

Transistor figures are from the schematic and model figures from the real-number model. Commit 9d9d610 made the
tail unit follow the PLL's fine bias (the document "Crossed corners"). The rows marked 9d9d610 are from the clean-clone
`.ci/run` of that commit (`signoff run signoff/tbpf.toml`, 2026-12-21, trapezoidal rule, whole-circuit decks at
0.25 ns steps), taken from its benches as they ended, before its verdict line. The other rows are from the clean-clone `.ci/run` of 921e210, before that change, whose rows
ended with 22 of 28 items passed and the rest on signoff/pending. In that run the planted G_M swap made the model
bench stop at fast, which commit 8e0d398 mends (design failures, "Model bench stopped on the G_M swap at fast"); on a
clean clone of b538f27, `signoff run --only faults` printed model_f0 29.6, 28.6 and 28.2 % under the swap, lock 8.5,
11.9 and 11.9 us under the filter fault and 24 failures under the window fault. The model column is the real-number
model at tt from `make model-records` on the model parameters of 921e210. "n.m." means that the bench ran but printed
no figure for the row, with the reason on signoff/pending.

| Row | Limit | tt | slow | fast | model, tt | Status |
| --- | --- | --- | --- | --- | --- | --- |
| f0_low (MHz), 9d9d610 | at most 0.8 | 0.661 | 0.601 | 0.633 | 0.635 | met |
| f0_high (MHz), 9d9d610 | at least 1.6 | 2.087 | 1.919 | 2.137 | 2.009 | met |
| q_1mhz_typ, 9d9d610 | at least 10 | 10.0 | | | 11.9 (fitted) | met in CI; 9.70 at 0.05 ns steps (see below) |
| q_1mhz, 9d9d610 | at least 5 | 10.0 (CODE 18) | 13.7 (CODE 25) | 8.2 (CODE 21) | | met, not resolved at slow and fast (see below) |
| q_max, 9d9d610 | at most 30, no oscillation | 21.0 | 22.7 | 17.7 | 32.3 | met in CI; missed at 0.05 ns steps, 39.9 at slow (see below) |
| startup (us), 9d9d610 | at most 20 | 3.34 | 3.90 | 2.42 | | met |
| lock (us), 9d9d610 | at most 10 | 1.48 | 1.80 | 1.28 | | met |
| settle (us), model, 9d9d610 | at most 40 | 19.9 | 22.5 | 12.3 | | met |
| cmfb_pm (deg), 9d9d610 | at least 45 | 77.0 | 75.6 | 74.1 | | met |
| power (uW), 9d9d610 | at most 400 | 329.1 | | | | met |
| bandpass_typ (dB), 9d9d610 | at least 20 | 25.8 | | | | met |
| bandpass (dB), 9d9d610 | at least 15 | 25.8 | 25.4 | 21.4 | | met |
| p1db_low, p1db_high (mV) | at least 80 | n.m. | n.m. | n.m. | 200 at CODE 20 | open |
| psr (dB), 3 samples a corner, 9d9d610 | at least 20 | 2.4, 5.2, -1.5 | 4.8, 5.6, 6.1 | 4.8, 9.1, 4.6 | | open (bench floor) |
| l_count (%), testmode outside CI, b983410 | at most 10 | 1.58 | 0.19 | 0.09 | | open (outside CI); 1.17 at ff, 1.08 V, -40 C and 1.18 at ss, 1.32 V, 125 C |
| model_f0 (%), 9d9d610 | at most 5 | 0.38 | 0.71 | 1.04 | | met |
| counter_bench, counter_reset | 0 | 0, 0 | | | | met |
| flow_violations | 0 | 0 | | | | met |
| slack_slow, slack_fast (ns) | at least 0 | 0.278, 0.118 | | | | met |

The model's f0 is compared at the code nearest 1 MHz of each corner (CODE 18, 24 and 18 in the CI run of 9d9d610),
where the transistor ring-down of the model bench gives 1.0014, 0.9873 and 0.9851 MHz. The model takes its loop delay
from that ring-down's Q, so its Q there is fitted, and away from that code it is no prediction: at CODE 127 it read
32.3 against the tune bench's 15.8 in the CI run of 921e210 (model_q_codes on signoff/pending). The counter and flow figures are from the counter's bench in Icarus
and Verilator on the model and from the stock OpenROAD flow (doc/counter.rst).

The project's own rows from the design review of the first cut:

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| pull_small (%) | at most 10 | 2.3 | 15.8 | 0.3 | open |
| pull_step (%) | at most 10 | 0.5 | 1.3 | 0.5 | met |
| tail_unit (%), 9d9d610 | at most 3 | 0.54 | 0.64 | 1.87 | met |
| cm_startup (mV), 9d9d610 | at most 100 | 0.29 | 0.19 | 5.12 | met |
| cmfb_static (mV), 9d9d610 | at most 5 | 0.30 | 0.64 | 0.29 | met |
| test_exit (mV), 9d9d610 | at most 50 | 20.2 (6.4 at CODE 19), with VTEST at OUTN's level as TEST falls | | | met |

The planted PLL filter fault is caught by the row lock and the counter's window fault by counter_bench in the same
run. The G_M swap moved model_f0 to 29.6 and 28.6 % at tt and slow in that run, and to 28.2 % at fast in a run of
the mended bench on a patched copy. Every Q is fitted over the same band of tank swing, 40 to 20 mV. At 0.25 ns
steps a single fit moves by about 8 % with the kick's timing against REF, and runs made for the design review
(section "Review of the second landing") on the circuit of 7d11603 read Q at tt, CODE 20 between 9.4 and 10.9 at 0.1 and
0.05 ns steps, below the 11.1 that the CI run of 921e210 printed there (q_accuracy on signoff/pending). The CI run
of 9d9d610 printed 10.0 at CODE 18. Its q_max rose at every corner (15.8, 14.9 and 11.2 before), but one ring-down
at CODE 127 with the same kick and the sign-off options (a scratch deck, schematic) read 20.1 on f3f88e5 and 21.4 on
9d9d610 at tt, so most of that rise is the single fit's scatter and not the circuit. At slow and fast, finer integration
moves Q by far more than 10 %, so Q at 1 MHz there and the highest Q at every corner are not resolved and should
not be used to size the channel's bandwidth or settling. In the CI run of 921e210 the bandpass bench found Q 14.7 at
CODE 23 (f0 1.039 MHz) against the tune bench's 11.1 at CODE 20. The psr figures are the supply bench's floor: in the CI run of 9d9d610 at tt, sample 3, the tank held
12.74 mV of 1 MHz in the bench's window, and 12.86 mV when the same deck and sample ran with the ripple set to zero
(design failures, "Supply bench reads its own ringing").

Crossed corners (the document "Crossed corners", `make crossed`, outside CI, schematic of b983410): with the tail unit
fixed at 3/2 IBIAS/34 and the DAC at 7 + CODE units the codes span 0.8 to 1.6 MHz at all seven crossings, from 0.725 to
3.168 MHz at ff, 1.08 V, -40 C to 1.687 MHz at CODE 127 at ss, 1.08 V, 125 C. At ff, 1.08 V and 125 C the PLL still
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
faults included. The clean-clone `.ci/run` of 9d9d610 took 7.71 million iterations, 6.59 million counted, in the
benches that ended; compress at tt reached its 45-minute time-out and printed no count, and at the 0.47 million of
its other corners the run would have counted about 7.06 million, 1 % over (cpu_budget on signoff/pending). That day
the machine ran about 1.5 times slower per CPU-second than for the CI run of 921e210 (tune at tt 1706 against 1162
CPU-s for a deck of the same length), and the run took 114 of CI's 120 minutes, with 645 CPU-minutes of ngspice
analysis on eight cores besides the timed-out run. Iterations and time points come from `rusage all` in each deck.

| Bench | Circuit | Simulated us a run | Runs | Time points a run | Newton iterations a run | Iterations a us | CPU s a run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tune | whole | 20.2 | 3 | 85,000 | 297,000 to 311,000 | 15,100 | 1706 to 1868 |
| bandpass | whole | 14 | 3 | 59,000 | 205,000 to 212,000 | 14,900 | 1144 to 1213 |
| supply | whole | 15.5 | 9 | 65,500 | 227,000 to 237,000 | 15,000 | 1208 to 1642 |
| compress | whole | 30.8 | 2 of 3 | 130,000 | 455,000 to 480,000 | 15,200 | 2359 to 2660 |
| testexit | whole | 12.5 | 1 | 52,700 | 186,000 | 14,900 | 899 |
| pull | core, loop, bias; 0.2 ns steps | 24 | 3 | 125,000 | 413,000 to 435,000 | 17,800 | 1211 to 1238 |
| pll | core, loop, bias; 0.5 ns steps | 12 | 3 | 28,000 | 118,000 to 128,000 | 10,300 | 544 to 619 |
| pll, planted fault | core, loop, bias | 12 | 3 | 28,000 | 122,000 to 129,000 | 10,400 | 338 to 357 |
| model: ring | core, loop, bias; 0.5 ns steps | 4.3 | 3 | 8,600 | 37,000 to 40,000 | 9,000 | 173 to 205 |
| model: tank and tail | tank, G_M, CMFB, bias, core at rest; 10 ns steps | 36 | 3 | 3,700 | 7,600 to 7,700 | 210 | 72 to 84 |
| model: ring-down | whole | 7.4 | 3 | 31,000 | 107,000 to 109,000 | 14,700 | 583 to 634 |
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
