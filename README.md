# tbpf: time-based gyrator bandpass filter on IHP SG13G2

tbpf is an analog macro for the receive channel of an automotive inductive position sensor. It is a parallel
RLC bandpass filter, tunable from 0.8 to 1.6 MHz at a Q of about 10, whose inductor is time-based: each tank node
drives the control share of a five-stage current-starved ring oscillator, XOR gates on matching taps of the two
rings turn their phase difference into PWM, and five switched G_M cells return that PWM to the tank as current,
so that L = pi / (K_VCO * I_tail * M) with M = 5 tap pairs. A Type-I PLL locks a replica ring to the 16 MHz
reference and sets the rings' fine bias. The macro runs from 1.08 to 1.32 V and -40 to 125 C.

This is the first transistor cut. Nothing is drawn yet, and every figure below is from the schematic. At the
typical corner the macro works as a bandpass filter: the main row bandpass_typ is met with 22.7 dB. Q at 1 MHz is
below its typical limit, the balance between the rings' phase lag and the code-scaled loss moves too far over the
corners, and the compress, supply and testmode rows are not met or not measured yet. signoff/pending lists every
open item.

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

All figures are from the schematic, in one `.ci/run` on a clean clone of commit 513829a (`signoff run
signoff/tbpf.toml`, 2026-12-20), whose circuits and decks are those of this commit. Later commits changed only
the pending list, the documents and the testmode deck, which is not in sign-off yet. "n.m." means that the bench
ran but printed no figure for the row, with the reason on signoff/pending.

| Row | Limit | tt | slow | fast | Status |
| --- | --- | --- | --- | --- | --- |
| f0_low (MHz) | at most 0.8 | 0.737 | n.m. | 0.803 | open |
| f0_high (MHz) | at least 1.6 | 2.085 | 1.677 | n.m. | open |
| q_1mhz_typ | at least 10 | 6.09 | | | open |
| q_1mhz | at least 5 | 6.09 | 36.1 | 5.13 | met |
| q_max | at most 30, no oscillation | 9.42 | -429 (grows) | n.m. | open |
| startup (us) | at most 20 | 4.17 | 4.73 | 3.21 | met |
| lock (us) | at most 10 | 0.85 | 1.11 | 0.85 | met |
| cmfb_pm (deg) | at least 45 | 77.8 | 74.1 | 77.6 | met |
| power (uW) | at most 400 | 298.2 | | | met |
| bandpass_typ (dB) | at least 20 | 22.74 | | | met |
| bandpass (dB) | at least 15 | 22.74 | 33.70 | 16.42 | met |
| p1db_low, p1db_high (mV) | at least 80 | n.m. | n.m. | n.m. | open |
| psr (dB), 3 samples a corner | at least 20 | 15.1, 16.2, 5.9 | n.m., n.m., 19.4 | 22.5, 0.1, 7.3 | open |
| l_count | at most 10 % | testmode not in sign-off yet | | | open |
| model_f0, settle, counter and flow rows | | not built yet | | | open |

The planted PLL filter fault is caught by the row lock in the same run. At the code nearest 1 MHz the bandpass bench
found Q 8.8, 46.9 and 4.9 at tt, slow and fast, and a passband gain of -5.8, +7.0 and -8.6 dB. The spread is the open
problem of this cut (doc/failures.rst).

Block figures (schematic, `signoff sim` of the block benches, doc/budgets.rst): K_VCO 8.2, 7.2 and 7.6 MHz/V at tt,
slow and fast, replica range 13.1 to 21.8 MHz at tt, PLL damping 0.51 to 0.56.

### CPU time

ngspice analysis time for each run of the same CI run, on eight cores with two other simulations beside it. The
whole `signoff run` took 47 minutes and 250 CPU-minutes. The plan allows 8 CPU-s per simulated microsecond for the
whole circuit and 135 CPU-minutes for CI.

| Bench | Simulated us | tt CPU s | slow CPU s | fast CPU s | CPU s/us |
| --- | --- | --- | --- | --- | --- |
| pll (core, loop, bias) | 12 | 324 | 302 | 300 | 25 to 27 |
| tune (whole circuit) | 20.5 | 1069 | 1001 | 913 | 45 to 52 |
| bandpass | 16.5 | 702 | 665 | 607 | 37 to 43 |
| supply, per sample | 23 | 1130 to 1170 | 987 to 1014 | 880 to 916 | 38 to 51 |
| compress | 35 | 1773 | failed at its operating point | 1469 | 42 to 51 |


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
| TEST | input | test mode: G_M and CMFB off, tankp on VTEST and tankn on a V_R replica; when it falls, ring N restarts a quarter period after ring P |
| VTEST | input | test voltage for ring P's control |
| START | input | starts a 256-cycle count window (counter) |
| CNT_P[11:0], CNT_N[11:0] | output | rising edges of the five taps of ring P and of ring N in the window |
| DONE | output | counts are valid |

The SPICE top cell (cells/tbpf.spice) brings out the ten buffered ring taps (tapp, tapn) to the counter, which
is logic and is simulated through ngspice's d_cosim.

## Use

`make sim` runs the main bench (bandpass) at the typical corner and prints its figures. `make test` runs the
unit tests and then `signoff run` on each configuration in signoff/. `make blocks` runs the block benches of
doc/budgets.rst at the typical corner, and `make testmode` runs the testmode bench at every corner outside CI,
because one run takes 42 us of the whole circuit with the counter in d_cosim.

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
