Test-mode counter
=================

The counter (rtl/tbpf_counter.sv) is the macro's only logic. In test mode it counts the rising
edges of each of the five taps of both rings over a window of 256 REF cycles that START opens.
Every tap clocks its own 10-bit counter through a gate on TEST, and the five counts of a ring are
added into cnt_p or cnt_n. EN low resets everything asynchronously.

Ports
-----

=========  =========  ===========================================================
Port       Direction  Function
=========  =========  ===========================================================
ref        input      16 MHz reference, clocks the window control
tapp[4:0]  input      taps of ring P, each the clock of its own counter
tapn[4:0]  input      taps of ring N
start      input      asynchronous, a rising edge opens a new window
en         input      asynchronous reset while low
test       input      gates the taps, held high for a count
cnt_p      output     12-bit sum of ring P's five tap counts, valid once DONE is high
cnt_n      output     12-bit sum of ring N's five tap counts
done       output     high from the end of a count until the next START
=========  =========  ===========================================================

Registers
---------

Every register resets to zero (state to IDLE) while EN is low. The tap registers are also
reset by the one-cycle clear pulse.

========================  ========  ==========================================================
Register                  Clock     Function
========================  ========  ==========================================================
start_meta, start_sync    REF       START synchroniser
start_last                REF       previous start_sync, for the edge detect
state                     REF       IDLE, CLEAR, SETTLE, COUNT, DRAIN
cycles[7:0]               REF       REF cycles in COUNT and DRAIN
clear                     REF       clears the tap counters for one REF cycle
window                    REF       window flag
done                      REF       DONE
echo_p, echo_n            REF       two-stage synchronisers of each ring's OR of active flags
window_meta               tap       first stage of the window flag in the tap's domain
active                    tap       window flag in the tap's domain
count[9:0]                tap       edge count, saturates at 1023
========================  ========  ==========================================================

Timing
------

REF edges are numbered from the first rising edge after START rises (R1).

============  ===============================================================
REF edge      Event
============  ===============================================================
R1, R2        START passes the synchroniser
R3            edge detected, state CLEAR, clear high, DONE low
R4            clear low, the counters leave reset while the window flag is low
R5            window opens (COUNT)
R5 + 256      window closes (DRAIN)
after R5+256  DONE rises once both echoes are low, at the latest 16 cycles on
============  ===============================================================

A tap counter starts counting two of its own edges after the window flag rises and stops two
edges after it falls, so it counts exactly its rising edges between the two REF edges. A stopped
tap never raises its echo, and the drain then ends on its cycle limit.

Self-checking bench
-------------------

The testbench (rtl/bench/tbpf_counter_tb.sv) connects the counter to the real-number model
(model/tbpf_model.sv) at its typical parameters, in test mode, so ring P runs on VTEST and ring N
on the V_R replica. ``make logic`` (rtl/bench/run_logic.py) runs it in Icarus and in Verilator
(``--binary --timing``), and then runs the reset test in Icarus. It prints ``failures`` (the
failed checks of both simulators) and ``reset_unknowns``, which the rows counter_bench and
counter_reset hold at zero. It exits non-zero when a tool is missing or a simulation does not
reach its end.

The bench integrates the model's freq_p_hz and freq_n_hz over every model step and takes the
expected count of a ring as five times its cycles between R5 and R5 + 256. It finds these edges
itself from START, so a window of the wrong length cannot move its own reference. For each window
it checks:

- cnt_p and cnt_n within one count of the expected count,
- both rings between 10 and 24 MHz, so that a stopped ring cannot pass with zero counts,
- DONE low at every REF edge from R4 to the end of the window,
- DONE rising exactly once, within 20 REF cycles after the window,
- DONE, cnt_p and cnt_n unchanged for 8 REF cycles after that.

The five taps of a ring rise at every fifth of its cycle, so a window counts the fifth-cycle
marks that the ring's phase passes. That count differs from five times the ring's cycles in the
window by less than one, which sets the tolerance. A window one REF cycle short loses about
4 counts at the lowest ring frequency here (13.0 MHz) and 5 at 16 MHz. REF edges lie 0.3 ns off
the model's 1 ns step grid, so that no tap edge meets a REF edge in the same time step.

The windows differ in VTEST and in START's delay after a REF edge. VTEST of 0.1 and 1.1 V, near
the rails, gives ring P 13.0 and 21.0 MHz in the model, close to the ends of what test mode can
reach there. Window 6 steps VTEST halfway through. Results of ``signoff sim signoff/tbpf.toml logic --out build/signoff/logic_final``
(model, at its parameters of that run), identical in Icarus and Verilator:

