Real-number model
=================

The model (model/tbpf_model.sv) is one SystemVerilog module, tbpf_model, with the macro's pins
as real and logic ports. It runs unchanged in Icarus (``iverilog -g2012``) and in Verilator
(``verilator --binary --timing``), and model/tbpf_model_bench.sv drives it from plusargs and
writes the tank voltages to a file. Its parameters are module parameters. Their defaults are the
typical corner's, and a bench overrides them through an include file in the instance's parameter
list, which both simulators read alike.

Equations
---------

Each signal ring is a phase integrator in cycles. Ring P reads tankp and ring N reads tankn::

    dphi_P/dt = b(t) * (F_RING + dF/2 + K_B * (v_fine - VB_LOCK) + K_VCO,P * (v_P - V_R))
    dphi_N/dt = b(t) * (F_RING - dF/2 + K_B * (v_fine - VB_LOCK) + K_VCO,N * (v_N - V_R))

dF is the ring-to-ring offset at equal control, so the tank settles with an offset of dF/K_VCO.
The bias start b(t) = 1 - exp(-(t - t_EN)/TAU_BIAS) stands for vbp and V_R settling on their
decoupling capacitors after EN.

Tap k of a ring is high while frac(phi + 0.4 k) < 0.5, since each tap is the previous one
inverted a tenth of a cycle later. XOR k compares tap k of the two rings, and G_M cell k puts
-I_tail/2 into tankp and +I_tail/2 into tankn while its XOR is high, and the opposite while it
is low, with I_tail = (7 + CODE) * I_u. At rest ring P leads ring N by a quarter cycle and every
XOR has 50 % duty. A small lead dphi adds 2 dphi to each duty, so the five cells return
-2 M I_tail K_VCO times the integral of the differential tank voltage, which is the inductor
L = pi / (K_VCO,rad * I_tail * M). L is not a parameter. The G_M current reaches the tank
TAU_LOOP later.

The tank nodes carry C_NODE each to ground and C_T - C_NODE/2 between them, so the differential
capacitance is C_T. Each node reaches its source through R_IN and 500 Ohm, the nodes are joined
by G_FIXED, and CODE bits 3 to 6 add G_BIT3 to G_BIT6 and C_BIT3 to C_BIT6. A proportional
common-mode conductance to V_R stands in for the CMFB and is limited to its 5 uA a node.

The PLL compares replica tap 0 with REF in an XOR. vb follows VDD times the detector's duty
through TAU_VB, vbs follows vb through TAU_VBS, and each signal ring's fine share follows vbs
through TAU_BRANCH. The replica runs at F_RING + K_B (vb - VB_LOCK) once the bias starts.

The start follows the core. While EN is low the rings rest one stage delay before tap 0 falls,
and vb sits at mid-supply. After EN ring P runs, and ring N is released on the first rising edge
of late, ring P's tap 1 delayed by 3 ns, which sets run and turns on the G_M and the CMFB. TEST
clears the start latch, lets ring N run on its own, puts tankp on VTEST and tankn on V_R through
the test switch, and turns the G_M and the CMFB off. After TEST falls ring N rests until late
has been high, low and high again at least 100 ns after go.

Integration
-----------

The model takes fixed steps of 1 ns (STEP_S). Within a step each phase moves linearly, so the
time at which each tap changes is known exactly, and each XOR's high time inside the step is
computed from those times instead of being sampled. The detector's REF input is handled alike:
every REF edge is time-stamped. The phases advance with the tank voltages at the start of the
step, and the tank then takes the new G_M current explicitly and its conductances implicitly.
This order keeps the gyrator's energy from drifting with the step. Tap outputs change on the step
grid. A 40 us record took 15.8 CPU-s in Icarus and 0.07 CPU-s in Verilator, with two ngspice runs
beside it.

Note that Verilator reads ``$realtime`` as an integer when it appears inside a wider expression,
so the model and its bench copy it into a real first. A comment starting with "verilator" is
taken as a pragma.

Parameters
----------

The model bench extracts every parameter below at each corner from block benches of the same
run, and leaves them in its run folder (tbpf_model_params.svh and model_parameters.json). The
figures are from the model bench of the clean-clone CI run of 6b1b80b on the schematic, whose
tail unit is 3/2 IBIAS/34 over 7 + CODE units. The long records below were made on the parameters of
921e210, whose rings, PLL and tank were the same, whose unit was IBIAS/34 over 14 + CODE units and
whose code-scaled loss was smaller. The filter time constants, the late and arm delays, the test switch and the
CMFB stand-in are design values from the cells and are not extracted.

