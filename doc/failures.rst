Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from schematic runs at the
typical corner unless a note says otherwise.

Transistor sizes read as metres
-------------------------------
The first ring trial drew amperes. Sizes had been written as ``w={wr}u``, and ngspice does not
scale a brace expression by a unit letter after it, so every device was a metre wide. Sizes are
now written as literal values with their unit, or as ``{w*1e-6}`` in scratch decks.

Whole-circuit transient far over its CPU budget
-----------------------------------------------
The plan allows 8 CPU-s per simulated microsecond for the whole circuit. The first deck ran at
70 to 110 CPU-s/us (about 450 PSP transistors at 3 to 8 ms a Newton iteration, 10 to 20
iterations a time point and 1500 to 2500 time points a microsecond from the ring and logic
edges). A single ring alone runs at about 1.2 CPU-s/us with 3.5 iterations a point, so most of
the loss is in convergence once the blocks are joined.

What has been done so far:

- The tap-parity trees (124 transistors, static in normal mode but evaluated every iteration)
  were moved into the counter RTL, which now takes the ten buffered taps.
- The phase detectors use transmission-gate selects (12 transistors each). A static
  complementary XNOR version took more iterations and stalled the solver.
- Whole-circuit benches are kept to one start-up and one or two ring-downs.
- The replica taps r1 to r4 drive only the first inverter of a buffer, 8 transistors fewer.
  With this and the resized rings, the pll deck at tt took 13 % fewer Newton iterations and
  172 against 199 CPU-s for its 12 us (14.3 against 16.5 CPU-s/us), in two plain ngspice runs
  of the sign-off deck side by side. The whole circuit gained nothing: the tune deck at tt took
  965 against 970 CPU-s for its 27 us, about 36 CPU-s/us either way, run the same way.

The budget is still missed. In the sign-off run the whole circuit ran at 56 to 77 CPU-s/us at tt
and fast, and at over 175 CPU-s/us at the slow corner, where a 27 us tune run did not finish in
an hour.

The slow corner's excess was the linear solver. ngspice's statistics (``rusage all``) for the
first 2 us of the bandpass deck showed 159 s of its 234 s in matrix factoring at slow against 7 s
at tt, with the same number of iterations, so the Sparse 1.3 solver was pivoting again at almost
every step. With the KLU solver (``klu`` in the sign-off options) the same 2 us took 57 s at slow
and 55 s instead of 69 s at tt, with the same iterations and time points. Device evaluation is
now about 90 % of the time, about 2.5 ms a Newton iteration for the whole circuit.

Active parity chains doubled the simulation time
------------------------------------------------
The parity trees were first transmission-gate chains gated only at their output. In normal mode
they toggled with every tap edge, and the core alone went from 32 to 69 CPU-s/us. Gating their
inputs made them static, and later the parity moved into the counter RTL.

Solver stalls at the REF pin
----------------------------
"Timestep too small" at ref: the bench drives REF through 100 Ohm into a pin that had only gate
capacitance, a time constant of a few picoseconds against 0.3 ns edges. The core now carries an
estimated 20 fF of wire on ref.

Solver stalls in every larger run
---------------------------------
PLL, K_VCO, ramp and whole-circuit runs stopped with "timestep too small" at random times
between 0.5 and 4 us. The node named was nearly always ibias or another early node of the
netlist, so the name only told that the whole Newton step had failed. We tried in turn:

- a bench current source with its own 1 pF and 100 MOhm at IBIAS (kept, as a real source has
  them), 10 pF there, and 2 pF of decoupling on vr (kept, as a design change, because vr
  drives 45 ring gates that kick it at every edge). None of these cured it;
- gear integration, tighter and looser reltol, abstol 1e-9 with vntol 1e-4, itl4 50, the KLU
  solver, and pivtol 1e-11 with pivrel 1e-2. The last two moved the stall later but kept it;
- gmin 1e-9. The ramp deck that stalled at 0.76 us ran to its end, but longer runs still
  stalled.

Runs of the core alone with ideal bias showed the cause. Without the five phase detectors the
core ran clean at 5.6 iterations a point, with one detector it ran clean, and with all five it
stalled whichever gate style they used. At the stall the solver had just taken 1 to 1.5 ns
steps across detector edges, and a transmission-gate output rang by plus and minus 50 mV from
step to step, the trapezoidal rule's ringing on a stiff node. Gear integration with a 0.5 ns
maximum step ran the same core clean at 4.7 iterations a point, with more points but no more
CPU time.

With gear and 0.5 ns steps the PLL and whole-circuit decks still stalled now and then, after
the solver stepped 0.5 ns across 50 ps buffer edges. The core's buffers, selects and
inverters now use L = 0.3 um, which gives edges of about 0.2 ns, and the ramp deck that had
stalled ran to its end.

Every deck now runs ``tran 0.5n ... 0 0.5n``, and the sign-off options are gear, reltol 1e-3,
abstol 1e-9, vntol 1e-4, gmin 1e-9, cshunt 2 fF, itl4 50, pivtol 1e-11 and pivrel 1e-2.
A conductance of 1 nS across each junction is 1 GOhm, over a hundred times the highest node
impedance in the design, and 2 fF is below every estimated wire load.

PLL does not lock at the fast corner
------------------------------------
At ff, 1.32 V and 125 C the replica ring reached only 10.7 MHz in the PLL bench, and 14.0 MHz
with vb and vbs forced to 0.9 V, so the loop slipped cycles and lock_us printed the whole
run. The ring nodes rose to only 1.08 V of 1.32 V: the rise is set by the fixed 2 uA pull-up,
and at this corner the fine share cannot shorten the fall enough to make up for it. With the
rise taking three quarters of the period, the NMOS shares set only a quarter of it, which also
held K_VCO at 6.0 MHz/V.

Fix: the pull-up is now about 25 uA a stage (source 2/0.5 um from a vbp diode narrowed to
1/4 um), five to six times the largest pull-down total at every corner, so the falls set the
frequency. The shares and tap loads were then centred again, as described in the next note.
The replica now spans 11.5 to 23.4 MHz over vb from 0.15 to 0.85 VDD across the corners, and
the PLL locks in 0.78 to 0.98 us (figures in "Block measurements for the budgets").

K_VCO spread 2:1 over corners after the first resize
----------------------------------------------------
The first resize made the pull-up stronger and scaled the shares down but kept the inverters
and loads. In ring sweeps on scratch decks, K_VCO at 16 MHz was then 13.9 MHz/V at slow and
6.5 MHz/V at fast. Two causes added up. The gm/I of the control share at V_R falls from 8.4 /V at slow to
4.7 /V at fast. The 2 x 1 um inverter NMOS also dumped its channel charge onto the node down
at every fall, a step of up to 0.35 V that no share controls, and the step was largest at the
slow corner, where it also raised the frequency per uA.

Fix: the inverter devices are now 1/0.5 um and 0.5/0.5 um, and each tap carries a 40 fF MIM
load, so the charge step is small and the delay per uA follows cap_cmim, which is largest at
the slow corner. The two trends now offset each other, and K_VCO is 7.2 to 8.2 MHz/V. Longer
shares were tried for matching and dropped, because their channel charge has the same effect.