======  =========  ===========  ======  ============  ======  ============  ==========
Window  VTEST (V)  START (ns)   cnt_p   expected      cnt_n   expected      DONE late
======  =========  ===========  ======  ============  ======  ============  ==========
1       0.476      5.3          1282    1281.80       1282    1281.80       4 cycles
2       0.426      17.1         1250    1249.87       1281    1281.42       4 cycles
3       0.526      29.9         1313    1313.73       1282    1282.18       4 cycles
4       0.100      41.7         1042    1041.68       1279    1278.92       5 cycles
5       1.100      53.5         1681    1680.30       1287    1286.58       4 cycles
6       0.426 to   61.1         1282    1281.65       1282    1281.89       4 cycles
        0.526
======  =========  ===========  ======  ============  ======  ============  ==========

Each simulator made 1596 checks, and none failed. The planted fault counter_window
(tests/faults/counter_window.patch) ends the window one REF cycle early. On a patched copy the
same bench printed failures = 24, with every count of both simulators 3.7 to 6.3 below its
expected value.

Reset test
----------

The reset test is the same testbench with ``+reset_test``, in Icarus only, since Verilator has
no unknown state. The counter's EN starts high with every register unknown while the model's
rings run, and then falls, rises, falls inside a window and rises again. START pulses while EN is
low, for one whole window, inside the window that EN cuts short, and around the last rise of EN.
All 25 output bits are sampled at every falling REF edge for 32 cycles after each edge of EN, and
for 320 cycles after the first rise, which covers a whole window and its DONE. In that run the
outputs held 25 unknown bits before EN first fell and none in any of the 416 samples.

OpenROAD flow
-------------

``make flow`` (flow/run_flow.py) runs the platform's stock OpenROAD-flow-scripts on the counter
alone in build/flow, with flow/config.mk and flow/tbpf_counter.sdc. It uses at most 4 cores.
The settings that differ from the platform's defaults are:

==========================  ======================================  ==========================
Setting                     Value                                   Reason
==========================  ======================================  ==========================
SYNTH_HDL_FRONTEND          slang                                   SystemVerilog source
CORNERS                     slow fast                               repairs both corners
SLOW_LIB_FILES              stdcell slow, 1.08 V, 125 C
FAST_LIB_FILES              stdcell fast, 1.32 V, -40 C
CORE_UTILIZATION            30 %                                    short routing time
CTS_CLUSTER_SIZE            8                                       Liberty fanout limit of 8
CTS_BUF_DISTANCE            100 um
HOLD_SLACK_MARGIN           0.1 ns
SKIP_CTS_REPAIR_TIMING      1, repair in POST_CTS_TCL               repairs on propagated clocks
MAKE_TRACKS                 0.48 um in x, 0.42 um in y, Metal1-5    tracks on the cell grid
FASTROUTE_TCL               layer adjustment 0.3
FILL_CELLS                  sg13g2_fill_1, sg13g2_fill_2            no decap cells
==========================  ======================================  ==========================

The SDC names eleven clocks, which are asynchronous to each other. REF has a period of 62.5 ns
and each of the ten taps 40 ns (25 MHz), above the 24 MHz top of the rings' range. TEST is held at 1 by case
analysis, because counting happens only in test mode. Every crossing lands on a synchroniser or
on the counter reset, which is released a REF cycle before the window opens, so each crossing
(REF to tap, tap to REF, START and EN) has a maximum delay of 10 ns and no hold check. The counts
settle at least two REF cycles before DONE rises, so their paths to the pins are bounded by
125 ns. A 5 % derate applies to early and late cell and net delays.

The script takes routing DRC violations from the detailed router's report, which must exist and
must agree with the route step's metrics, and adds the antenna-violating nets. It then loads the
routed design with the flow's OpenRCX parasitics in one OpenSTA session for each corner, with only
that corner's Liberty, and prints the worst of setup and hold slack (recovery and removal
included). A log with any warning, such as an unconstrained endpoint, fails the bench.

Results of ``signoff sim signoff/tbpf.toml flow --out build/signoff/flow_final`` (extracted), on
the tree that adds these files to commit 7d11603. The flow bench of the clean-clone CI run of
921e210 gave the same cells, areas, violations and slacks.

==============================  ==========
Figure                          Value
==============================  ==========
Cells after synthesis           1255
Standard cells, routed          1432 (142 registers)
Cell area                       17,897 um2
Core area                       53,679 um2
Routing and antenna violations  0
Worst slack, slow (ns)          0.278 (hold)
Worst slack, fast (ns)          0.118 (hold)
Worst setup slack, slow (ns)    7.23 (crossing bound)
Flow run time on 4 cores        2.8 minutes
==============================  ==========

The same flow took 3.0 minutes on 2 cores (``taskset -c 2,3 python3 flow/run_flow.py``), with the
same figures.

At both corners the worst slack is the hold from window_meta to active in ring P's tap 1, the
second stage of a synchroniser. Hold repair after the clock tree found nothing to mend. Note that
the cell area alone is more than half of the macro's area budget of 0.03 mm2.