====================  ======================================  ==========  ==================  ==================  ==================
Parameter             Meaning                                 Bench       tt                  slow                fast
====================  ======================================  ==========  ==================  ==================  ==================
V_R                   control level of the rings              model_ring  0.497 V             0.530 V             0.472 V
F_RING_HZ             replica locked to REF                   model_ring  16.00 MHz           16.01 MHz           16.00 MHz
K_VCO_P, K_VCO_N      each ring, from the rings driven apart  model_ring  8.33 MHz/V          7.17 MHz/V          7.54 MHz/V
RING_OFFSET_HZ        ring P less ring N at equal control     model_ring  0.03 kHz            -0.77 kHz           -2.30 kHz
K_B_HZ                fine share, from a 1 MHz REF step       model_ring  12.74 MHz/V         14.26 MHz/V         9.33 MHz/V
VB_LOCK               vb at lock                              model_ring  0.577 V             0.758 V             0.437 V
TAU_BIAS_S            bias start after EN                     model_ring  0.48 us             0.65 us             0.32 us
I_UNIT_A              tail unit at CODE 0                     model_tank  0.2219 uA           0.2177 uA           0.2258 uA
I_UNIT_TOP_A          tail unit at CODE 127                   model_tank  0.2206 uA           0.2147 uA           0.2235 uA
C_DIFF_F              C_T with the pin loads at CODE 0        model_tank  10.53 pF            11.52 pF            9.55 pF
C_BIT3_F to C_BIT6_F  C_T added by CODE bits 3 to 6           model_tank  -0.02 to 0.02 pF    -0.02 to 0.01 pF    -0.02 to 0.03 pF
R_IN_OHM              each input resistor                     model_tank  133.0 kOhm          144.9 kOhm          122.2 kOhm
G_FIXED_S             between the nodes at CODE 0             model_tank  2.83 uS             2.76 uS             3.22 uS
G_BIT3_S              loss added by CODE bit 3                model_tank  1.92 uS             1.79 uS             1.92 uS
G_BIT4_S              loss added by CODE bit 4                model_tank  3.86 uS             3.36 uS             3.91 uS
G_BIT5_S              loss added by CODE bit 5                model_tank  7.65 uS             5.95 uS             7.81 uS
G_BIT6_S              loss added by CODE bit 6                model_tank  16.68 uS            10.25 uS            17.41 uS
TAU_LOOP_S            loop delay, from the net loss           ring-down   8.63 ns             8.49 ns             5.95 ns
====================  ======================================  ==========  ==================  ==================  ==================

We take K_VCO from the difference of the two rings only, and give both rings that value. The
bias of the signal rings still drifts when the windows open, most at the slow corner, and the
drift is common to both rings, so it drops out of their difference. It does not drop out of a
single ring, and there the single-ring figures came out at 1.4 and 12.9 MHz/V at slow. The corners
are run without mismatch, so the two rings are equal there.

The loop delay is the model's only fitted parameter. The transistor ring-down gives Q, the model
without delay gives a lower Q0, and since the delay's negative conductance tau/L lowers 1/Q by
omega tau, the bench sets tau = (1/Q0 - 1/Q)/omega and corrects it once with a second model run.
It lumps every loss the passive tank does not show: the delay itself, the conductance of the
rings, and the charge that a G_M cell moves at each toggle. The loss in model_tank is measured
with G_M cell 4 conducting on both sides, which costs it its cascoding, and that cell's
conductance grows with the tail, just as tau/L does, so it is absorbed in tau as well.
C_NODE (5.8 pF) comes from an .ac at tt of an earlier cut of the tank deck and is not extracted,
because only the common mode sees it.

Model bench
-----------

The bench ``model`` is a command bench (benches/model.py) that lists every leaf cell. At each
corner it runs three decks through the corner's header and netlist:

- benches/model_ring.sp: core, bias and loop with the PLL closed. The tank nodes sit 20 mV above
  and below V_R, then the other way round, then as first, and REF steps from 16 to 17 MHz at the
  end. It gives K_VCO, the ring offset, V_R, K_B, VB_LOCK and the bias start.
- benches/model_tank.sp: one transient with two circuits. Circuit A is the tail bench's circuit
  and gives the tail unit at CODE 0, 8, 16, 32, 64 and 127. Circuit B holds every block that
  touches the tank, with the core at rest, and a differential 1 MHz current gives C_T, the input
  resistance and the loss at each code. We first took these from an operating point and an .ac
  at each code, but at -40 C every operating point went through gmin and source stepping, one
  with the whole core at rest did not converge, and without the core thirteen of them took
  53,000 iterations with CODE 64 failing. The transient from EN takes about 8,000. This deck also
  stands in for the tail bench, whose ten operating points took 16,000 iterations at slow.
- benches/model_ringdown.sp: the whole circuit, one differential kick of 0.8 V for 200 ns at
  2.8 us, to 7.4 us.

It then picks the code nearest 1 MHz from f0 squared in proportion to 7 + CODE with the
extracted K_VCO, tail unit and C_T, runs the transistor ring-down at that code, and fits f0 and Q
over the tank swing from 40 to 20 mV after a moving average over one REF period. The model runs
the same kick in Icarus and in Verilator and is fitted the same way. Settling is taken from EN
with a 1 MHz tone of 20 mV differential peak at the source applied from the start, as the time
after which the tank's envelope at 1 MHz stays within 2 % of its mean over the last 8 us of a
50 us record. The bench fails when Icarus and Verilator differ by more than 0.1 % in f0 or 0.1 us
in settling. In every run below they wrote identical records.