Solver stalls after the ring resize
-----------------------------------
The pll bench at slow stopped with "timestep too small" at 8.8 us, and deterministically so
(itl4 = 100 stopped at the same point). At the stall, the replica buffer output br0 had fallen
by 0.8 V within one 0.5 ns step, with pd following through the detector, and no smaller step
converged. Neither node had a wire load. The core now carries estimated wire loads of 5 fF on pd
and 3 fF on br0 and br0b, and the pll runs finish at every corner. A run with the loop filter
fault planted stalled in the same way at slow; its fast run completes and fails the lock row.

Open-loop ramp bench could not measure L
----------------------------------------
A block bench held the tank nodes on V_R with bench amplifiers and stepped them 20 mV apart,
to take L from the slope of the G_M current and the loop delay from its start. With the tank
held, nothing closes the gyrator loop, so the rings free-run and their phase drifts with any
frequency difference. The G_M current wandered between 8 and 10 uA before the step and sat at
its 14 uA limit after it. The bench was dropped. L and the delay will be taken with the loop
closed, stepping the tank through 100 Ohm as the testmode bench plans to.

Zero crossings gave the compress bench no tone frequency
--------------------------------------------------------
The first compress deck took f0 for its tone from two rising zero crossings of the tank
after each ring-down. Near a crossing the tank moves slowly beside the clock ripple, so the
ripple made several crossings a few nanoseconds apart. At the highest code the tone was set
to 262 MHz, and at the fast corner the lowest code got 58 MHz. The control script now takes
the strongest line of the ring-down on a 50 kHz grid (100 kHz at the highest code) and
refines it from the turn of its phase between the first and the last period of the window.
On a test signal with 2 mV of 16 MHz ripple and a 10 mV offset this lands within 0.05 % of
f0.

Lag correction that hid the compression
---------------------------------------
The tank's envelope lags a growing tone by its time constant Q/(pi f0), 3 to 6 us, against
a ramp of 12 us, so the settled gain has to be worked out from the envelope. Two ways of
doing so were wrong on a simulated tank whose inductor current saturates as tanh (1 dB
point 63 mV by the describing function):

- Inverting a single-pole envelope with the small-signal pole, (a - a'/p)/u, showed less
  than half of the detuning and did not reach 1 dB by the top of the ramp at 73 mV. The lag
  itself changes once the tank detunes, and that term was missing.
- Holding the input coupling fixed and solving for the pole at every instant read 56 mV.
  The inductor's share of the envelope's inertia falls as it saturates, so the coupling
  moves as well.

measure/drive.py now keeps two envelopes, the tank voltage and its integral (the flux),
and solves the loss and the inductor term at every instant from
V' + j w V = c U - g V - k F, with c fitted over the first quarter of the tone. With three
averaging passes, a tone from 30 mV to 0.4 V over 14 us and the small-signal gain taken at
zero amplitude from a fit against the amplitude squared, it reads 61.4 mV on the same tank,
3 % low (tests/test_measure_drive.py). The averaging passes still smear a gain that moves
fast, which is why the tone may not grow any faster. A single pass let the image at twice
the tone frequency and the clock ripple through the derivative and made the gain wobble by
several percent. Taking the first step's gain as the small-signal gain read 10 % high in a
scratch run of the deck with an RLC tank and a soft loss in place of the macro, because the
first step already sat 0.2 dB down. The same scratch run now reads 57.7 mV against 59.3 mV
from the describing function.

Lowest code barely rings down
-----------------------------
The compress bench finds no small-signal gain at CODE 0. At tt a kick at 8 us on top of
what is left of the start-up ringing keeps 96 % of its swing over the 2.7 us before the
tone, a damped cosine of Q near 140 at 0.612 MHz. A scratch run without input showed the
start-up ringing fall only from 35 mV at 8 us to 19 mV at 15.5 us, while its frequency rose
from about 0.55 to 0.64 MHz as it shrank, so the tank is far from linear at these
amplitudes. At slow the ring-down fits with Q = 28 at 0.532 MHz, but the start-up ringing still
holds the tank above 50 mV through the whole tone, and the settled gain falls from 2.8 to
0.85 between 50 and 120 mV, so there is no small-signal part to refer to. At fast the
kick's ring-down is lost under a differential offset that wanders by about 10 mV (lines at
0.31 and 1.17 MHz), and no damped cosine fits it. The highest code oscillates or nearly
does at every corner (it keeps 104 %, 96 % and 112 % of its swing over 2 us at 1.34, 1.19
and 1.46 MHz at tt, slow and fast, and swings about 0.6 V peak at tt and fast). The likely
cause at both ends is the loop delay's negative conductance, which the code-scaled loss is
to absorb, and the fix is that loss. The figures are from ``signoff sim signoff/tbpf.toml
compress --corner tt`` and the same bench at slow and fast, deck of commit 4b1480b.

The first two versions of the compress deck stalled at the slow corner with "timestep too
small" at ibias, at 6.9 and 9.1 us, where nothing in the bench changes. The third ran
through, so the solver stall described above is still there.

Start-up kick from the G_M
--------------------------
The tank swung by 350 mV differential in the first microsecond and rang for about 10 us, so no
bench could take a ring-down before 15 us. The G_M tails came up with the bias, about 0.3 us
before ring P's first edge, while every detector compared two stopped rings and steered its
whole tail one way. The tank had 200 mV on it before ring N started, so the rings also started
on the wrong side of the 90 degree point. The core now puts out run, ring N's release buffered,
and the G_M takes run as its enable. The start-up swing is now about 35 mV (bandpass bench at
tt, schematic).

A tone at five times the rings' frequency difference
-----------------------------------------------------
With the start-up mended, a ring-down at CODE 19 decayed into a tone of 15 mV at 1.22 MHz that
did not decay. The signal rings ran at 16.24 MHz and the replica at 16.00 MHz, and five times
the difference is 1.2 MHz. Runs with the replica's vr and vbp taken from ideal buffers of the
shared nodes found it: with vbp buffered the tone was gone, with vr buffered it stayed. The
replica's edges kick vbp, and the signal rings sample it at their own edges. The signal rings
now take vbp through 100 kOhm with 0.5 pF to vdd, and in the bandpass bench at tt the tank is
quiet to below 1 mV between kicks.

Code-scaled loss sized against the wrong delay
----------------------------------------------
The switched loss was first sized from the rings of the first cut, which had a 6.8 ns phase
lag: 0.15 uS a unit of 14 + CODE, with 15.5 units always on. With the resized rings the lag is
smaller, and the bandpass bench at tt gave Q 5.7 and -9.3 dB of gain at 0.96 MHz. From
ring-downs at CODE 0, 12 and 127 (tune bench, tt) the rings' net conductance was fitted as a
loss of about 5 uS less 1.4 uS per MHz squared. The loss is now 0.064 uS a unit on CODE bits
3 to 6 only, and the same runs give Q 6.4 at CODE 0, 9.7 at CODE 11 (bandpass) and 12.9 at
CODE 127. The tune bench gives Q 7.1 at CODE 12, which does not agree with the 9.7 at CODE 11
and is not yet explained.

Test-mode ramp ran into the G_M limit
-------------------------------------
The first testmode deck tied the tank to V_CM + 10 mV and V_CM - 10 mV through 100 Ohm at a
fixed 6 us. The tank was still ringing at about 110 mV from start-up, so the G_M current was
already away from zero when the sources took over, and the tank's own differential level was
not where the steps assumed it. The current rose at twice the expected rate for 0.4 us and then
sat near 10 uA for the rest of the step, so no slope could be taken.

