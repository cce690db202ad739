# tbpf: time-based gyrator bandpass filter on IHP SG13G2

tbpf is an analog macro for the receive channel of an automotive inductive position sensor. It is a parallel
RLC bandpass filter, tunable from 0.8 to 1.6 MHz at a Q of about 10, whose inductor is time-based: each tank node
drives the control share of a five-stage current-starved ring oscillator, XOR gates on matching taps of the two
rings turn their phase difference into PWM, and five switched G_M cells return that PWM to the tank as current,
so that L = pi / (K_VCO * I_tail * M) with M = 5 tap pairs. A Type-I PLL locks a replica ring to the 16 MHz
reference and sets the rings' fine bias. The macro runs from 1.08 to 1.32 V and -40 to 125 C.

This is the first transistor cut with the repairs of its design review. Nothing is drawn yet, and every figure
below is from the schematic. The tank tunes and rings down at every corner: the tuning range, Q at 1 MHz
(11.1, 10.9 and 9.5 at tt, slow and fast), the highest Q, lock, start-up, CMFB and power rows are met, and so is
the swing after leaving test mode, now that ring N rests before its release and is released from a delayed tap of
ring P (design failures, "Leaving test mode mid-cycle"). Open: supply rejection, whose bench reads its own
ringing; the compression point, whose bench does not yet trust its small-signal reference; the bandpass row at
slow, where the start-up ring is still there at the main kick; the pull at 1 mV at slow; three items of the
crossed corners; and the unbuilt model, logic, flow and layout.
signoff/pending lists every open item.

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
       bias (tbpf_bias): V_R, vrt, pull-up bias, G_M unit current from IBIAS
       test switch (tbpf_testsw): tankp <- VTEST, tankn <- vrt in test mode
       counter (rtl/tbpf_counter.sv): rising edges of each ring's five taps over 256 REF cycles