Results of those runs and of the CI run of 921e210, which agree to the last digit (schematic,
transistor ring-down against model):

======================  ========  ========  ========
Figure                  tt        slow      fast
======================  ========  ========  ========
Code nearest 1 MHz      20        30        20
f0, transistors (MHz)   0.9935    1.0006    0.9797
f0, model (MHz)         0.9917    0.9957    0.9942
f0_error_pct            0.186     0.493     1.479
Q, transistors          11.89     9.85      9.33
Q, model without delay  6.70      7.20      5.75
settle_us (model)       19.70     17.87     15.23
======================  ========  ========  ========

Newton iterations (``rusage all``) and CPU seconds of each ngspice run in those runs:

=================  =================  =================  =================
Deck               tt                 slow               fast
=================  =================  =================  =================
model_ring (core)  40,136 / 75 s      37,704 / 69 s      37,952 / 68 s
model_tank         8,125 / 28 s       8,352 / 34 s       7,832 / 31 s
model_ringdown     110,320 / 318 s    110,610 / 411 s    109,640 / 418 s
=================  =================  =================  =================

With the core-only deck counted at half, one corner costs about 137,000 iterations, and the three
corners with the fault's rerun at every corner about 825,000, which is 3 % over the 0.8 million
planned for the model. The ring-down takes 110,000 of it. It cannot end sooner, because the
fault's ring-down at 0.77 MHz needs three cycles in the fitted band, and the kick cannot come
sooner, because at slow and fast the start-up still rings at 15 to 17 mV in the 0.3 us before it.

Planted fault
-------------

tests/faults/gm_swap.patch crosses xor0 and xorb0 on the xgm instance of the top cell. We applied
it with ``patch -p1`` to a scratch copy of the project and ran the bench there at tt. The
transistor ring-down fell to 0.7649 MHz at CODE 20, close to sqrt(3/5) of 0.9935 MHz, while the
block benches and so the model stayed at 0.9917 MHz, and model_f0 read 29.6 %.

Long records
------------

These run outside CI with ``make model-records`` (mk/model.mk), in Verilator, on the parameters
that the bench runs above left for each corner, and write their tables to build/model. A second
``make model-records`` on the parameters of the CI run of 921e210 wrote the same tables. Every
figure in this section is a model figure.

Tuning. ``make model-sweep`` fits a ring-down at every code (build/model/sweep_C.csv):

======================  ===============  ===============  ===============
Figure                  tt               slow             fast
======================  ===============  ===============  ===============
f0 at CODE 0 (MHz)      0.6347           0.5600           0.6357
f0 at CODE 127 (MHz)    2.0090           1.7690           2.0152
Largest step (%)        3.54             3.55             3.55
Q, lowest (CODE)        6.45 (0)         5.84 (0)         5.23 (0)
Q, highest (CODE)       32.30 (127)      11.96 (95)       20.30 (127)
======================  ===============  ===============  ===============

The ends of the range agree with the tune bench's f0_low and f0_high in the README (CI run of
56addda) within 1 %. Q away from the fitted code does not: tune read Q 15.8, 14.9 and 11.2 at
the highest code, and the model's Q there is up to twice that. A fixed delay makes a negative
conductance in proportion to the tail, while the transistors' net loss does not follow the tail
that closely, so the model's Q is only trusted near the code nearest 1 MHz.

Spurs. ``make model-spurs`` applies a 100 mV differential tone at the model's f0 and the code
nearest 1 MHz, and takes a flat-top spectrum of 200 us after the first 40 us
(build/model/spurs_C.txt). The strongest lines are at ten times the ring frequency less and
plus twice f0, at -54.6 and -54.9 dBc at tt, -54.1 and -54.4 dBc at slow and -54.2 and
-54.4 dBc at fast, with the line at ten times the ring frequency itself at -50.9 dBc at slow.
The lines at twice the ring frequency cancel between the five cells, because the model's cells
are identical, so mismatch will raise them in the circuit.

Gain against amplitude. ``make model-gain`` measures the tank's tone at the code nearest 1 MHz
for sources of 10 mV to 1 V peak, each in its own 60 us record after 40 us
(build/model/gain_C.csv). The gain is -3.45, -6.60 and -4.01 dB at tt, slow and fast and flat
within 0.01 dB until the phase detector runs out of range, and the 1 dB compression point is at
199.6, 226.6 and 225.5 mV peak differential at the tank. The model has no other
nonlinearity, so these are upper bounds on the circuit's compression point.

Settling over codes. ``make model-settle`` repeats the settle measurement at eleven codes from 0
to 127, each with its tone at that code's f0 from the sweep (build/model/settle_C.csv). The
longest is 20.45 us at CODE 127 at tt, 17.33 us at CODE 24 at slow and 16.82 us at CODE 127 at
fast, and the shortest 12.75, 9.14 and 4.54 us, all within the 40 us of the row settle.