The deck now reads the ringing period and the mean differential level over whole periods
before the ramp, centres both steps on that level, and connects the sources at the next peak
or trough of the ringing, where the G_M current passes through zero. The post script also
checks that the detector duty stays within 0.1 to 0.9 during the ramp.

Tap parity is a train of narrow pulses
--------------------------------------
The counter takes the parity of the five buffered taps of a ring and counts its rising edges,
assuming the taps switch a tenth of a period apart. They do not. A ring node rises slowly on
the fixed 2 uA pull-up and falls fast, so each tap's rise is followed within 0.45 to 1 ns by
the next tap's fall at tt (a core run of 4 us with every tap saved). At fast the gap is 0.03
to 2 ns and the order sometimes reverses. The parity therefore sits at one level with five
short pulses a cycle.

In the testmode runs a pulse that starts and ends within one 0.5 ns time step is lost, so
CNT_P fell short of five times the tap 0 edge count by 5 to 6 of about 1300 at tt and by 20 to
28 of about 800 at fast. Pulses of tens of picoseconds would be lost by a real five-input XOR
as well, so this is a design fault and not only a simulation one. The fix is not made. Counting
the rising edges of the five taps themselves, which are a fifth of a period apart, would remove
it, at the cost of five small counters in place of one. Until then the testmode bench prints
K_VCO from the tap 0 edges beside the counter's.

Signal rings pull each other
----------------------------
With the tank held at a constant 20 mV across it, the phase between rings P and N should move
at 43 degrees a microsecond at tt. In the testmode ramp it moved in bursts of 54 to 70 degrees
a microsecond with stalls of 0.3 to 0.4 us between them, and ring P's period changed by up to
1.5 % with its control held fixed. L from a line fit of the current then depends on the part of
the step that is fitted, from 3.6 to 7.3 mH at tt, while the whole step gives 3.6 mH and the
end points 3.2 mH. The coupling path is not found yet. Both rings share vbs behind 100 kOhm, and
vr and vbp, and every stage edge kicks each of them. The bench fits the whole of each step and
prints the bend of the ramp beside L.

Benches fitted Q at different swings
------------------------------------
Near 1 MHz the tune bench gave Q 6.1 at CODE 12 and the bandpass bench 8.8 at CODE 11 in the
CI run of 513829a. Each bench fitted its whole ring-down, whose swing was about 43 mV in tune,
58 mV in bandpass and 11 mV in supply, and the rings' phase detectors are not linear over that
range. Every ring-down is now fitted over one band of peak differential swing, from 40 mV down
to 20 mV (``measure.ringdown.fit_band``), after an average over one ring period that removes
the G_M's ripple, and each bench prints the band it used. A band shorter than three cycles is
widened, and the widened band is printed.

Growth check read the clock ripple
----------------------------------
q_max printed -429 at the slow corner in the CI run of 513829a. The top code's ring-down had
died out within its window, and the swing of the last cycle was the G_M's clock ripple, which
happened to be larger than that of the first. The check now averages the record over one ring
period and counts a swing as growing only where its last cycle stands above the ripple that the
average removed (``measure.envelope.oscillates``).

Time points set by the truncation error
---------------------------------------
A profile of 3 us of the whole circuit at tt with ``rusage all`` gave 10,143 time points, 1,830
of them rejected, and 42,779 Newton iterations. Removing the decks' 0.5 ns maximum step changed
none of these counts, so the step is set by the truncation error estimate and not by that
limit. With trtol 14 in place of the default 7 the same run took 7,357 time points, 262 of them
rejected, and 33,221 iterations, and with trtol 30, 6,900 points and 31,410 iterations. Side by
side on the same machine the three runs took 63, 46 and 42 CPU-s. Ring P's period moved by
0.07 % and the tap-0 delay from ring P to ring N by 0.4 ns of 16.7 ns between trtol 7 and 14.
The sign-off options now hold trtol 14.

Tail unit off IBIAS/34
----------------------
The tail bench gave a unit of 0.191 uA at CODE 0 against IBIAS/34 = 0.147 uA at tt, falling by
22 % to CODE 127, and the error was +45 % at fast. Each of the four mirrors from IBIAS to the
cell tails saw a different drain voltage from its reference. IBIAS now runs straight through
the 34 unit diodes under a cascode, so ibn is the unit with no mirror in between, the DAC sinks
are cascoded from a bias that puts their drains at the diodes' level, and the cell tails are
cascoded copies of a long PMOS mirror. The unit error is 0.82, 2.84 and 2.07 % at tt, slow and
fast (``signoff sim signoff/tbpf.toml tail --corner C``, schematic).

Two smaller faults showed on the way. An off code switch at V_GS = 0 with 1 V across it leaked
65 nA at 125 C, 3 % of the CODE 0 current (16 % at L = 0.3 um, because the kit's longer devices
have the lower threshold), so an off bit now dumps its units into vdd and its switch sees a
negative V_GS. In weak inversion a 4 um device carried 0.11 of a 16 um one rather than 0.25,
so every current ratio now uses m.

Tank common mode ran away at start-up
-------------------------------------
The tank common mode rose from 0.41 V to 0.98 V within a microsecond of EN at tt. The CMFB's
trim sources came on at full current within 0.1 us while its error amplifier slewed the sinks'
gate up from ground at 0.32 V/us. Until run rises the trim outputs are now steered onto the
sinks' gate, so trim settles where the sources and sinks balance, and at run both outputs move
to the tank together. The CMFB takes run as its enable, like the G_M. The largest excursion
after EN beyond the span from the starting to the settled level is now 1.08, 0.53 and 3.18 mV
at tt, slow and fast (tune bench, schematic, CI run of d9fbdd6). Before run the tank
sits at the input common mode, about 0.1 V from V_R, because the CMFB must stay off in test
mode.

Smaller CMFB faults met on the way: at slow and 1.08 V the 0.13 um enable switches could not
pass current at 0.53 V and the loop found no crossing (now L = 0.5 um), and at fast the
pull-downs gated by ibn leaked and left 8.3 mV of static error (now gated from an inverted
enable).

Whole-circuit operating point with EN low
-----------------------------------------
The whole circuit failed its operating point at tt and slow while EN was low, and tt passed
before only by source stepping. Nodes of the CMFB, the DAC and the ring stages had only gmin to
a rail. Every block now gives such nodes a level while it is off: the ring stages hold node up
with a small PMOS, the start latch is built from keepers that are set or cleared by NMOS
pull-downs, and the CMFB, DAC and bias pull their off nodes to a rail.

Rings pulled each other through the detectors
---------------------------------------------
With each signal ring on its own RC branches of vbs, vbp and vr, the rings still pulled where
their edges met. A detector's select moves its output node from one data input to the other
at every edge of ring N and kicks both inputs by up to 1 V. On the first inverter of a tap
buffer that kick reached the ring node through the Miller capacitance. The signal-ring taps now
have three inverters, and the detectors take the second and third, so the kick is about 40
times weaker at the ring. The pull bench gives a frequency change at 1 mV within 0, 3.6 and
7.8 % of K_VCO times 1 mV and a phase step at 20 mV within 2.3, 2.8 and 4.6 % of its mean at
tt, slow and fast (schematic, ``signoff sim signoff/tbpf.toml pull --corner C``).

Test-mode count lost parity pulses
----------------------------------
The counter now clocks a counter on every tap and adds the five for each ring, so no edge is
lost in a parity gate. In the testmode runs CNT_P agrees with five times ring P's tap 0 edges
within 0.6 counts at every corner.