```

## Results

All figures are from the schematic, in one `.ci/run` on a clean clone of commit 56addda (`signoff run
signoff/tbpf.toml`, 2026-12-21, trapezoidal rule, whole-circuit decks at 0.25 ns steps), which ended SIGNOFF OPEN.
"n.m." means that the bench ran but printed no figure for the row, with the reason on signoff/pending.

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| f0_low (MHz) | at most 0.8 | 0.635 | 0.560 | 0.624 | met |
| f0_high (MHz) | at least 1.6 | 2.023 | 1.782 | 2.034 | met |
| q_1mhz_typ | at least 10 | 11.1 | | | met |
| q_1mhz | at least 5 | 11.1 (CODE 20) | 10.9 (CODE 31) | 9.5 (CODE 22) | met |
| q_max | at most 30, no oscillation | 15.8 | 14.9 | 11.2 | met |
| startup (us) | at most 20 | 2.76 | 2.98 | 1.99 | met |
| lock (us) | at most 10 | 1.48 | 1.80 | 1.28 | met |
| cmfb_pm (deg) | at least 45 | 76.3 | 74.8 | 73.7 | met |
| power (uW) | at most 400 | 308.7 | | | met |
| bandpass_typ (dB) | at least 20 | 26.0 | | | met |
| bandpass (dB) | at least 15 | 26.0 | n.m. | 20.7 | open |
| p1db_low, p1db_high (mV) | at least 80 | n.m. | n.m. | n.m. | open |
| psr (dB), 3 samples a corner | at least 20 | 6.6, 7.9, 13.7 | 5.5, 30.4, 4.8 | 3.4, 14.4, 6.8 | open (bench floor) |
| l_count | at most 10 % | testmode outside CI | | | open |
| model_f0, settle, counter and flow rows | | not built yet | | | open |

The project's own rows from the design review of the first cut:

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| pull_small (%) | at most 10 | 2.3 | 15.8 | 0.3 | open |
| pull_step (%) | at most 10 | 0.5 | 1.3 | 0.5 | met |
| tail_unit (%) | at most 3 | 1.11 | 2.93 | 0.28 | met |
| cm_startup (mV) | at most 100 | 0.30 | 0.21 | 3.67 | met |
| cmfb_static (mV) | at most 5 | 0.30 | 0.69 | 0.30 | met |
| test_exit (mV) | at most 50 | 12.7 (7.5 at CODE 19) | | | met |

The planted PLL filter fault is caught by the row lock in the same run. Every Q is fitted over the same band of tank
swing, 40 to 20 mV. A single fit scatters by about 10 % between runs that differ only in the kick's timing, and the
sign-off integration reads Q 10 to 35 % above a reference run at five times the CPU (q_accuracy on signoff/pending):
Q at 1 MHz read 13.7 at tt in the CI run of 171a20d with the same steady-state circuit, and the bandpass bench found
Q 14.7 at CODE 23 (f0 1.039 MHz) against the tune bench's 11.1 at CODE 20. The psr figures are the
supply bench's floor: with the ripple kept from every block the deck still gave 7.4 dB at tt (design failures,
"Supply bench reads its own ringing").

Crossed corners (the document "Crossed corners", `make crossed`, outside CI): at ff, 1.08 V and 125 C the PLL does not lock, and at
ss, 1.08 V and 125 C the top of the tuning range is 1.38 MHz; both are on signoff/pending.

Block figures (schematic, `signoff sim` of the block benches, "Block measurements for the budgets"): K_VCO 8.3, 6.8 and 7.8 MHz/V at tt,
slow and fast, replica range 12.9 to 21.9 MHz at tt, tail unit within 3 % of IBIAS/34 at CODE 0, 19 and 127.

### CPU time

ngspice analysis time of each run in the `.ci/run` of 56addda above, on a clean clone on eight cores with nothing
else running. The whole `.ci/run` took 28 minutes. Its simulations took 180 CPU-minutes (169 for the rows, 11 for the
planted fault) and 347 us of whole-circuit time. The plan allows 25 CPU-s per simulated microsecond for the whole
circuit at tt, 400 us of whole-circuit time including 60 us kept for the model, 180 CPU-minutes in all and 15
minutes for any one run.

| Bench | Simulated us | tt CPU s | slow CPU s | fast CPU s | CPU s/us |
| --- | --- | --- | --- | --- | --- |
| tune (whole circuit) | 20.2 | 425 | 451 | 440 | 21 to 22 |
| bandpass | 14 | 374 | 384 | 388 | 27 to 28 |
| supply, per sample | 15.5 | 363 to 380 | 370 to 375 | 340 to 359 | 22 to 25 |
| compress | 30.8 | 685 | 714 | 707 | 22 to 23 |
| testexit | 12.5 | 376 | | | 30 |
| pull (core, loop, bias; 0.2 ns steps) | 24 | 488 | 516 | 510 | 20 to 22 |
| pll (core, loop, bias; 0.5 ns steps) | 12 | 122 | 134 | 135 | 10 to 11 |
| pll with the planted fault | 12 | 222 | 213 | 230 | 18 to 19 |

Totals: tune 1316, bandpass 1146, supply 3277, compress 2106, testexit 376, pull 1514, pll 391, fault 665 CPU-s
(cmfb and tail, which print no analysis time, take a few seconds). The longest run (compress at slow, 714 CPU-s)
is within the plan and the CPU-minutes are at its limit, while bandpass and testexit ran at 27 to 30 CPU-s/us at
tt and the whole-circuit time, 407 us with the model's 60, is 2 % over (cpu_budget on signoff/pending). The same
commit's predecessor 5c06bfe, with the same circuit, took 161 CPU-minutes in its CI run an hour earlier, with
bandpass at 311 and testexit at 270 CPU-s, so one run moves by about a tenth to a fifth with the machine's load.
testmode runs outside CI.

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input from a 1 kOhm source, common mode 0.45 to 0.75 V |
| OUTP, OUTN | output | tank nodes, 0.5 pF load each |
| REF | input | 16 MHz CMOS reference |
| IBIAS | input | 5 uA into the pin |
| EN | input | enable; low resets the PLL filter and stops the rings |
| CODE[6:0] | input | G_M tail code, I_tail = (14 + CODE) x IBIAS/34 |
| TEST | input | test mode: G_M and CMFB off, tankp on VTEST and tankn on a V_R replica; when it falls, ring N rests for over 100 ns and restarts about a quarter period after ring P |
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
because one run takes 42 us of the whole circuit with the counter in d_cosim. `make crossed` runs each block's
shortest bench at the five crossed corners of "Crossed corners", also outside CI.

The project needs the `signoff` command (the project's sign-off tool, installed on the machines here) and
ngspice 45, Icarus Verilog, and Python 3 with numpy, scipy and pytest (.ci/run installs the Python packages into
a virtual environment). Only a run whose last line is SIGNOFF PASS is signed off. While rows are open, `signoff
run` ends SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one hand-written SPICE subcircuit a block, and the top cell tbpf |
| rtl/ | the counter in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks and their Python post scripts |
| measure/ | measurement code used by the post scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (cases/) and planted faults (faults/) |
| doc/ | design review, design notes and failure notes |