Phase steps blurred by the time step
------------------------------------
In the pull bench at 0.5 ns steps the phase step between the rings per ring cycle spread by
about 15 % from the integration error alone, and at 0.2 ns by about 0.05 degrees (tt probes of
the core). The pull bench therefore runs at 0.2 ns and takes its phases on the ring nodes p0
and n0, where the detectors' kick does not reach. The whole-circuit benches still run at
0.5 ns for their CPU time, so their Q carries part of this error.

Ring N enabled for 0.7 ns at EN
-------------------------------
The first test-mode gate took its reset through the inverted enable, which lags en, and gave
ring N a 0.7 ns enable pulse when EN rose (scratch test-exit run, tt). The gate now takes en
and test directly, with a PMOS that holds its stack node while EN is low.

Bias branches slowed the start of the rings
-------------------------------------------
The ring's own branch capacitors add 2 pF each to vbp and vr, and at slow the rings' bias now
settles for about 3 us after EN. The kvco bench read 6.31 against 7.10 MHz/V at slow because its
windows opened while the bias still moved, and lock went from 0.85 to 1.54 us at tt. The kvco
and pull windows now open later. Lock stays well within its 10 us limit.

Wire loads cost time points
---------------------------
The estimated wire loads on the core's logic raised the time points of a 4 us core run by 14 %
and roughly doubled the rejected points (tt). The pll bench went from 12.6 to 17.6 CPU-s/us
with the new core, which also has 237 more equations (rest devices, keepers, third buffer
inverters, bias branches). The loads stay, as estimates of real wire.

Loop delay not yet measured
---------------------------
The loop_delay bench holds the tank through 100 Ohm, steps it by 20 mV and fits the G_M
current against the tank flux. The current ramp bends, partly because the tank sags by about
1.6 mV across the holding resistors as the current grows, and at slow it starts at about 60 %
of its later slope. The fitted delay moves with the fit window (-12 ns at tt, 60 ns at slow and
-15 ns at fast), so no delay is taken from it yet.

Switched common node loaded the tank
------------------------------------
With the tail DAC cascoded, Q at the lowest code fell from 6.1 to 3.1 at tt. The steering pair's
common node sat one V_GS below whichever tank node was on, so at every toggle of a cell its
capacitance, about 48 fF with the wide switches and the tail cascode, was recharged from the
other tank node. Five cells toggling twice a ring cycle made that a conductance of about 4 uS
across the tank. The cascode now sits between each tank node and its steering switch, so the
common node is held by the cascode gate and does not follow the tank, and the measured
conductance at CODE 0 fell to 0.21 uS at tt and 0.26 uS at slow. Q at the lowest code at tt
rose from 3.3 to 15.8 (tune bench, schematic). A first version with short, narrow cascodes lost
the tail's accuracy at slow (21 to 47 % at CODE 127), because the kit's short NMOS need a much
higher V_GS at ss and -40 C, which pushed the PMOS copy into triode.

Q falls with the swing
----------------------
Three rounds of tune runs at every corner set the fixed and code-scaled loss. Q depends on the
tank swing much more than a linear tank allows. At the slow corner the code nearest 1 MHz gave
Q 54 over a swing of 48 to 40 mV (kick of 1.2 V) and, with 3.2 uS more fixed loss, decayed by
about 0.65 a half cycle below 20 mV, a Q near 4. At tt the same code decays by 0.72 to 0.83 a
cycle above 18 mV and by 0.45 below it, and the lowest code's decay speeds up in the same way.
The rings lock together at small phase differences, a dead zone of the inductor that the pull
bench does not show, because it holds the tank through 100 Ohm and has no G_M. The tap-0 edges
that the tune bench saves show it. Over windows of 0.25 us at the code nearest 1 MHz, the
frequency difference of rings P and N follows K_VCO times the tank difference within about 20 %
at tt down to 7 mV. At slow it does so above 10 mV, but from 14.6 to 16.6 us the tank holds a
difference of -2 to -6 mV, which asks for -15 to -47 kHz, while the rings run within -15 to
+15 kHz of each other and their frequencies against the replica move together. The tank then
keeps a standing offset instead of ringing (CI run of d9fbdd6, tune bench, schematic). Both rings
also run 0.5 to 1.5 % below the replica at tt, which moves no tank voltage.

The likely path then seemed to be the G_M cells' switching charge on the tank nodes, which are
the rings' control inputs. The next note shows that the dead zone was the solver's.

The dead zone was the integration error
---------------------------------------
Scratch runs of the tune deck of the CI run of d9fbdd6, with CODE held at the code nearest
1 MHz (20 at tt, 34 at slow), one kick of 0.65 V at 4 us and 12 us in all (schematic), split the
dead zone from the circuit. With ideal buffers between the tank nodes and the rings' control
gates, so that no ring kick reaches the tank, the ring-down was the same as without them: the
rings do not lock through the tank. The integration settings did change it. Q fitted over
40 to 20 mV with ``measure.ringdown.fit_band`` after the ripple is averaged over a ring period,
and the analysis time of each run with six to ten runs side by side on eight cores:

==========================================  ===========  ===========  ============
integration, maximum step                    Q at tt      Q at slow    CPU-s/us, tt
==========================================  ===========  ===========  ============
gear, reltol 1e-3, trtol 14, 0.5 ns          12.4         44.9         22
gear, trtol 1, 0.5 ns                        14.1                      59
gear, reltol 1e-4, 0.5 ns                    14.2         16.9         55
gear, trtol 14, 0.1 ns                       9.7          13.0         40
trapezoidal, trtol 14, 0.5 ns                14.8, 11.3   15.5, 15.1   15
trapezoidal, trtol 14, 0.25 ns               14.3, 12.4   12.0, 12.1   21
trapezoidal, trtol 14, 0.35 ns               12.3, 14.0   13.5, 14.6   18
gear, reltol 3e-5, trtol 7, 0.5 ns           13.0         11.3         100
==========================================  ===========  ===========  ============

The last row is the reference. Where a cell holds two figures, the second is the same run with
the kick 50 ns later, which shows the scatter of one fit. In the reference run the tank decays
at Q 11 to 14 from 41 mV down to 9 mV at tt, and the rings' frequency difference follows
K_VCO times the tank voltage down to 2 mV (25 kHz at 1.8 mV, -19 kHz at -2.1 mV, over windows of
0.25 us): no dead zone, no standing offset and no oscillation. With the sign-off options of the
CI run the same deck gave Q 3 to 6 below 20 mV at tt, and at slow a swing that stayed near
30 mV for 6 us.

Cause: the information of the gyrator is in the ring edges. A tank swing of 3 mV moves an edge
by about 0.25 ns over half a cycle of f0, and gear integration with trtol 14 and 0.5 ns steps
errs by a sizeable part of that per cycle, depending on where the edges of the two rings fall
between time points. That error acts as a phase-dependent pull between the rings and as a
loop delay of about 1.5 ns, which raises Q at tt and, at slow, more than cancels the loss.
The choice of trtol 14 in "Time points set by the truncation error" was part of it: it moved
the tap-0 delay from ring P to ring N by 0.4 ns.

Fix: the sign-off options use the trapezoidal rule, and the whole-circuit decks run at 0.25 ns
steps; the rings and detectors now have slow enough edges that the trapezoidal ringing of
"Solver stalls in every larger run" did not return in the tune, bandpass, supply, compress,
testexit, pll, pull, tail and cmfb benches at one corner each, nor in the CI run. It comes
within 10 % of the reference in Q at slow, where 0.35 ns steps read 20 to 30 % high (the
0.35 ns row's CPU figure is from the same batch as a 0.25 ns run that took 21 % more), and it
costs more CPU: the CI run of 974f2fa took 208 ngspice CPU-minutes against 183 for the CI run
of d9fbdd6, with the bandpass bench 1.5 us longer (cpu_budget). The code-scaled loss was
set again against these runs (bits 5 and 6 take 0.068 uS a unit in place of 0.046 uS, as
the top code gave Q 31 at slow). The reference settings stay far beyond the CPU budget, so a
single Q still scatters by about 10 % between runs that differ only in the kick's timing.

Pull at 1 mV within the integration error
-----------------------------------------
In the CI run of d9fbdd6 the pull bench gave a frequency change at 1 mV of 0.0, 14.5 and 0.8 %
off K_VCO times 1 mV at tt, slow and fast. The same deck with trtol 7 in place of the sign-off
14 gave 28.4, 9.9 and 0.3 % (``signoff sim signoff/tbpf.toml pull --corner C`` with an
``.option trtol=7`` line, schematic), and the difference at dV = 0 moved from -0.4 to -3.1 kHz
at tt. The change the bench looks for is about 8 kHz, so the numerical error of the ring
frequencies is a sizeable part of it. The bench keeps the sign-off options. Longer windows, or
the phase slope fitted over several steps of dV, would resolve the small-signal pull better.

Bandpass main kick on the find kick's ring
------------------------------------------
With the trapezoidal rule at 0.25 ns the bandpass bench refused every corner: the find kick at
CODE 19 and the start-up still rang at 7.7, 7.5 and 9.7 mV before the main kick at tt, slow and
fast, against 54, 48 and 61 mV after it, over the 10 % that its removal is trusted to (signoff
sim, schematic). A CODE 19 ring near 1 MHz decays with a time constant of about 4 us, and the
main kick came 3.2 us after the find kick.

Fix: the find kick is at CODE 0, whose Q is about 6, and the code nearest 1 MHz is taken from
f0 there in the same way as in the tune bench. The main kick now comes 1.5 us after the code
change and lasts 300 ns. Left over: 1.2 mV at tt and 5.1 mV at fast (CI run of 171a20d). At
slow 10.5 mV are left against 55 mV, and the bandpass row stays open there. A run of the same
deck at slow without kicks, with CODE stepped from 0 to 31 at 5 us, showed no step at the
change: the tank rang at 9.5 mV from start-up at 3.5 us and at 5.9 mV at 4.5 us, and decayed
slowly at the new code. What is left at slow is that start-up ring and the find kick's; a find
kick of 0.1 V left 9.9 mV. The start-up ring at slow is the next thing to mend.

The tap-0 edges that the tune bench saves show where that ring comes from (CI run of 171a20d).
Within 0.3 us of its release ring N runs 80 and 75 degrees of tap 0 behind ring P at tt and
slow, not 90, and moves between 96 and 119 degrees at fast. At tt and slow it stays there with
the tank at rest for 1.5 us, so no G_M current acts on it yet. A run of the tune deck at slow to 5 us without kicks, saving the G_M's bias
nodes (scratch, schematic, trapezoidal rule at 0.25 ns), measured it: run rises at 1.06 us,
but the tail gate vgn stays near 0 V until 1.5 us at CODE 34 and 2.0 us at CODE 0, and settles
at 2.1 and 2.85 us, behind vcas (1.8 us) and the PMOS mirror vgp (1.8 and 2.2 us). The tank
then rings at 25 mV at CODE 34 and 9.5 mV at CODE 0. When the current arrives it pulls the
phase to 90 degrees and the tank rings, at 4 to 5 mV at tt and 9.5 mV at slow by 3.5 us in the
tune bench; at fast the phase moves from the start and the tank rings at 13 to 23 mV from 1 us.
A G_M that came on with the rings would meet the same phase error, which sets the ring's
amplitude (about f0/K_VCO times the error in radians, 20 mV for 10 degrees at 1 MHz), so the
mend to try is a release of ring N nearer 90 degrees, held there until the G_M's current has
arrived. The same kind of error sets the swing after TEST falls (row test_exit): 20.5 mV at
CODE 19 and 70.9 mV at CODE 127, where f0 is twice as high.

Start-up ring from the release of ring N
----------------------------------------
Scratch runs of the whole circuit from EN at CODE 19 without kicks (decks built from the
tune bench's netlist, schematic, trapezoidal rule at 0.25 ns; peak of the tank difference after
run, averaged over a REF period) measured the start-up ring of 4114b31 at 12.4, 27.5 and 62 mV
at tt, slow and fast, and 58 mV at tt with the mismatch of the supply bench's first sample.
Three causes add up.

- Ring N settles 75 to 81 degrees behind ring P at tt and slow, not at the G_M's balance near
  87 to 90 degrees, and the G_M's current arrives 1 to 2 us after the release (its PMOS mirror
  gate, about 5 pF, slews on the DAC's few uA). In that time a ring-to-ring offset moves the
  phase freely, by tens of degrees under mismatch.
- Released with the G_M's current already present, ring N swings by up to 40 degrees in its
  first few hundred ns, because its own bias branches settle after it starts, which ring P's
  did long before. The tank then rang at 26 to 35 mV.
- Released before the PLL has locked, the phase depends on the ring frequency at that moment.
  A release stage built from a ring stage with a third of a tap's load gave 87 degrees from EN
  but 117 degrees on leaving test mode at tt.

At ff and 125 C a fourth effect sets 34 mV across the tank before EN: with the rings at rest
every G_M cell has xorb high and xor low, and the off cascodes on the tankn side leak 0.1 uA
each through their on steering switch. A leak of 0.1 uA from tankn into vrt (at vss while EN is
low) through the test switch adds 6 mV.

Tried, not landed: the G_M and the CMFB came on with EN and not TEST, every cell steered half
its tail to each side until run (xor and xorb both held high), a sense device on the tail gate
gave gmready, and both signal rings rested until gmready and a 2 us timer, then started from
rest, ring N on the next edge of ring P's tap 1 through one more buffer. The start-up ring fell
to 9.8, 2.0 and 28.8 mV at tt, slow and fast (ring N 83, 89 and 74 degrees behind P), 9.4 mV
after TEST at CODE 19 and 24 mV with the first mismatch sample, of which about 8 mV is the
tank's own offset. But the gating in the detector's output stage slowed the edges that carry
the signal, and Q at CODE 20 rose from 10.6 to 13.8 (a NAND of equal devices) or 12.0 (a wide
footer), against the loss sized for the old delay. The tank common mode also dipped 45 to
77 mV below its settled level when the G_M came on with both sides steered, and the release
moved to 2.2 to 3.5 us, after the find kicks of the bandpass and supply benches. The next cut
keeps the detector's output stage as it is, holds the G_M's cells off at their cascode gates
until run while the rest of the DAC settles, and resizes the loss for any delay it adds.

Landed: ring N is released from ring P's tap 1 delayed by about 3 ns (an inverter with 220 fF of
MIM between two tap buffers). A fixed delay counts twice as many degrees with the rings locked
at 16 MHz, after TEST, as after EN, where the rings still run slow, and both needed more: ring N
now settles 84 to 91 degrees behind P after TEST and 84 and 80 degrees behind at tt and slow after
EN. The same scratch runs give a start-up ring of 5.9 and 16.8 mV at tt and slow. At fast the
ring stays near 62 mV, as it comes from the 31 mV that the leaks leave across the tank at EN.

Leaving test mode mid-cycle
---------------------------
After TEST the release of ring N was meant to wait for tap 1 high, low and rising again, so
that ring N came to rest first. The arming latch was cleared by TEST and set by tap 1 through
separate pull-downs, and when TEST fell while tap 1 was high both sides of the latch had been
pulled low, so it came up set at once. Ring N was released 47 ns after TEST fell, before it had
come to rest, and restarted mid-cycle (scratch run of the testexit deck at tt, schematic).
Fix: the arming latch is now set only once go, delayed by about 100 ns through an RC, is high,
so ring N rests for over 100 ns after TEST falls and ring N is released 144 ns after it. A
further keeper latch that waited for tap 1 low did the same, but with it the operating point of
one or two slow mismatch samples of the supply bench failed. With the rest alone the testexit
deck gave 29.8 and 70.7 mV at CODE 19 and 127, as ring N now settled 71 degrees behind P; with
tap 1 delayed (see "Start-up ring from the release of ring N") it gave 8.4 and 11.8 mV (scratch
runs of the testexit deck at tt, schematic; 7.5 and 12.7 mV in the CI run of 56addda), and ring N
settles 84 to 91 degrees behind P.

Find kicks of 0.05 V chose the wrong code
-----------------------------------------
With the find kicks of the bandpass and supply benches cut from 0.15 to 0.05 V, so that less of
their ring was left at the main kick and in the supply's tone, the bandpass bench read f0 at
CODE 0 as 0.681 MHz at tt, where the tune bench read 0.635 MHz, and set CODE 16 (f0 0.93 MHz)
instead of about 20; one supply sample at fast set CODE 15 (f0 0.92 MHz). What is left of the
start-up ring is of the same size as a small kick's ring and shifts their zero crossings (CI
run of 5c06bfe, schematic). The leftover before the bandpass main kick at slow fell only from
6.9 to 6.4 mV, and the psr figures stayed at the bench's floor. Fix: both find kicks are back at
0.15 V.

Operating point of slow mismatch samples
----------------------------------------
Small changes of the core's release logic made the operating point fail for one or two of the
three slow mismatch samples of the supply bench ("Transient op failed, timestep too small"),
each time on another sample: gmin and source stepping ended on a singular matrix at the
internal node of a ring's bias-branch resistor, which reaches DC only through that resistor.
Either half of the change alone converged on the failing sample, and solver options (itl1,
gminsteps, srcsteps) did not help. Fix: the sign-off options put 1 TOhm from every node to ground (rshunt), which
converged the failing sample and moves no node by more than a pA a volt.

Supply bench reads its own ringing
----------------------------------
At tt without mismatch the supply bench gave a supply gain of -12.0 dB and psr 8.1 dB with
CODE held at 21. The same deck with every block on a separate ripple-free supply, so that the
ripple reaches no device, still gave -10.4 dB and psr 7.4 dB; with one block at a time on the
clean supply it gave -11.4 (core), -13.5 (CMFB), -18.7 (bias) and -22.1 dB (G_M) (scratch runs
of the supply deck of ``signoff sim signoff/tbpf.toml supply --corner tt --samples 0``,
schematic, trapezoidal rule at 0.25 ns). The bench measures the 1 MHz part of a 4 us window
that starts 0.5 us after the code change, and at the code nearest 1 MHz the tank's own ringing
from the find kick and the code change, a few mV at an f0 within 2 % of 1 MHz, cannot be told
from a 1 MHz tone over four cycles. The psr figures of the CI runs so far are this floor, not
the circuit's supply rejection.

In the CI run of 9d9d610 at tt, sample 3, the tank held 12.74 mV of 1 MHz in the bench's window,
and 12.86 mV when the same deck and sample ran again with the ripple set to zero (ngspice on the
deck that run wrote), so that figure, -1.5 dB, is the floor alone.

Not fixed yet: the leak must be read against a ripple-free twin of the same run, or with the
ringing gone. psr stays on the pending list with this reason.

Model bench stopped on the G_M swap at fast
-------------------------------------------
In the clean-clone CI run of 921e210 the planted G_M swap was not counted as caught, although
model_f0 read 29.6 and 28.6 % at tt and slow. At fast the swapped cell left the transistor
ring-down with Q 5.64, below the 5.75 of the model's passive tank, so the bench's first estimate
of the loop delay came out negative, and the model stopped on a delay outside its delay line. A
bench that stops prints no figure, and an error is no catch. Fix: a tank that loses more than the
passive model runs without loop delay, with a note, so its Q is the higher, its settling the
longer, and f0 is compared as before. The three corners without the fault keep a positive delay
and the same figures. On a patched copy the mended bench printed model_f0 28.2 % at fast, with
no delay and Q 5.75 against the transistors' 5.64 (``signoff sim`` at fast, schematic).

Tuning range at fast and cold, and slow and hot
-----------------------------------------------
With fast transistors at 1.08 V and -40 C (bcs passives) f0 at CODE 0 was 0.831 MHz, against
at most 0.8, and with slow transistors at 1.32 V and 125 C (wcs) f0 at CODE 127 was 1.517 MHz,
against at least 1.6 (tune at both crossings, commit f3f88e5, schematic). The top code also
reached only 1.38 MHz at ss, 1.08 V and 125 C. The tail unit was IBIAS/34 at every corner, so
f0 followed K_VCO alone. The kvco bench at the locked corners and the seven crossings gave
K_VCO from 12.9 MHz/V (ff, 1.08 V, -40 C, bcs) to 4.5 MHz/V (ss, 1.08 V, 125 C, wcs), 2.85 to
1. About 1.6 of that is temperature, 1.25 to 1.4 process and 1.2 to 1.3 the passives, mostly
the MIM load of the ring taps.
With C_T's own spread this asks for more than the 3.17 to 1 of f0 that 14 to 141 units give.

The PLL raises the fine bias wherever the rings are slow, which is where K_VCO is low (vb 0.17 V
at ff, 1.08 V, -40 C and 0.89 V at ss, 1.08 V, 125 C). Fix: the G_M's unit reference sums 6 units
of IBIAS/34 and the current of a degenerated NMOS on vbs, so the unit follows the fine bias. The
degenerated device was chosen over a copy of the fine share, whose current is highest at slow
and cold where K_VCO is not lowest, and over a PTAT current, whose rppd makes it lowest at wcs
passives where K_VCO is lowest. Its V_GS falls with temperature, which adds the missing slope.
A fit of the unit against the kvco bench's K_VCO and vbs over the ten corners put both ends of
the range about 8 % inside the limits with the unit within 10 % of IBIAS/34 at tt.

Attempts, each with tune at the crossings that decide the range (schematic, sign-off options):

- First cut, unit 0.165 uA at tt. The tail bench showed the DAC's PMOS copy in triode at
  CODE 127 with the larger unit at ss, 1.08 V, 125 C (the unit 8 % low at the top code),
  because the tail diode's V_GS lifted the cascode stack. The tails and their diode are twice
  as wide and the PMOS half-tails twice as wide, which holds the unit within 2 % from CODE 0 to
  127 at every crossing. With that, f0 spanned 0.536 to 0.667 MHz at CODE 0 and 1.743 to
  2.195 MHz at CODE 127 over tt, slow, fast and the four crossings run. But q_max at tt read
  25.2 against 15.8 before, and the code-scaled loss, fixed in rppd, does not grow with the
  unit, so the unit at tt was brought back toward IBIAS/34.
- Final (commit 9d9d610), unit 0.157 uA at tt: the PMOS copy carries 15 of 16 parts of the
  reference, and a 0.5 us RC keeps vbs's ripple from the tails. A single 30 um copy against a
  32 um diode gave 11 % more current, not 6 % less, so the ratio is set with m. The CI run of
  9d9d610 printed f0 0.661, 0.601 and 0.633 MHz at CODE 0 and 2.087, 1.919 and 2.137 MHz at
  CODE 127 at tt, slow and fast, and tune gave 0.535 and 1.710 MHz at ss, 1.08 V, 125 C and
  0.528 and 1.793 MHz at ff, 1.08 V, 125 C. q_max read 21.0, 22.7 and 17.7 against 15.8, 14.9
  and 11.2 before, but one ring-down at CODE 127 with the same kick and the sign-off options
  read 20.1 on f3f88e5 and 21.4 on 9d9d610 at tt (scratch deck), so most of that rise is the
  single fit's scatter.

The unit no longer equals IBIAS/34 by design, so the tail row holds the DAC against its unit at
CODE 19 with vbs at 0.35 and 0.7 VDD. Note that L from the test-mode counts needs the tail unit
at that corner, which IBIAS alone no longer gives.

A tail unit on the fine bias misses the highest Q and L from the counts
----------------------------------------------------------------------
Since the tail unit follows the PLL's fine bias (the fix above), nothing on the part gives the
unit for L from the test-mode counts, and the larger unit at slow shrinks the net loss at the
top code, since the code-scaled loss is fixed in rppd. Rows outside CI show it on the schematic
of 9d9d610's circuit (``signoff sim``, commit f46489d): Q at CODE 127 at rung 2 of the
integration ladder (0.05 ns) 39.9 at slow and 46.7 at slow_cold_high against at most 30, Q at
CODE 18 at tt 9.70 against at least 10, and l_error 55.8 % at fast_cold_low and 45.3 % at
slow_hot_high against at most 10 %. The sign-off step of 0.25 ns reads Q at slow about 40 %
low, so CI showed q_max met.

Attempt (commit cbb371c, reverted by the next commit): the unit is three sinks on ibn, with the
bias block's input stack at 68 diodes instead of 34, so I_u = 3 IBIAS/68 = 0.221 uA at every
corner from identical devices. The DAC spans 7 + CODE units instead of 14 + CODE to cover K_VCO's
2.85 to 1 with a fixed unit. The switched loss is 0.16 uS a unit of CODE on bits 3 to 6 and the
fixed branch 1.8 uS, sized from the two slow ring-downs with the negative conductance scaled by
the larger top tail, and the tail reference stack carries half a tail to hold power. Before
that, the unit from a PMOS mirror of 21 uncascoded sinks read 12 % high at tt and 20 % at fast,
sinks 1.5 times as wide read -4 to -13 %, and a sink plus a series pair for the half read -1.8
to -4.3 % (tail bench).

What it met (schematic, ``signoff sim``): Q at CODE 127 at rung 2 24.9 at slow and 12.3 at
slow_cold_high, Q at CODE 15 (0.993 MHz) 11.1 at tt, l_error 0.74 % at fast_cold_low and 4.79 %
at slow_hot_high, f0 0.723 MHz at CODE 0 at fast_cold_low and 1.685 MHz at CODE 127 at
slow_hot_low, the tail unit within 2.7 % at tt, slow and fast, and 369.0 uW at CODE 127 at tt.

What it broke (its clean-clone CI run, stopped after 100 minutes): the tank common mode went
431.9 mV beyond its span after EN at fast against the project's row of 100 mV (5.12 mV before),
the model bench's transistor ring-down at slow failed its fit because the common mode was still
moving when the kick came, and the bandpass bench at tt found the tank still ringing at 11.0 mV
before its main kick. At fast_cold_low the tune bench's replica was not locked for 20 periods
before the first kick. The cause is start-up. The DAC's 402 sinks now load ibn, about six times
its former gate load by device count, and ibn sits at vdd while EN is low. A 1.5 us start-up
deck at fast (scratch, saving the bias nodes) showed ibn at 0.50 V 50 ns after EN and 0.28 V
after 100 ns against 0.126 V settled, so every sink on ibn ran several times its current for
about 0.3 us, vr rose to 0.64 V and the CMFB took the tank to 0.945 V. At fast_cold_low the
DAC's cascode bias rose over 1.5 to 2.1 us, against 1.0 to 1.5 us on 9d9d610, while the PLL
filter swung from 0.10 to 0.38 V.

Tried on the start-up in scratch decks: the cascode bias generator at three times its current
with a wider start device brought it up by 1.0 us and the replica locked by 1.6 us at
fast_cold_low, but at fast, with the ibn pass switch also 4 um wide, the common mode still peaked
at 0.791 V. The gm's sinks behind 20 kOhm from ibn were worse (0.957 V, 770 uA from the supply),
because the DAC then runs overdriven while its own gates fall. With ibn pulled to vss instead of
vdd while EN is low, the overshoot at fast was gone (the common mode went from 0.521 V to about
0.44 V with no peak), but the G_M came up far later: at slow the tail bias vgn was still at 0
at 3.9 us. The fixed unit can come back only with all three together (ibn from below, the
faster cascode-bias generator, and the tail stack at a full tail's current or a start-up boost
on vgn), and with tune, model and bandpass run at the three corners before CI.

Fix (commit b983410): the DAC stays on its own unit node, as on 9d9d610, and that node takes a
fixed share of IBIAS, so ibn gains 65 gate loads instead of 402. 53 copies of the bias block's
ibn device, cascoded from the pin as the bias block's own copies are, feed a PMOS mirror (w 2 um,
l 8 um) into 35 unit diodes: the DAC unit is 53/35 IBIAS/34, 1 % above the tail unit of
3/2 IBIAS/34, because the tail mirror itself loses 1 to 2.5 % at slow. The DAC's cascode bias
takes its current from 12 ibn copies, so it does not wait on the unit node. The bias block and
the CMFB are 9d9d610's. The first cut cascoded the copies from vcas and read +4.1 % at fast,
CODE 0: their drains sat 75 mV above the bias diodes' (0.246 against 0.171 V), which put the
copies 3.5 % high; on the pin's cascode they sit at the diodes' level. Bit 6 of the
code-scaled loss then went from 0.16 to 0.19 uS a unit, as Q at CODE 127 at slow read 28.9 at
rung 2 with 0.16.

With the fix (schematic, ``signoff sim``): Q at CODE 127 at rung 2 26.9 at slow; and, with bit 6
still at 0.16 uS (off at CODE 15), tail unit within -2.8 to +2.3 % of 0.221 uA at the three
corners and seven crossings, l_error 1.58, 0.19 and 0.09 % at tt, slow and fast and 1.17 and
1.18 % at fast_cold_low and slow_hot_high, Q at CODE 15 at rung 2 11.97 at tt, the tank common mode 0.30, 0.21 and
9.09 mV beyond its span after EN at tt, slow and fast, start-up 3.34, 3.90 and 2.25 us, the
replica locked 1.28 us after EN at fast_cold_low, and power 391.1 uW at tt. At slow_cold_high
Q at CODE 127 at rung 2 reads 10.3, with the kick reversed, as the row's kick cancelled most of
the start-up ring and left too little to fit (the document "Integration accuracy").

Bandpass find at CODE 0 kicked by the code change
-------------------------------------------------
With the DAC at 7 + CODE units, the bandpass bench at tt found the tank still ringing at 11.5 mV
before its main kick, against 71.0 mV after it, and its post refused the record (schematic,
``signoff sim``, commit b983410's circuit). The bench kicked the tank at CODE 0 to find f0 and
then changed to the code nearest 1 MHz. A change of CODE scales the tail at once, and with it
the current that the G_M returns for the state the tank holds, so the change itself kicks the
tank; from 7 to 24 units it more than tripled the tail. The record showed it: about 7 mV of ring
just before the change and 10 mV after it. A find kick of 0.1 V instead of 0.15 V left 12.1 mV.
The find then ran at CODE 15, the code nearest 1 MHz at tt, so the change is a step of a few
units, and the leftover fell to 3.6 and 1.9 mV at tt and slow. At fast the bench then ran into
the start-up instead: the G_M starting at CODE 15 rings the tank at about 70 mV at 2 us, with a
decay time of 2.8 us at Q 8.7, and 11.9 mV were left at the main kick at 8 us against 85.8 mV
after it (CI run of b983410, stopped). Fix: the main kick comes at 10 us, 3.5 us after the code
change, and the record runs to 16 us instead of 14 us. The leftover is 4.0, 0.4 and 6.6 mV at
tt, slow and fast (``signoff sim``, schematic), and the bench takes about 30,000 Newton
iterations more a run.

Signal rings follow the supply
------------------------------
The ring supply bench (ringsupply: bias, core and loop with the PLL closed, 20 mVpp at 1 MHz on
VDD through 1 Ohm) read the two signal rings 106.7 kHz/V apart without mismatch, against the
plan's 20 kHz/V for their difference. Each ring moved by about 6 MHz/V, falling as VDD rises,
and the replica by 0.1 to 0.4 MHz/V.

Most of the nominal difference was an asymmetry. Ring P's first stage had its enable gate, which
is in series with the pull-down, on the EN pin, while ring N's had it on enn from logic on vdd.
With EN following vdd in a scratch copy the difference fell to 21.1 kHz/V. On a patched core in
which ring P's run comes from an inverter on vdd (runp), as ring N's does, it gave 31.6 kHz/V on
the first bench and 2.7 kHz/V on the bench below. That patch is not in the circuit yet: it moves
every whole-circuit figure, and it goes in with the next change to the core, with a CI run.

The path was found in scratch copies of the deck on mismatch sample 2, holding one net of the
signal rings clean at a time:

=============================================  ==================  ================
Held clean                                     S_f, P and N        Difference
=============================================  ==================  ================
nothing                                        6.36, 6.27 MHz/V    100.2 kHz/V
vbs (the PLL's fine bias)                      6.37, 6.23 MHz/V    138.7 kHz/V
the rings' own supply, pull-up V_SG unchanged  2.65, 2.67 MHz/V    70.7 kHz/V
=============================================  ==================  ================

With the PLL open (vb and vbs from bench sources) every ring, the replica included, moves by
about 6.1 to 6.3 MHz/V, so the stage's own supply carries it. Which part of the stage carries it
is not measured yet. The loop cancels it in the replica through vb, which carries 0.55 V of
each volt of ripple, but the correction reaches the signal rings through the two 100 ns poles
of vbs at 40 % of its size and about 90 degrees late. vr, the tank sources and the pull-up V_SG
carry 13, 6 and 17 mV per volt of ripple, too little to matter. The stage's inverter PMOS (xup)
at 3 um instead of 1 um raised the open-loop figure to 7.1 MHz/V.

The bench first held both tank nodes on the same voltage. With mismatch the rings then ran up
to 0.7 % apart and their beat, near 120 kHz, pulled both frequencies at its harmonics: mismatch
sample 2 read 203 and 100 kHz/V in two runs of the same circuit, and 24 kHz/V with no ripple at
all. The tank offset now follows the XOR duty through a slow loop, as the gyrator would hold it.
On that bench at tt (schematic, signoff sim with three mismatch samples):

======================  ================  ========  ========  ========
Core                    Without mismatch  Sample 1  Sample 2  Sample 3
======================  ================  ========  ========  ========
as built, EN on ring P  116.1 kHz/V       94.4      142.5     113.7
patched, runp           2.7 kHz/V         37.4      19.7      13.2
======================  ================  ========  ========  ========

At fast the as-built core read 30.7, 93.1 and 27.7 kHz/V over the samples and 75.2 kHz/V without
mismatch, with each ring at about 8.9 MHz/V. At slow the bench does not hold the rings together
yet (6.7 % apart without mismatch), and sample 1's operating point failed there.

The rest is open. It needs ring stages whose delay does not follow VDD, or a ring supply that
does not. By estimate, an NMOS follower of the lv devices from a filtered reference leaves too
little headroom for the rings at 1.08 V, since its V_GS with body effect is about 0.5 V.

Sign-off step off by a fifth at the 1 MHz code
----------------------------------------------
The sign-off integration (trapezoidal, 0.25 ns) read Q at the code nearest 1 MHz about a fifth
above 0.05 ns steps, and its figure moved by up to a fifth with the kick's timing and even with
the record's length. The first lever tried was slower logic edges, so that the step resolves
every edge. Ring-down decks at tt with CODE 18 held from EN, one 0.65 V kick at 4 us or a
quarter or half REF period later, and Q fitted as tune fits it (scratch, schematic of 9d9d610
with the cells below):

=================================================  =============  ==================  ==============
cells                                              edges at xor0  Q at 0.25 ns        Q at 0.05 ns
=================================================  =============  ==================  ==============
as built (detector inverters L 0.3 um)             0.48, 0.36 ns  11.8, 12.0, 12.0    9.75, 9.80
slowed inverters at L 0.8 um                       1.19, 0.77 ns  13.5, 13.7, 13.1    11.0, 11.0
the same at L 1.6 um                               2.50, 1.58 ns  15.1, 15.4, 16.1    16.0, 16.2
=================================================  =============  ==================  ==============

The slowed inverters are the detector inverters and the tap buffers' second and third. Edges are
the 10 to 90 % rise and fall at xor0 in 0.025 ns runs of the first 2.5 us, and the 0.05 ns runs
use reltol 1e-4 and trtol 7. With the built cells the same kick read 10.8 instead of 11.8 when
the record ended at 8.5 us instead of 11 us, so the sign-off step's figure is not a property of
the circuit. At L 0.8 um the error stayed 22 %, though f0 came to agree between the steps
(1.0035 against 1.0038 MHz, where the built cells gave 1.000 against 1.006). At L 1.6 um the
sign-off step read 3 % below 0.05 ns on the mean of its kicks. The slower edges add loop delay,
which raises Q, so the loss must grow with them before the cells change. Not yet in the circuit:
the change to the cells and the loss goes in with the next change to the core, with the ladder
of the document "Integration accuracy" run on it and a CI run.
