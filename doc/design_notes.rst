Design notes
============

Each note gives a failure met during design, its cause and the fix. Figures
name the run that made them; "schematic" means the xschem netlists with
junction areas and the estimated wire loads of the SPICE levels.

Ring
----

Backward start after a late kick
   With the kick 2.7 ns after the header turned on, the ring started by
   itself and ran backward. Once the line's common mode reaches the CCIP
   trip point, the differential mode grows with a time constant of about
   80 ps. In ``benches/blocks/ring.sp`` at tt in range A, vsw reaches 85% of
   vdda at 0.61 ns and lp0 reaches 40% of vdda at 0.66 ns, while the
   self-start reaches 10 mV at 1.15 ns and 100 mV at 1.46 ns (ff_hot: 10 mV
   at 1.08 ns). Kicks at 0.9 to 1.2 ns ran forward, kicks at 1.5 and 2.0 ns
   ran backward, even with a kick device twice as large. The first kick
   pulse must therefore come within about 0.3 ns of vsw_good and the
   common-mode condition. Because the simulation is deterministic, a retry
   after a late kick would start backward again.

Kick switch model bin at ff_hot
   An nfet_01v8 of W = 6 um in two fingers stops ngspice at ff and 125 C
   (the bin's u0 goes negative). The kick switch and its dummy are 8 um in
   two fingers, which runs at every corner.

Range B low with 18 um MIM units
   Range B ran at 1.353 GHz. The kit's MIM gives 2 fF/um2 on (W + 0.15)^2,
   and the switch side adds capacitance, so the on-state step per tap was
   above the 0.58 pF per conductor of the frequency plan. Units of 15.8 um
   (0.51 pF) give 1.408 GHz at tt.

Header drop
   A 300 um header dropped 30.25 mV at ff_hot in range B (18.9 mA). At
   340 um it drops 27.4 mV.

Bank off-state capacitance
   A 40 um bank switch put 31.2 fF on each conductor at ss_hot with the bank
   off. At 32 um it is 27.1 fF, and its loss when on is 3.6 mS at ss_hot.

Line geometry
   The line was not revised. At tt range A sits at 1.963 GHz in the ring
   bench, and from 1.94 to 2.01 GHz at the corners run there with the kit's
   nominal passives.

Control and detection
---------------------

Kick stagger across corners
   A chain of inverters gave 61 ps a step at fanout one, and gate delay moves
   by 1.8 times across the corners against a window of 30 to 45 ps. The
   start edge now reaches tap i through i + 1 poly resistor units into one
   MIM unit, which moves only with the poly (-6 to +9%). A strong buffer on
   the start edge and trimmed resistor lengths took the steps from a bowed
   41 to 33 ps down to 37.2 to 37.9 ps at tt (``benches/blocks/ctl.sp``).

Always-on PMOS leakage
   pfet_01v8 at L = 0.15 um leaks 150 nA/um at ff_hot. Every always-on PMOS
   in rtwo_ctl and rtwo_dir is at L = 0.18 um (1.9 nA/um).

Stacked PMOS bulks
   The bulks of stacked PMOS were tied to their inner nodes, so the NOR
   pulled up too weakly and no kick came out. Every PMOS bulk is on its rail.

Comparator delay and bias
   A current-mirror second stage gave 2 ns of delay; the output is now an
   inverter on the fast load node. A standard PMOS bias diode lost current at
   ss_cold and is now low-threshold. A fast test ramp had folded the delay
   into the hysteresis reading, so ``benches/blocks/cmp.sp`` ramps at
   2 mV/ns.

Direction check reset
   The reset cleared only the slave of each flop, so q went high on release.
   The master is cleared too, and the sampling clock is delayed by two
   inverters so that the data lands inside its window.

Direction check in the macro: AC-coupled receivers
   The first receivers were AC coupled (77 fF and about 45 kohm, a 3.5 ns
   time constant), because a 4/2 um test driver delivered small triangles.
   In the top bench at tt in range A the comparator raised amp about 1.2 ns
   after the sense lines started to toggle, the receivers had not settled,
   a wrong sample set the sticky flag and ready never rose. The real sense
   drivers (40/14 um) give a full swing at the far end, so the receivers now
   take the lines directly. With three real buffers driven by a forward
   2 GHz set, forward is set 0.8 ns after amp; a backward set is rejected.

Phase buffer
------------

First stage threshold
   A standard-threshold first stage tripped at 0.72 V even at 2:1 sizing,
   far below the line's common mode. A low-threshold pair at 1:2 trips at
   0.89 V.

Late release
   With small flops and a small second inverter, the release enable came
   210 ps after the phase fell, so the first pulse was 35 ps late and 0.86 of
   its width. The clock pull-up, the second flop's pass gate and its output
   stage were widened, and sense got its own enable inverter; the enable now
   leads the phase's rise by 80 ps at tt in range A.

Sense line swing
   The first sense driver reached 39% of the swing at the far end with a
   68% duty cycle. The chain is now tapered with P about 2.5 times N, and
   reaches 78 to 97%.

Flop clock power
   The release flops clocked through the whole shot cost 60 uA per buffer.
   Their clock now runs only while ready and the two flop outputs differ.

Buffer mismatch over budget
   With the planned first stage (W x L about 0.5 um2) the phase sigma was
   1.57 ps, set by the second stage's offset over the first stage's slope.
   Doubling the first stage's width brought it to about 1.02 ps (16 buffers,
   tt_mm, seeds 1 and 2), still above the 0.65 ps budgeted. This is open.

Sequencer and benches
---------------------

Unknown clock edges in co-simulation
   An adc_bridge with separate low and high thresholds gave Icarus an x on
   every clk edge, which the clock gate's model turned into an extra gated
   edge. One threshold is used, and d_cosim's output delay is set to 10 ps
   (its default adds 1 ns).

Co-simulation file not found is only a warning
   ngspice lowers the case of a path in sim_args. When Icarus cannot open the
   compiled design, d_cosim prints a warning and the sequencer's outputs stay
   low for the whole run, so a hand-run deck must link the file under a
   lower-case name. The sign-off command links it for its own runs.

Timestep too small at a clock edge
   With KLU and the XSPICE tolerance raised to 7, the top bench stopped at
   22 ns (a clk edge) with "timestep too small" at an idle node of the kick
   one-shot. With the default XSPICE tolerance it ran through at tt, but the
   CI run at ff_hot in range B stopped the same way at 30 ns, at another
   idle kick node (xctl.kp2). A run without KLU went through the same edge.
   This is open: the kick one-shot's idle internal nodes need a defined
   level, or the top bench drops KLU.

Overwritten schematics
   The schematics were first typed by small Python drafting scripts that
   place devices and pin labels. A late run of two of those scripts with
   their default arguments overwrote rtwo_ctl and rtwo_cmp with older sizes,
   and the kick never fired in the top bench: the ring started by itself,
   backward, and ready stayed low. Both cells were restored from the
   revision their benches had passed. The drafting scripts are not kept; the
   ``.sch`` files are the sources and are edited directly.

Phase bench start
   Started with ``uic``, the direction flops and the comparator wake in an
   arbitrary state, and the checker sampled the sense lines before they had
   settled, so ready never rose. The bench now starts with the detector near
   its settled level and the flops cleared, as pwr_on low leaves them.

Benches ran their analysis twice
   A deck with a ``.tran`` line and a ``run`` in its control block runs the
   analysis again in batch mode once the block ends. The second run of the
   top bench failed to restart the co-simulation ("this VVP simulation has
   already run"). The control blocks end with ``quit``.

CCIP conductance
----------------

``benches/blocks/tap_gm.sp`` (one tap with the line's loss at a tap, odd-mode
AC drive at the trip point) was run once, outside CI, at three corners with
the kit's nominal passives. The plan needs at least 40 mS per conductor
(eight inverters), 1.5 times the worst loss of range B.

============ ============== =============== ===================== =========
corner       gm per         per conductor   range B loss per      ratio
             inverter       (x 8)           conductor
============ ============== =============== ===================== =========
tt           8.79 mS        70.3 mS         23.4 mS               3.00
ss_cold      6.43 mS        51.5 mS         19.1 mS               2.67
ss_hot       5.80 mS        46.4 mS         29.1 mS               1.59
============ ============== =============== ===================== =========

With the bank on, gm is 8.78, 6.39 and 5.79 mS. The bank gives 564 fF per
conductor on and 25.6 to 27.1 fF off, a ratio of 20.7 to 22.0.

Run times
---------

Measured on this machine, one thread a run, with other runs sharing the cores:

================================= ==========================================
run                               time
================================= ==========================================
``benches/blocks/ring.sp``        14 to 21 s
``benches/blocks/tap_gm.sp``      7 s a corner and range
``benches/blocks/buf.sp``         4.2 to 6.8 min a corner (with its sweep)
``benches/blocks/dir.sp``         5 to 6 min
top bench, one corner and range   about 25 to 29 min (92 ns, two shots)
phase bench, one run              about 4 min
off bench                         5.4 min
================================= ==========================================

The first full CI run (``bash .ci/run`` on a clean clone with an empty HOME)
took 59 minutes on 8 cores, 3550 s of it in ``signoff run``, against the 30
minutes aimed at. The top bench is far over the 3 minutes planned. Most of its time goes into
the sixteen buffers with their release flops and sense drivers (76 devices
each) and the sixteen TDC flops, at a 5 ps step over 92 ns.

Second release
==============

The figures below come from ``signoff sim`` runs of this release, one
thread a run, with the extracted tap where a bench says so ("extracted"
means the Magic layout of rtwo_tap with its wiring capacitance, every other
cell from its schematic).

Start-up
--------

Self-start before the kick at every slow corner
   The first release's ring started by itself once the line's common mode
   reached the CCIP trip point, and the kick came 0.77 ns (tt) to 1.19 ns
   (ss_cold) after its conditions, too late to decide the direction. Rather
   than race the kick against the growth, every tap now has an equaliser, a
   low-threshold transmission gate across lp and ln, held on from power-up
   until the kick one-shot fires. With lp and ln tied at every tap the
   differential mode cannot grow, whatever the corner, and the kick train
   starts from a still line. In a ring bench with the kick 4 ns after power-up
   (scratch deck, schematic tap), a 10/20 um gate let the ring grow to 4.3% of
   its swing and start backward at ss_cold in range A; 13/26 um held it to
   0.45%, and 16/32 um to 0.04% or less at every corner and at the three
   crossings. The tap uses 16/32 um. It costs about 30 fF on each conductor
   of a tap, about 2% of the frequency.

Equaliser release against the first kick
   Driven from c0 through three inverters, the equaliser's far end fell
   through half the supply only 13 ps before the first kick pulse at tt
   (``benches/blocks/ctl.sp``, eq_lead_ps). Its driver now starts from c0_n,
   a stage earlier: 18 ps at tt and 92 ps at ss_cold. The start-up bench
   shows the kick deciding the direction at every corner either way, because
   the kick pulse lasts 150 to 200 ps.

First shot at ss_hot in range B of the first release
   Before any change, the first release's top bench was run again at ss_hot
   in range B to 36 ns with the direction check's nodes saved (schematic).
   The kick came at 17.56 ns and the line's swing passed 0.1 V only after it,
   and the ring ran forward. But while vsw came up (16 to 17 ns) the
   comparator's output glitched to 0.94 V, the direction flops, whose reset
   acted only at power-down, clocked, and the sticky wrong-direction flag
   set at 16 ns and held ready low for the whole shot, while the release
   flops, which woke set, let ph0 pulse at 20 ns. The fixes are the reset from
   arm (the flops and the flag held clear until arm rises, one cycle after the
   kick), the release flops' clear, and a comparator that wakes cleanly.

Start-up bench
   ``benches/startup.sp`` (ring, taps, banks, rtwo_ctl with its kick and
   equaliser lines, the sixteen buffers with ready held low, the detector,
   pwr_on and kick through the pad buffers) reads forward at every corner in
   both ranges, with the swing before the kick 0.02 to 0.44% of the final
   swing, on the schematic tap. It runs in 80 to 95 s at tt.

Idle nodes of the kick one-shot
   In each pulse generator the node between the two series PMOS (kt) had no
   driven level while idle, and in the one-shot's latch the node between its
   two series NMOS (s2) floated once the one-shot had fired. The gates of the
   series PMOS were swapped, so that kt sits at vdda before the pulse, and
   small devices hold kt low and s2 high after it. The top bench at tt in
   range B still stopped on "timestep too small" at a clk edge at 22 ns, now
   at the equaliser driver's output (with KLU) or the comparator's bias
   capacitor (without), both driven nodes. It ran through with gear
   integration, which the top bench uses.

Phase buffers and direction check
---------------------------------

Phases released before ready
   The release flops had no clear and woke in any state. Both flops are now
   cleared asynchronously from the vdda side while pwr_on is low, and the
   clear holds until vsw is up (rst = NAND(pwr_on, vsw) on vdda). The top
   bench counts phase edges between en and ready (edges_before_ready): 0 at
   tt in both ranges.

Sense drivers in sixteen buffers
   Only ph0, ph2 and ph4 are read by the direction check, so only their
   buffers (rtwo_buf_sense) keep the tapered sense chain; the other thirteen
   (rtwo_buf) keep its first gate on n2 as a matched load.

Direction check sampling too late in range A
   With the new buffers the direction check never confirmed a forward wave
   at tt in range A: its master latch saw "good" rise only 70 ps before the
   sampling clock and reached 1.1 V, so the flop resolved low on every edge.
   The window in which ph2 and ph4 are both low is 135 deg, 190 ps at
   2 GHz, and the rising path through two series-NMOS NAND gates took 190 ps.
   The series NMOS and the master's pass gates are now twice as wide; the
   check then confirms forward within two ph0 edges of amp.

Buffer mismatch at the slow corners
   The mismatch was traced stage by stage (a 10 mV source at each gate,
   scaled by the kit's threshold spread): MP2, MPO, MN1 and MNG1 dominate,
   and at ss the PMOS-driven edges dominate because the PMOS threshold magnitude is close to 1 V at
   1.62 V. With a standard-threshold first-stage NMOS and wider later stages
   the sigma of one phase (16 buffers, one seed, ``benches/blocks/buf_mm.sp``)
   is 0.53 ps at tt and 0.37 ps at ff_hot in range A, but 1.23 ps at ss_cold
   and 0.93 ps at ss_hot, against 0.65 ps budgeted. This stays open; the
   spacing row judges the whole phase path.

Buffer power against its mismatch
   The sixteen buffers took 6.34 mW at tt in range A (``buf_mm.sp``, power
   measure over five periods after release, 1.855 GHz), against 5.88 mW for
   the first release's cell. Per buffer, 75 uW go to the first stage (almost
   all of it charging n1, little crowbar), 98 uW to the second and 223 uW to
   the vdda stages, 131 uW of which is the fixed TDC load. The devices on the
   timed edge (MP2, MPO, MNG1) cannot shrink, because each one's own output
   edge dominates its offset's effect, so its share of the sigma grows as
   W^-1.5 when it shrinks, and the sigma at tt already pools to 0.62 ps over
   four seeds against 0.65 ps. Smaller devices off the timed edge (MN2 1.0,
   MPG1 1.2, MNO 1.2, MPO 3.4 um, MNG2 6.0 um out of the timed path) save
   0.45 mW for 0.67 ps pooled. The systematic spacing error is 0.58 deg at tt
   in range A (phase bench without mismatch) against the 1.5 deg of the
   plan's split, so the mismatch may take 3 deg at 3 sigma on an adjacent
   step, about 1.0 ps sigma a phase at 1.89 GHz; the buffers are held to that
   split instead.

Comparator
----------

Hysteresis collapse at ff_hot
   The first comparator's cross-coupled load never flipped fully under the
   larger bias current at ff_hot (16.8 mV), and any cross-coupled load left
   the low node near 0 V after a 150 mV step, 0.8 to 1.5 ns of delay. The new
   comparator has diode loads and takes its hysteresis from a small current
   that the output steers into one side. Its bias current is a gate-source
   voltage over a resistor instead of the supply over a resistor, which moved
   2.1 times from ss_cold to ff_hot; it now moves 1.11 times. Across the four
   corners and three crossings the hysteresis is 35.4 to 54.7 mV, the delay
   at most 600 ps and the current at most 89.9 uA (``benches/blocks/cmp.sp``).

Slow wake-up of the comparator
   The first comparator took 2.2 to 4.9 ns to decide after vsw rose, which no
   bench checked; the first new bias needed about 50 ns, because its diode
   node charged through the reference resistor. A small MIM capacitor from
   vsw to that node and a MOS capacitor on the mirror's gate bring it to 239
   to 396 ps; the bench now checks it (wake_ps).

Scratch runs without the sign-off start-up file
   Runs of the comparator without sign-off's ``.spiceinit`` gave about 15%
   less current and slower edges than ``signoff sim``. Figures are taken from
   ``signoff sim`` only.

Layout of the tap
-----------------

Wiring capacitance of the first layout
   The first drawing of rtwo_tap (60 x 70.5 um, devices in a column with
   m3 lines the whole height) added 53 fF of wiring to lp and to ln, 18 fF of
   it between them, and the macro's range A fell from 1.936 GHz on the
   schematic tap to 1.781 GHz at tt, under the specification's 1.8 GHz. The
   redrawn cell (42 x 51.6 um) puts the devices on lp and ln in one block
   round two short spines: 25.5 fF on lp and ln, 6.5 fF between them, and
   1.854 GHz at tt.

DRC of the generators' output
   Unused gate-contact patches of the generators failed m1 and li minimum
   area, a fixed gate-contact offset did not hold for every device, and Magic
   read back cells left by an earlier run, which in the fault copy shorted lp,
   ln and vsw. The script now reads each device's geometry back from its
   cell, trims unused contacts, and deletes its own cells before it draws.

Power over 20 mW with the extracted tap
   With the extracted tap and the new buffers the macro took 21.17 mW at tt
   in range A (top bench, last 2 ns), against the specification's 20 mW. The
   lower frequency raises the tank's loss (it goes as 1/f^2 at a fixed line),
   and the buffers had grown for mismatch. The CCIP went from 36/24 to
   33/22 um (fingers 2.75 um wide): the ring alone takes 13.45 mW instead of
   14.2, range A rises to 1.89 GHz, and the tap's margin over the line loss
   is 1.55 at ss_hot in range B, its worst case, against 1.5. That left
   20.65 mW. The buffers then lost what they do not need on the timed edge
   (MPG1 1.2, MNG1 2.6, MPO 3.0, MNO 1.0 um, the clock
   gate's input pair on n2 halved to 1.5/1.0 um), and the detector's sinks
   went from twice to once the bias diode (71 instead of 98 uA; it settles in
   1.6 ns at tt and 1.9 to 2.0 ns at ss_cold, against 2.5 ns): 19.93 mW, and
   19.99 mW from en to ready (top bench at tt in range A) with MN2 at
   1.4 um, and 19.84 and 19.96 mW with MN2 at 1.0 um (see below for what the
   cell has now). Gating the kick
   one-shot's level checks after it fires saved nothing measurable and was
   not kept. A smaller CCIP PMOS (31 um) would save 2% of the ring's current
   but take 3% off the margin, which the drawn tap does not have.

Output swing with a smaller MN2
   With MN2 at 1.0 um the direction check never confirmed the wave at
   ss_cold in range A (the far end of the sense line swung 40% of the supply
   instead of 60%), and in a sign-off run the plain buffers' outputs swung
   only 1.24 to 1.30 V at ss_cold and ss_hot in range A, under the
   extractor's 80% of the supply, with 14 to 19 deg of spacing error at
   ss_cold. n2 fell too slowly to give the output a whole low half. Without
   mismatch the phase bench at ss_cold in range A reads 11.9 deg with MN2 at
   1.0 um, 4.7 deg at 1.2 um and 0.57 deg at 1.4 um. Both buffer cells now
   have MN2 at 1.4 um. The top bench's stop at ss_hot in range B that came
   with it is the step-limit trap below, not the buffer.

Spacing at ss_hot in range B
   Without mismatch the phase bench read 8.2 deg at ss_hot in range B. This
   was first put down to the first stage's trip point against the line's
   small swing, which was wrong. The edges, printed period by period over a
   9 ns record, showed the error decaying by about a quarter each period,
   and the period growing from 0.54 to 0.76 ns over the first ns: the bench
   started with the bank switch off, because bank_on and its driver's nodes
   began at 0 under uic, so the ring started at range A's frequency and the
   banks came in on a running wave. With the header, pon and the bank driver
   given their range's levels in the initial state, the error at ss_hot in
   range B is 0.75 deg and steady from 3 ns on (schematic buffers, extracted
   tap, no mismatch).

Header drop during the wake-up
   At 340 um the header dropped 33 mV on average from 1 ns after the kick to
   ready at ff_hot in range B (45 mV peak), against 30 mV. Fingers of 12 um
   instead of 10 um (408 um; the rows above it moved up 1.5 um, the outline
   is unchanged) give 27.5 mV (37.7 mV peak) there, with the off current at
   39.7 uA and the tap's margin at 1.551 at ss_hot in range B (top, off and
   tap benches, extracted tap).

Wake-up power with MN2 at 1.4 um
   MN2 at 1.4 um and the wider header put wake_mw at 20.15 mW at tt in range
   A (power_mw 19.97), against 20 mW. Most of the difference between the two
   is the charge that every wake-up puts on vsw: the eight 1.07 pF decaps
   alone take 28 pJ, 2.9 mW averaged from en to ready. The taps' current
   pulses are spread over the ring's phases, so their ripple largely cancels
   on the rail, and the decap now has half the area (L 2 um instead of
   4 um). MP2 went from 4.0 to 3.4 um (``benches/blocks/buf_mm.sp`` at tt:
   0.63 to 0.75 ps sigma over two seeds against 0.61 to 0.73 ps, 0.1 mW
   less for the sixteen). Top bench at tt in range A: power_mw 19.87 mW,
   wake_mw 19.46 mW, header drop 18.3 mV (extracted tap).

Release latency
   ``benches/blocks/release.sp`` drives eight buffers from one line-like
   sine, each with ready arriving through the ready line at a different
   point of the period, and prints the latency from ready to each first
   whole pulse. With the plan's gate (two flops on the phase's own falling
   edges) it reads 1.25 to 2.46 ns over the four corners and both ranges,
   against the 0.8 ns budget: 1.5 to 2.5 periods from the flops, 0.6 to 1.0
   period of effective setup in the flops' clock gate, the line's 157 ps and
   the buffer's own 73 to 107 ps. Three other gates were tried in scratch
   copies of the buffer. A latch open while the phase is low gives 0.37 to
   1.21 ns, but leaves no resolution time: a first edge more than 10 ps late
   when ready arrives within 40 to 65 ps before the phase rises, runt pulses
   down to 7% of a period, and 0.31 mW more. The first flop on the phase's
   rising edge saves half a period at tt, at ff_hot and in range B, but
   loses a period at ss in range A (2.19 ns) and costs 0.49 mW. Taking the
   ready pin at the far end of the ready line takes the line's delay out of
   the figure (top bench at tt: 1.77 instead of 2.03 ns in range A). A gate
   that releases only whole pulses needs at least one period plus the
   buffer's own delay after the gate sees ready, 0.82 ns at tt in range B
   with the pin at the line's far end, so the budget is out of reach in
   range B with this ring. The plan's gate is kept. The same bench shows a
   second fault of that gate: at ss in range A the second flop's output
   settled 55 ps after the phase rose, so the first pulse was whole but 86
   to 97 ps late with MN2 at 1.0 um, and 54 ps (ss_cold) and 44 ps (ss_hot)
   with MN2 1.4 and MP2 3.4 um. The second flop's master pulls s2 down
   through the slave's pass gate with two series NMOS; at 2.0 instead of
   0.84 um each they bring the first pulse to 22 ps late at ss_cold and at
   ss_hot in range A, and at most 1.9 ps at tt, ff_hot and in range B
   (latency 1.26 to 2.47 ns). A wider slave pass gate loads the flops' clock
   and made it worse (28 ps); more drive on en2 gained nothing (23 ps). The
   rest is the clock gate's delay behind n2. This stays open.

Benches on two threads
   The top, phase, start-up, direction and off benches never set
   num_threads, so ngspice, built with OpenMP, ran each of them on two
   threads. Each now sets it to 1.

First step of the phase bench
   With the travelling-wave initial state, seven of eight mismatch draws at
   ss_hot in range A stopped on "timestep too small" at 50 fs, also with the
   netlists of the last completed sign-off run. A 0.1 ps first step cured
   ss_hot but not ss_cold (six of eight stopped at 0.1 ps). With gear and the
   0.1 ps first step all eight ran at both corners.

Last step of the top bench
   At ss_hot in range B the top bench stopped on "timestep too small" at its
   last point, on a different node each time (c0_n, vccd's source, a buffer
   node): at 29.3 ns, and again at 29.2 ns and 28.05 ns when the run was made
   to end there, with MN2 at 1.0 or 1.4 um. All three stop times lie on the
   5 ps grid of the step limit and the source edges. With the step limit at
   4.9 ps the same run ends cleanly. The cause inside ngspice was not traced
   further.

Crossings
   ``make crossings`` was run again on the present cells (MN2 1.4 and MP2
   3.4 um in the buffers, the wider header and the smaller decap): forward
   start with at most 0.33% swing before the kick, a tap margin of at least
   2.58, the direction check accepting the forward sets and rejecting the
   third harmonics, and no missing buffer edge at any of the four corners
   (``doc/crossings.rst``).

Extracted netlist run time
   Magic writes each finger as a device, about 110 in a tap. With KLU the
   phase bench in range A on that netlist did not reach 1 ns in 11 minutes;
   without KLU it took 44 s a nanosecond, against 16 s on the schematic. The
   macro's benches now simulate the same extraction with the fingers of each
   device merged (``scripts/merge_fingers.py``: widths, junction areas and
   perimeters add, every wiring capacitor is kept): 15 s a nanosecond.

Systematic spacing
   The phase bench without mismatch (``signoff sim signoff/luzrot.toml phase
   --samples 0``, schematic buffers, extracted tap, the cells of the sign-off
   run below) reads, against the 1.5 deg of the plan's split:

   ============ ========== ==========
   corner       range A    range B
   ============ ========== ==========
   tt           0.59 deg   0.38 deg
   ss_cold      0.51 deg   0.32 deg
   ss_hot       0.79 deg   1.13 deg
   ff_hot       0.58 deg   0.42 deg
   ============ ========== ==========

   With mismatch (8 seeds) the sign-off run reads at worst 1.96 and 1.42 deg
   at tt, 1.14 and 0.92 deg at ff_hot, 7.39 and 3.31 deg at ss_cold and 5.34
   and 4.23 deg at ss_hot (range A, range B), against 4 deg.

First shot of the reshot bench
   The reshot bench holds en for 18 ns before the minimum off time. At
   ss_cold in range B ready rises at 16.5 ns and the first release comes
   2.7 ns later, so the first shot's record holds only one whole period and
   its figures print as nan. Only the second shot is judged there
   (t_ready2_ns); the top bench judges the first shot.

Run times of the sign-off run
   Three clean-clone runs of ``bash .ci/run`` with an empty HOME on 8 cores
   gave, as the sum of the run folders' times (deck written to last file
   written, one thread a run, eight runs sharing the cores): 129
   core-minutes (commit 32262a4, 21.7 minutes), 155 on the same benches
   35 minutes later (26.8 minutes), and 173 with shorter phase and start-up
   records (29.0 minutes). The same top deck at tt in range A took 453 to
   577 s with eight runs at a time and 394 s with two, so the sum moves by
   a fifth or more with the load. Two cuts of simulated time that measured
   nothing followed: the phase bench in range A ends at 3.5 ns instead of
   4 ns (the line settles within 1.1 ns; 0.50, 0.79 and 0.59 deg without
   mismatch at ss_cold, ss_hot and tt, as at 4 ns) and the start-up bench in
   range B at 12 ns instead of 14 ns (the same figures at tt, ss_cold and
   ss_hot). The top bench now ends at ph7's fourteenth rising edge after
   release (ngspice's autostop on one .meas), seven periods or more after
   it, or at en + 27 ns if that comes first; at tt its figures are the same
   to 0.04% and range A takes 275 s instead of 394 s two at a time. Its
   record is written as simulated, because linearize extends a record that
   ends early out to the analysis's stop time.

   The last run (commit 4545f0a, 23.6 minutes, 132 minutes of user time):

   ============================== ====== ================ ===========
   bench                          runs   one run          sum
   ============================== ====== ================ ===========
   top                            8      3.2 to 4.9 min   32.0 min
   reshot                         2      7.4 to 8.4 min   15.8 min
   startup                        8      68 to 86 s       9.9 min
   phase                          64     35 to 71 s       54.4 min
   direction                      4      23 to 31 s       1.7 min
   cmp                            4      9 to 10 s        0.6 min
   off                            1      4.1 min          4.1 min
   tap (rtwo_tap.toml)            8      1 s              0.1 min
   fault_bank_half (startup)      4      82 to 88 s       5.7 min
   fault_kick_reversed (startup)  8      71 to 86 s       10.3 min
   ============================== ====== ================ ===========

   The sum is 134.6 core-minutes, against 150, measured with eight runs at a
   time; no run was made on a two-core machine.

Third release
-------------

The model
~~~~~~~~~

``luzrot/model.py`` holds the equations and ``benches/model/run_model.py``
the block simulations that feed them, all at the corner that the sign-off
command gives it. The frequency is f = 1/(2 sqrt(Lt Ct)), with Lt and Clt
from the line model's sections and Ct = Clt plus half of the sixteen tap
nodes' loads. Each node's load is the tap with its bank, the phase buffer's
input and, at tap 0, the detector, each taken as the fundamental of its
current under an odd-mode sine at the amplitude where the tap's large-signal
conductance cancels the line loss.

Small-signal loads put the model 6% high
   With the tap's capacitance from an AC analysis at its trip point (the
   first attempt, as planned), Ct came to 4.42 pF at tt in range A and the
   model gave 2.01 GHz against the start-up bench's 1.892 GHz. At the ring's
   swing (0.96 V a conductor at tt) the tap's fundamental capacitance is 308
   fF against 286 fF at the trip point, which leaves 3.4%. The loads are now
   taken from a large-signal sweep of five amplitudes (``loads.sp``).

Square waves run slower than the equation
   The rest of the gap is the waveform. The line at tap 0 carries a third
   harmonic of 31% of the fundamental (top bench at tt in range A), and on
   a line loaded at eight points the harmonics travel slower than the
   fundamental. In a ring of the line model with linear 308.6 fF loads and
   a tanh pair at each tap, the frequency was 1.927 GHz whatever the pair's
   strength (3, 8 and 30 mS), against 1.993 GHz from the equation and
   1.998 GHz from an AC analysis of the same loaded line. A sine drive with
   a third harmonic of 0.1 to 0.31 moved the tap's fundamental capacitance
   by less than 1.5%, so the loads are not the cause. The model therefore
   runs that reduced ring (``ring_lumped.sp``: the line model, the node
   loads as capacitors, a limiting pair a tap) and prints its ratio to the
   equation as edge_factor, 0.955 to 0.98.

Block runs six times slower outside the sign-off command
   The first block runs took 2 to 3 times longer than the same decks under
   ``signoff sim``: the model bench's ngspice runs started without the
   sign-off command's ``.spiceinit``, and ``set num_threads=1`` in a control
   block comes too late to stop the OpenMP threads. Each block folder now
   gets a ``.spiceinit`` with one thread. The start-up deck went from 148 s
   to 59 s.

Travelling-wave start without the bank's bottom plates
   A first reduced ring started from a travelling wave but left the bank
   bottom plates at zero, and its frequency crept up for 10 ns as they
   charged through the bias resistors. The transistor ring (``ring.sp``,
   the start-up bench's circuit) takes the phase bench's initial conditions,
   bottom plates included, and measures its last two periods at 3 ns
   (range A) and 4 ns (range B).

Kit flops and sense drivers in the block runs
   The phase buffers' block with the kit's flop on every output and the
   sense drivers of ph0, ph2 and ph4 took 50 to 64 s a range. The model's
   buffer blocks load each output with 22 fF instead (20 fF of wire and the
   flop's clock pin). In the first load sweep at tt the sense buffer's
   input capacitance and delay were within 0.1% and 0.01 ps of the plain
   buffer's, so the plain buffer stands for both.

Reduced ring started from rest
   The reduced ring first ignored its travelling-wave start and grew from
   numerical noise for 3 ns, so it gave fewer than three periods: the line
   model's own ``.param line_ic_amp=0`` came after the runner's value, and
   the last definition wins. The deck now sets the start after including the
   line model, from parameters of its own.

Phase buffers pulsed before ready
   The first phase-buffer block held pwr_on high from time zero, so the
   release flops were never cleared and ph9 pulsed before ready. As in the
   buffer's own mismatch bench, pwr_on now rises after 0.1 period and vsw
   ramps up after it.

One picosecond steps in the buffer blocks
   ``tran 1p`` with no step limit caps the step at 1 ps, and the sixteen
   buffers took 83 s a range at tt (without the sense drivers and kit
   flops). With a 2 ps limit they took 26 s (range A) and 40 s (range B) at
   ss_hot, in a run beside one other.

Start-up time is the sum of the sequencer's wait for the sampling edge
(3.7 ns, as the top bench places en), the control block from the edge to
the end of the last kick pulse (``wake.sp``: the control with its wires and
the eight taps on the line's capacitance), the growth from the kick's seed
to the detector's threshold with tau = 2 Ct / (Gneg - Gloss), the detector
and comparator after a step of swing (``detect.sp``), the direction check
(``direction.sp``) and the release of the last phase (``phases.sp``). The
seed is the kick's charge (``kick.sp``) in the forward wave's fundamental,
2Q/Ct. Spacing is the largest systematic step from the node loads and the
crossing plus 3 sqrt(2) sigma of the buffers' delay, with sigma from the
sixteen buffers of ``phases.sp`` with the kit's mismatch (the run's fixed
seed). Phase noise is Leeson's relation at 1 MHz in range A with Q = 8, the
line's signal power a^2 G and the pair's odd-mode noise current from
``.noise`` of the tap at its trip point (KLU off), with its noise at 1 MHz
over its white noise for the flicker term. It is an estimate: ngspice has no
periodic noise analysis, and the trip point is not the pair's large-signal
operating point.

Sequencer
~~~~~~~~~

Reset from time zero in co-simulation
   With rst_n low from t = 0, d_cosim gave Icarus no falling edge, so the
   sequencer was never reset; the case default put it in HOLD at the first
   clk edge, one edge late (en seen at 22.05 instead of 18.05 ns, sequencer
   alone through d_cosim). The top bench now starts rst_n high and pulls it
   low before the first clk edge; after the four-cycle hold-off that
   follows a reset, en rises at 14.3 ns. The top run at tt in range A gave
   the same figures as before (11.38 ns to ready in order, 19.88 mW) and
   took 240 s with another run beside it.

Missing resets hidden by the case default
   The first reset test ran clk edges before asserting rst_n; at those edges
   the unknown state took the case default, which clears the outputs, so a
   copy without fault's reset still read unknown_outputs = 0. The test now
   asserts rst_n before the first edge: copies without the reset of fault,
   valid or range read 348, 20 and 16.

Macro model read the wrong attempt
   The bench's macro model started each ready in a forked task whose
   arguments were read after the attempt count had moved on, so the first
   attempt used the second one's delay (12 instead of 61 ns) and the case
   past the deadline never reached it; an edge-count check caught it. Each
   event is now scheduled with an intra-assignment delay and carries its
   epoch, which a later pwr_on edge voids.

Retry off time
   The first cut kept pwr_on low for five cycles between the two kicks. The
   sequencer now powers down for exactly four cycles and kicks on the fifth
   edge; the bench checks the count.

Sequencer flow
~~~~~~~~~~~~~~

Clock gate without supplies
   With set_dont_touch on clock_gate from the floorplan on, the grid
   stage's global_connect skipped it (ODB-0383), and its VPWR, VGND, VPB
   and VNB stayed unconnected in the database. The gate is now let go for
   the grid stage and held again after it, and the flow script fails on
   any cell with an unconnected supply pin.

Delay cells as port buffers
   buffer_ports put clkdlybuf4s15_1 on all nine ports, 0.3 to 0.65 ns each
   at the slow corner. The flow now names buf_2 for them.

OpenSTA crash on the fanout count
   The fanout violation count crashed sta when no fanout limit was set,
   and the kit's Liberty sets none. The SDC sets a fanout limit of 10, and
   the script counts violators from the check report, whose slew,
   capacitance and fanout sections must all be there.

Hold misses after the tree
   With the port budgets referred to the tree, 11 endpoints missed hold by
   up to 84 ps at the fast corner, most of them rst_n's removal checks.
   The SDC is read again after the tree is built and repaired at the slow
   and fast corners, with 0.1 ns of hold margin; a delay cell now sits on
   rst_n.

Setup margin
   With no setup margin, the slow corner kept 86 ps on the timer path into
   the state register of the first cut with the timeout. With 0.1 ns of
   setup margin it kept 170 ps, and 337 ps on the final RTL.

Parallel make broke the flow
   With the flow built beside the netlists under ``make -j4``, ORFS's own
   make took the parent's job server and stopped on a floorplan file that
   another step had not written yet. The flow script now clears MAKEFLAGS
   and runs ORFS with ``-j1``.

In the sign-off run of commit ddfe263 the flow bench took 95 s on one core:
no routing DRC, antenna or electrical violations, setup slack 0.337 ns
(slow corner), hold slack 0.174 ns (fast corner), with the 5% derate. Its
timing uses the flow's own nominal extraction at both corners, not the
maximum RC at the slow corner and the minimum at the fast one.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

From the sign-off run of commit ddfe263 (clean clone, ``bash .ci/run``).
"ring" is the model bench's own transistor run of the start-up bench's
circuit, which freq_err_pct compares with; "top" is the top bench (en to
ready in rotation order) and "phase" the worst of the phase bench's eight
mismatch samples, both schematic with the extracted tap. The model's spacing
is a 3-sigma figure, so it should lie above the worst of eight samples
wherever the buffers' mismatch dominates.

======= ===== ========= ======== ======= ======= ================= ====== ================= =========
corner  range model GHz ring GHz top GHz error % start-up model ns top ns spacing model deg phase deg
======= ===== ========= ======== ======= ======= ================= ====== ================= =========
tt      A     1.925     1.885    1.892   2.14    10.9              11.4   3.07              1.96
tt      B     1.368     1.377    1.377   0.66    12.4              12.5   2.17              1.42
ss_cold A     1.948     1.923    1.933   1.32    15.0              15.1   12.60             7.39
ss_cold B     1.338     1.354    1.354   1.21    16.9              16.5   4.06              3.31
ss_hot  A     1.901     1.881    1.887   1.06    13.3              13.2   11.03             5.34
ss_hot  B     1.314     1.324    1.323   0.77    21.8              20.2   3.54              4.23
ff_hot  A     1.912     1.870    1.876   2.26    10.2              11.0   2.00              1.14
ff_hot  B     1.404     1.412    1.412   0.58    11.4              11.2   1.57              0.92
======= ===== ========= ======== ======= ======= ================= ====== ================= =========

The model runs 1.1 to 2.3% fast in range A and 0.6 to 1.2% slow in range B;
its ring stops at 3 ns (A) and 4 ns (B), 0.3% below the start-up bench's
settled frequency. Start-up agrees within 0.8 ns except at ss_hot in range
B, where the model is 1.6 ns late: there the detector needs 6.4 ns after a
step to the ring's small swing (0.45 V a conductor), while in the ring the
swing keeps growing past the threshold. The model's systematic spacing is at
most 0.49 deg, from the node loads and the crossing; the phase bench without
mismatch gave up to 1.13 deg at ss_hot in range B, so the model misses part
of the systematic error there (the pairs' own asymmetry is not in it), and
its 3.54 deg lies under the bench's 4.23. Its buffer sigma, 0.53 to 4.07 ps,
agrees with the mismatch bench of the buffer (``benches/blocks/buf_mm.sp``).
Phase noise at 1 MHz in range A: -121.2 dBc/Hz at tt, -120.0 to -124.5 over
the corners (noise factor 6.6 to 11.9, signal power 4.5 to 9.1 mW, the
pair's noise at 1 MHz 2.1 to 5.3 times its white noise). There is no
transistor figure to compare it with.

Run times of the third release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone run with the model and the flow (commit 264bd32)
passed but took 32.5 minutes on 8 cores and 154 core-minutes: the flow ran
alone for 2 minutes in the build, and the two second-shot runs (7 minutes
each) started last, 824 s into the 1250 s of the benches, because the
sign-off command starts runs in the order of the rows. The second-shot row
now comes first among the project's rows and the flow builds beside the
netlists and the layout. The run of commit ddfe263: 23.7 minutes on 8 cores,
137.3 core-minutes (benches 964 s, faults 332 s, eight runs sharing the
cores).

============================== ====== ================ ===========
bench                          runs   one run          sum
============================== ====== ================ ===========
top                            8      3.6 to 5.1 min   34.2 min
reshot                         2      6.2 to 6.7 min   13.0 min
startup                        8      53 to 68 s       8.0 min
phase                          64     26 to 47 s       39.6 min
direction                      4      18 to 20 s       1.3 min
cmp                            4      9 s              0.6 min
off                            1      4.4 min          4.4 min
model                          4      176 to 182 s     12.0 min
seq                            1      0.3 s            0.0 min
flow                           1      95 s             1.6 min
tap (rtwo_tap.toml)            8      1 s              0.1 min
fault_bank_half (startup)      4      57 to 63 s       4.0 min
fault_bank_half_model (model)  4      161 to 169 s     11.0 min
fault_kick_reversed (startup)  8      47 to 64 s       7.6 min
fault_valid_early (seq)        1      0.3 s            0.0 min
============================== ====== ================ ===========

The sum, 137.3 core-minutes against 180, leaves out the build (about 2
minutes, the flow's 1.6 minutes on one core the longest part) and the
pytest cases (10 s). No run was made on a two-core machine; earlier runs
showed the sum moving by a fifth with the load.


Fourth release: range A's ring power
------------------------------------

The CCIP in two halves
   The tap's margin over the line loss was 3.66 to 8.21 in range A against
   1.5 (tap bench, extracted), so range A's ring drive was idle reserve
   (Luzrot architecture, "Budgets"). The CCIP is now two halves. The
   always-on half (PMOS 16.4, NMOS 11 um, L 0.35, four fingers each) sits on
   vsw and vssa as before. The range-B half (19 and 12.8 um) has its own hvt
   header MHB (80 um, from vsw, so pwr_b still gates it) and footer MFB
   (48 um), on only while bank_on is high; MHB's gate comes from a local
   inverter on vdda (MPIB, MNIB). Range B runs both halves, range A the
   always-on one. The switched-off half keeps its capacitance on lp and ln,
   so range A's frequency barely moves, where a CCIP of half the width alone
   ran 14% faster (design review, "Review of the third release", U8).

   Figures, all at tt unless named, from ``signoff sim`` runs; "extracted"
   is the drawn tap of this change against the drawn tap before it (the
   same other cells), "schematic" the xschem netlists:

   =================================== ============ ============
   figure                              before       after
   =================================== ============ ============
   tap margin, range A (extracted)     3.66 - 8.21  1.87 - 4.20
   tap margin, range B (extracted)     1.55 - 3.83  1.68 - 4.10
   power_mw, top bench, A (extracted)  20.63 mW     18.34 mW
   wake_mw, top bench, A (extracted)   27.65 mW     24.05 mW
   t_ready_ns, top bench, A (extr.)    17.18 ns     17.79 ns
   freq_ghz, top bench, A (extracted)  1.884 GHz    1.874 GHz
   t_ready_ns, top, A ss_hot (extr.)   22.03 ns     23.97 ns
   power_mw, top, A ss_hot (extr.)     18.01 mW     14.93 mW
   vdda, start-up copy, A (extracted)  16.52 mW     14.36 mW
   vdda, start-up copy, A (schematic)  15.86 mW     13.76 mW
   vdda, start-up copy, B (extracted)  26.39 mW     26.69 mW
   freq, start-up copy, A (extracted)  1.892 GHz    1.879 GHz
   freq, start-up copy, A (schematic)  1.969 GHz    1.967 GHz
   freq, start-up copy, B (extracted)  1.379 GHz    1.364 GHz
   freq, start-up, A ss_hot (extr.)    1.885 GHz    1.905 GHz
   freq, start-up, A ff_hot (extr.)    1.876 GHz    1.856 GHz
   freq, start-up, B ss_hot (extr.)    1.322 GHz    1.309 GHz
   freq, start-up, B ff_hot (extr.)    1.414 GHz    1.395 GHz
   swing, A tt (extracted)             1.990 V      1.638 V
   swing, A ss_cold (extracted)        1.747 V      1.485 V
   swing, A ss_hot (extracted)         1.534 V      1.087 V
   swing, A ff_hot (extracted)         2.119 V      1.677 V
   swing, B tt (extracted)             1.478 V      1.477 V
   swing, B ss_hot (extracted)         0.919 V      0.947 V
   off current, ff_hot (extracted)     50.66 uA     50.66 uA
   =================================== ============ ============

   The tap margins are the eight corners of the tap bench
   (``signoff run signoff/rtwo_tap.toml``), the worst in each range at
   ss_hot. Top and off are the project's benches at one corner each (top
   at tt in range A, off at ff_hot). "Start-up copy" is a copy of
   ``benches/startup.sp`` that stops at 14 ns and averages vdda's current
   over 8 to 11 and 11 to 14 ns (the two agree within 0.1% at tt), with the
   phase gates closed and the sense drivers off; "start-up" is the
   project's bench. The swing is the peak of lp0 - ln0 over the last 2 ns
   of either. In range A at tt lp0 now swings from 0.03 to 1.67 V instead
   of -0.08 to 1.91 V, at ss_cold from 0.03 to 1.52 V instead of -0.05 to
   1.70 V. Range A's smallest swing, at ss_hot, stays above range B's at
   ss_hot, the smallest of the macro. The frequencies stay inside their
   windows (1.8 to 2.2 and 1.25 to 1.55 GHz) and move by at most 1.3%;
   see the wiring note below for why they fall. The cost is range A's
   wake-up at the slow corners: at ss_hot the ring grows more slowly on its
   smaller excess of conductance, amp and the internal open come 1.6 ns
   later (t_open_ns 15.56 against 13.97 ns), and ready_a keeps 1.03 ns of
   its 25 ns instead of 2.97 ns. At ss_cold in range A the top bench gave no
   ready in its record with either tap (pwr_on rose 12.8 ns after en), so
   that corner's wake-up was not compared.

Idle levels of the range-B half's sources
   In range A MHB and MFB are off, and vsb and vnb are held by the pair
   itself: the PMOS pair conducts until vsb sits a threshold above the
   line's common mode, the NMOS pair until vnb sits a threshold below it.
   Before the kick (start-up copy, tap 3, extracted) vsb is 1.07 V and vnb
   0.36 V at tt (1.11 and 0.25 V at ss_cold); while the ring runs they ride
   on the line's peaks, vsb 1.37 to 1.58 V and vnb 0.04 to 0.37 V; with
   pwr_on low both sit at vssa (at most 0.06 V). No gate hangs on either
   node. Weak keepers (W 0.42, L 4 um) from vsw to vsb and from vnb to vssa
   were tried on the schematic: 13.78 against 13.76 mW and the same
   frequency, swing and levels within 60 mV, so they were not kept.

Range B's margin with the first split
   With the range-B half at 18/12 um on a 60 um header and a 40 um footer
   (a half of the CCIP before, plus 9%) range B's margin at ss_hot was 1.54
   on the schematic: the header's and footer's drops take the half's
   overdrive. With ideal header and footer it was 1.60. At 19/12.8 um on
   80 and 48 um it is 1.61 on the schematic and 1.68 extracted (tap bench,
   ss_hot), above the 1.55 that the tap had before.

Resistor ends shorted to the supply bus
   LVS first found lp and ln shorted to vsw. The always-on PMOS strip,
   shorter than the old single strip, put its vsw bus (m2) at y 49.78, and
   the m2 pads of the bias resistors' upper ends sit at ym4 = 49.7. The
   strip now sits 1.8 um above the NMOS strip instead of 1.11, with its bus
   at 50.48.

Gate contacts of the range-B header and footer
   With topc 0 the kit's generator still drew gate contacts on both sides
   for L = 0.15 um: it forces alternating contacts when the gate is shorter
   than its all-contact minimum. Half the fingers were left unconnected and
   their contact metal failed m1 minimum area. Both devices now have a gate
   bar on each side, as the main header has.

The 1 um inverter's buses
   Mirroring the equaliser's inverter (4 um) put the 1 um PMOS's via pad
   within 0.14 um of its gate bar (m1) and its two buses within 0.14 um of
   each other (m2). The buses now sit 0.2 above and 0.35 below the middle,
   0.26 um tall.

Wiring capacitance of the taller cell
   Six rows on lp and ln instead of two make the cell 42 x 92 um and the
   spines longer. The first drawing had 37.3 fF of wiring on lp and lp had
   3.5 fF to vdda against 0.9 fF on ln, because the met4 lines to the pads
   ran beside the vdda rail now that it reaches the inverter. lp and ln now
   go up on met4 over their spines and out along the top edge: 33.7 fF on
   lp and 32.9 fF on ln, against 25.2 fF before this change. That and the
   range-B half's 7% more width are why range A runs 0.5 to 0.7% slower at tt
   and range B 1.1% slower (top bench and start-up copy, extracted); at
   ss_hot range A runs 1.1% faster, its smaller swing loading the line less.

Phase bench start in range A
   The phase bench starts range A from a travelling wave of 0.9 V per
   conductor, range A's swing before this change, and leaves vsb and vnb
   at 0 V. With the always-on half alone at ss_hot (about 0.54 V per
   conductor at lp0 in the start-up bench) the steps still moved by 0.122
   deg across its last three periods at 3.5 ns, against 0.1 deg, and the
   post refused the run (``signoff sim`` of the phase bench without
   mismatch, extracted tap). A scratch copy starting at 0.75 V with vsb and
   vnb at their running levels moved 0.131 deg, one at 0.55 V 0.334 deg:
   at 3.5 ns lp0's peak was still falling (1.43, 1.32 and 1.27 V at 0.5,
   1.5 and 3 ns from 0.75 V), because range A's amplitude now settles on a
   smaller excess of the pair's conductance over the line loss. The bench
   itself is not changed here: its range-A start and its stop time belong
   with the phase measurement.

The tap's gm bench
   ``benches/blocks/tap_gm.sp`` had lost step with the cell (no eq port) and
   its free copy, lp and ln apart with the loss resistor between them,
   latched in the operating point at ss_cold in both ranges and at tt in
   range B (1.3 V between lp and ln), so its driven copy sat at a wrong
   common mode. Its free copy now has lp and ln joined, as the tap bench's,
   and it counts the range-B half in range B. Per inverter at the trip
   point (schematic): range B 5.43 mS at ss_hot and 5.82 mS at ss_cold,
   against 5 mS; range A, the always-on half alone, 2.61 and 2.82 mS, with
   the tap's margin there 1.71 and 2.81 by this bench's count.
Phase buffer at the slow corners, fourth release
------------------------------------------------

All figures here are from the schematic of ``rtwo_buf`` (the tap is not in
these benches), range A. ``buf_mm`` is ``benches/blocks/buf_mm.sp`` with a
header of the kit's ``_mm`` section for the corner and ``.option seed=N``;
its sigma is one seed over sixteen buffers, and "pooled" is the root mean
square of the per-seed sigmas.

Where the sigma at ss_cold came from
   The third release's cell gave 0.76 ps at tt and 4.64 ps at ss_cold
   (``buf_mm``, seed 1), six times more. Two causes were traced, each about
   half of the variance. The trace puts a 10 mV source in series with the
   gate of each device of the phase path of one copy (weaker by 10 mV, NMOS
   gate lower, PMOS gate higher), fourteen copies on one 1.93 GHz sine with
   no mismatch, and multiplies each delay shift by that device's threshold
   spread. The spread is the kit's own: sigma(I)/gm of 80 devices of each
   kind at 0.8 vdd gate drive and vdd/2 drain, at ss_cold, gives 9.1 mV um
   for the standard NMOS at L 0.15, 5.4 at L 0.5, 5.8 for the standard PMOS
   at L 0.15, 9.5 for the low-threshold PMOS at L 0.35 and 5.8 for the
   low-threshold NMOS at L 0.15. The current spread, which is what moves an
   edge, is another matter: at 1 um, ss_cold and 0.6 vdd of gate drive the
   standard PMOS spreads its current by 20 %, the low-threshold one at L 0.35
   by 6 %; at tt they give 5.4 and 3.0 %. This sum estimated 3.40 ps at
   ss_cold and 1.05 ps at tt, against 4.64 and 0.76 ps from ``buf_mm``.

   First, the untimed edges did not settle. The output was low for only
   159 ps of the 518 ps period and reached 55 mV at best, g was high for
   190 ps, so the previous edge's end set where the next timed edge began.
   MNO (1.0 um) gave 1.90 ps of the sigma at ss_cold, MPG1 (1.2 um) 1.24 ps,
   MN2 (1.4 um) 0.68 ps and MP1 0.41 ps; at tt each gave under 0.12 ps.
   Second, the timed edges: MP2 1.42 ps, MPO 1.36 ps, MNG1 1.13 ps and MN1
   0.78 ps, the two standard PMOS near their 1 V threshold at 1.62 V the
   largest.

Attempt 1: settle the untimed edges, low-threshold devices on the timed ones
   MN2 2.0, MPG1 1.6 um at L 0.35 low-threshold, MNO 2.0; MP2 and MPO
   low-threshold at L 0.35, 4.0 um; MNG1 low-threshold. ``buf_mm`` seed 1:
   1.54 ps at ss_cold, 0.78 ps at tt; the untimed devices' share fell to
   0.2 to 0.46 ps each. The sixteen buffers took 7.91 mW at tt (5.75 mW
   before), because a low-threshold PMOS at L 0.35 carries 2.3 times the
   gate of a standard one at L 0.15 for the same width.

Attempt 2: the same with less gate
   MP2 2.4 and MPO 3.0 um low-threshold at L 0.35, MPG1 2.0 um standard,
   MNO 1.6, MN2 1.8 um. ``buf_mm`` seed 1: 1.49 ps at ss_cold, 0.71 ps at
   tt, 6.79 mW at tt. Its low-threshold MPO leaks with the gate closed:
   ``benches/blocks/buf_off.sp`` at ff_hot gave 4.88 against 2.90 uA a
   buffer, 32 uA more for the macro against 60 uA in all (39.8 measured). A
   standard header in series with it (6 um, gate en2b) cut the leak to 2.38
   uA but slowed the timed edge: MPO's share rose from 0.91 to 1.21 ps.
   Trimming MPG1 to 1.6 and MNO to 1.4 um saved 0.17 mW and brought back
   0.41 and 0.31 ps from the untimed edges. A smaller flop clock gate (MPC1
   0.84, MNC1 0.6 um, to save load on n2) left every gate closed at ss_cold:
   the flop clock gate stays as it is.

Attempt 3: three timed stages from the other conductor
   The input from the other conductor, stage two dropped: in, n1 (MP1
   timed), n2 (MN2 timed, low-threshold), then the gate and output as one
   NOR of n2 and en2b (MPO timed, 5 um low-threshold, under a static 8 um
   standard PMOS); the mid inverter and the flop clock on n1, which is in
   phase with out; a second isolation device on n1. The estimate at ss_cold
   was 1.76 ps and ``buf_mm`` seed 1 at tt 1.13 ps, both worse, at 6.37 mW.
   The first stage's timed edge becomes the low-threshold MP1's, whose
   threshold spread (9.6 mV at 2.8 x 0.35 um) is twice MN1's and which now
   drives the whole n2-side load: it alone gave 1.37 ps. The input
   capacitance is already 14.96 fF of the 15 fF allowed (``buf.sp``'s first
   part at tt), so the first stage cannot grow. The connection in the core
   was not changed.

Chosen cut
   Attempt 2 with a standard MPO of 4.2 um in two fingers and MP2 2.8 um:
   the estimate at ss_cold is 1.52 ps (MPO 0.93, MP2 0.80, MNG1 0.63, MN1
   0.61, every untimed device at most 0.12 ps); the output is low for 207 ps
   and reaches ground. The sixteen buffers take 6.66 mW at tt (``buf_mm``'s
   power part), the input 14.60 fF at tt and 12.61 fF at ss_cold, the off
   current 3.11 uA a buffer at ff_hot (``buf_off.sp``, 2.90 before). With
   the stronger opened driver (MPOD 16 um) now in the cell it is 4.87 uA,
   against 4.66 uA for the same cell with the third release's phase path;
   the release bench at ss_cold gives the same figures as before.

   ``buf_mm`` at ss_cold, seeds 1 to 4: 1.16, 2.02, 1.56 and 1.88 ps, 1.69 ps
   pooled, against the 1.0 ps budget and 4.64 ps (seed 1) before. The
   estimate from the trace (1.52 ps) reads about a tenth low, as it did for
   attempt 1 (1.43 against 1.54 ps).

Spacing at ss_cold in range A with the chosen cut
   ``signoff sim signoff/luzrot.toml phase --corner ss_cold --at range_b=0
   --samples 8`` could not measure: each of the eight runs stopped at "no
   steady trip point of the TDC input": the trip replica still moved by
   29.5 mV peak to peak from 0.5 to 1 ns in sample 1, where the deck allows
   1 mV, and by 0.6 to 3.1 mV from 2.5 to 3 ns in the eight samples. A scratch copy of each run's deck, the replica read from
   2.5 to 3 ns and allowed 5 mV (1 mV at the edge is about 0.1 ps), with
   ``benches/phase_post.py`` at 1.62 V, gave spacing_err_deg 1.69, 2.47,
   3.04, 3.18, 1.96, 2.60, 2.59 and 3.47 deg (worst 3.47 against 4), drift
   at most 0.015 deg. The same scratch runs with the third release's buffer
   gave 6.04, 4.33, 4.22, 5.11, 5.58 and 9.38 deg; its samples 1 and 7
   still had more than 5 mV on the replica. A change of the buffer's device
   count moves every later mismatch draw, so the two sets are not the same
   draws. These are schematic buffers with the extracted tap.

Release, tt and the budget left open
   ``benches/blocks/release.sp`` with ``release_post.py`` (the chosen cut,
   no mismatch): no runt pulse, no edge before ready and no sub-trip pulse
   at tt, ss_cold, ss_hot and ff_hot in range A and at ss_hot in range B;
   the first pulse is at least 54.8 % of a period wide at the trip point.
   Its rising edge comes at most 12.9 ps after the steady edge at ss_cold
   (21.7 ps with the third release's buffer), 5.8 ps at ss_hot, under 1 ps
   elsewhere. The bench had to measure its own trip point first: its post
   script called the phase helpers' supply reader without the run's folder.
   ``buf_mm`` at tt, seeds 1 and 2: 0.59 and 1.16 ps, 0.92 ps pooled, and
   6.66 mW for the sixteen buffers (1.855 GHz).

   The 1.0 ps a phase at ss_cold is not met: 1.69 ps pooled. What is left is
   the timed edges' own spread. The first stage's share (MN1 0.61 ps, its
   threshold against the line's slope) cannot shrink without a larger first
   stage, and the input is at 14.6 of its 15 fF. The other three timed
   devices give 0.93 (MPO), 0.80 (MP2) and 0.63 ps (MNG1); for 1.0 ps in all
   each must come to about 0.45 ps. A self-loaded stage's share falls about
   as its width to the power -0.5, so each needs three to four times its
   width: attempt 1, with twice the width on MP2 and MPO, gave 1.54 ps for
   2.2 mW more at tt, and MP2 3.2 with MPO 3.6 um low-threshold gave an
   estimate of 1.38 ps. The budget needs about 2 mW more in the buffers,
   which only the ring's idle margin in range A can give, or a larger line
   slope at the first stage. The spacing itself, which the budget was set
   to protect, came to 3.47 deg worst of eight at ss_cold in range A in the
   scratch phase runs above, under 4 deg.

   ss_hot in range A, the same way (``signoff sim`` with eight samples, six
   of which stopped at the trip check with 9 to 19 mV on the replica from
   0.5 to 1 ns; then the scratch copies with the replica read from 2.5 to
   3 ns, where it moved by at most 0.64 mV): spacing_err_deg 1.21, 2.03,
   2.51, 2.51, 2.22, 2.30, 2.38 and 2.33 deg, worst 2.51 against 5.34 deg in
   the third release; drift at most 0.038 deg.

   ss_hot in range B was not measured. ``signoff sim`` stopped all eight
   runs at the trip check (0.07 to 19 mV on the replica from 0.5 to 1 ns).
   In the scratch copies (replica read from 4 to 4.5 ns) ``phase_post.py``
   then refused every run: the steps still move by 0.54 to 0.64 deg across
   the last three periods of the 5 ns record. Sample 1 with the third
   release's buffer moved by 0.60 deg too, so the record is too short for
   range B at ss_hot whichever buffer is used.
Fourth release: detector reference, bank plates, equaliser lead
===============================================================

Figures below are from ``signoff sim`` runs of this branch (schematic cells,
the extracted tap in the macro benches), named by bench, corner, range and
sample. None is from a sign-off run. Run times were taken with three other
workers' simulations on the same 8 cores.

Detector reference from the line's common mode
   The third release's reference was a divider, 2/3 of vsw less a follower's
   Vgs, so the amplitude threshold moved one for one with the CCIP trip point.
   The reference gate vr is now the average of lp0 and ln0 through two
   res_high_po of about 10 kohm, pulled toward vsw through a third of about
   25 kohm, so vr sits about 0.15 x (vsw - vcm) above the common mode; the
   replica followers copy it to ref. 52 uA in all at ss_hot
   (``benches/blocks/det.sp``, 16 samples), within 150 uA; 50 uS across the
   line, 0.2% of its loss.

Failure: reference behind the line at wake-up
   The first cut averaged through 40 kohm into 60 fF. In ``wake_mm`` at
   ss_hot in range B (nominal) the line charged to 0.76 V in 0.5 ns while vr
   followed in about 1 ns, and ref sat 0.10 V under det at the kick: amp rose
   1.5 ns after pwr_on on a line with no swing, and open came from the
   direction check alone (7.7 ns). The capacitor is gone and the resistors
   are four times smaller: ref is 80 mV above det at the kick (same run;
   open at 10.7 ns). The 2f ripple of lp0 + ln0 reaches det and the replica
   alike. ``wake_mm`` now fails a run whose amp is high at the kick.

Failure: comparator waking high
   With ref held by 170 fF to vssa alone, the detector block bench (supply
   rising from 0 V, ss_hot, 16 samples) had one of its three detector and
   comparator pairs wake with amp high and hold it in 6 of 16 samples, with
   ref 75 to 100 mV above det; ``wake_mm`` at ss_hot in range B had amp high
   at the kick in 1 of 8 samples (sample 2 with the 33 um offset resistor,
   sample 3 with 25 um). 60 fF from ref to vsw now lifts ref at wake-up, and
   it settles onto the replica from above in about 2 ns: no sample of 16
   woke high (``det`` ss_hot, 16 samples, zero-swing margin ref - det 119 to
   148 mV).

Detector margin and offset: not met
   ``benches/blocks/det.sp`` ramps the amplitude at 1.4 GHz about 0.466 vdda
   (the top bench's lp0 at ss_hot in range B swings 0.295 to 1.213 V: 0.754 V
   common mode, 0.459 V amplitude) and reads the amplitude at which amp rises.
   At ss_hot, 16 samples, with the current cell: 0.114 to 0.409 V, mean
   0.301 V, sigma 90 mV. The margin at the smallest swing is 158 mV, 1.75
   sigma, against 3 sigma. The spread is the comparator's: at this input
   level (det and ref at 0.2 to 0.3 V) ``benches/blocks/cmp.sp`` at ss_hot with
   vref = 0.3 V, 8 samples, gave rising trips of +3 to +49 mV, falling trips
   of -60 to 0 mV and two samples with no loop inside +/-100 mV; its rows
   are judged at 0.55 V. The load and mirror devices at four times the area
   (scratch copy) cut the centre spread to about 13 mV sigma but took the
   delay to 1.1 to 1.5 ns against 0.7 ns and the hysteresis to 63 to 73 mV,
   and still left two samples of 8 without a loop: not kept. What is left
   to do: a comparator whose offset is small at 0.2 to 0.3 V, or a detector
   whose outputs sit where the comparator is good. The followers' settling
   (95% of a 0.85 V step) is 2.36 to 2.69 ns at ss_hot in this bench,
   against 2.5 ns; the follower and hold devices are those of the third
   release.

Wake-up with mismatch
   ``benches/wake_mm.sp`` is the start-up circuit (analog macro with its
   detector, comparator and direction check; the TDC inputs as 22 fF, since
   the phase gates stay closed until open) from pwr_on to open; it stops once
   open has risen. Range B at ss_hot, 8 samples, with the current
   detector: open 10.74, 11.50, 12.27, 12.26, 12.29, 12.26, 12.98 and
   11.52 ns after pwr_on (samples 1 to 8; samples 6 to 8 ran with the vsw
   discharge switch in rtwo_ctl, which acts only while pwr_on is low), all
   within 19 ns, amp low at the kick in each. Range A at
   ss_cold: open never rose in 19.5 ns in any of 8 samples (run of commit
   9a8d510). A nominal run there showed amp rising at 7.07 ns, the sense
   lines toggling from 9.2 ns, one good sample (q1 at 9.81 ns) and the
   direction check's sampling clock stopping after 10.43 ns while the sense
   lines kept toggling, so forward never set. The third release's divider
   reference fails the same way there (nominal run), so the detector is not
   its cause: it lies in the direction check or its sense path. One run
   takes 51 to 77 s at ss_hot in range B and 117 to 141 s at ss_cold in
   range A (to 19.5 ns without open); 16 runs are about 25 core-minutes.

Planted fault: the divider reference
   The third release's divider through ``wake_mm`` at ss_hot in range B:
   nominal, open at 15.25 ns (amp at 11.8 ns); with mismatch, sample 1
   never opened in 19.5 ns. It fails wake_mm_b and is kept as
   ``tests/faults/fault_ref_divider.patch``; its 8 reruns cost about 10
   core-minutes.

Bank plates at power-down
   bank_on fell with the header, so the plates, held at 0 V, followed the
   falling line below ground. The bank driver is now bank_on = range_b and
   (pwr_on or vup), vup from a weak-P, strong-N inverter on vsw on the
   always-on vdda (static CMOS, no floating node). ``benches/pdown.sp`` runs
   one range-B shot of the start-up circuit, drops kick and then pwr_on, and
   prints the lowest of bp and bn at taps 0 and 4 from pwr_on's fall to the
   end of the run, 10 ns or more after bank_on's fall.

Failure: vsw draining through leakage alone
   With the hold alone (71 ns runs, commit e063af0 with the earlier
   detector), bank_on was held 38.1 ns at tt (released at vsw = 0.537 V,
   plate_min_v -0.117 V), 39.5 ns at ss_hot (0.456 V, -0.055 V) and 11.7 ns
   at ff_hot (0.473 V, -0.125 V), and at ss_cold it was still held at 71 ns:
   vsw drained only through leakage, and the bench failed. An NMOS in
   rtwo_ctl now pulls vsw to vssa while pwr_on is low (gate pon_b, off
   before the header turns on), so vsw is also defined when off, and the
   bench is shorter. At 8/0.15 um it brought the line down so fast that
   the plates reached -0.209 V at ff_hot (bank_on held 5.95 ns), against
   -0.098 V at ss_cold, -0.082 V at ss_hot and -0.117 V at tt; at 2/0.15 um
   ff_hot gives -0.151 V (held 7.95 ns, released at vsw = 0.31 V). The old
   driver in the 71 ns bench at ss_hot: -0.188 V (released 1.7 ns after
   pwr_on, vsw at 1.58 V); the review measured -0.203 V in the reshot bench.
   The off bench at ff_hot with the 8 um switch: 50.7 uA against 60 (the
   2 um switch leaks less; not rerun).

   ======== ============= ============ ==============
   corner   plate_min_v   bank hold    vsw at release
   ======== ============= ============ ==============
   tt       -0.117 V      12.0 ns      0.206 V
   ss_cold  -0.097 V      19.8 ns      0.069 V
   ss_hot   -0.077 V      16.6 ns      0.201 V
   ff_hot   -0.151 V      7.95 ns      0.314 V
   ======== ============= ============ ==============

   Range B, ``pdown`` with the 2 um switch (schematic cells, extracted tap).
   tt, ss_hot and ff_hot ran to 41 ns (147 to 360 s a run with other
   workers' runs on the machine). At ss_cold bank_on had not fallen by
   31 ns, so the bench now runs to 51 ns; the ss_cold figure is from a
   51 ns run (about 3 minutes).

Equaliser lead
   The start-up bench prints eq_lead_ps, the least over the eight taps of
   the time from both halves off (eq below 0.25 vdda, the tap's eqb above
   0.75 vdda) to that tap's first kick. With the third release's driver at
   tt the kick at tap 0 came 55 ps before eq alone had reached 0.25 vdda
   (16.5 ps before, at tap 1). The kick path now starts from the
   equaliser's own node: two inverters on eq (1 um P and N, then 4/2 um)
   drive the start buffer, so no kick leaves before the release. A first
   try with a 0.42/0.5 um P put the kick 1.3 ns after the release at tt.
   Start-up bench, every corner and range (forward, pre-kick swing, lead):

   ======== ===== ======= =============== ============ ===========
   corner   range forward pre-kick swing  freq         eq_lead
   ======== ===== ======= =============== ============ ===========
   tt       A     1       0.18 %          1.892 GHz    444 ps
   tt       B     1       0.15 %          1.379 GHz    448 ps
   ss_cold  A     1       0.55 %          1.927 GHz    690 ps
   ss_cold  B     1       0.05 %          1.356 GHz    692 ps
   ss_hot   A     1       0.10 %          1.885 GHz    618 ps
   ss_hot   B     1       0.10 %          1.322 GHz    623 ps
   ff_hot   A     1       0.57 %          1.876 GHz    310 ps
   ff_hot   B     1       0.45 %          1.414 GHz    314 ps
   ======== ===== ======= =============== ============ ===========

   These runs took 72 to 141 s each (the bench saves the equaliser nodes of
   all eight taps now). They were made before the detector's 60 fF and
   25 um changes, which do not touch the start-up circuit's kick path.

Top bench with the new detector
   ``top`` at tt in range A, one run (commit e063af0): ready reached, t_ready
   17.2 ns, 16 phases in order, 1.884 GHz, prekick 0.21%; power 20.71 mW and
   wake power 28.0 mW, above their rows (the detector adds about 20 uA);
   edges_before_ready was not printed by the top post. 5.4 minutes.

Fourth release
--------------

Ready pin and the phase gates
   The ready pin now rises once all sixteen phase gates are open. The first
   cut opened the gate of ph15 on the AND of the other fifteen gates' opened
   outputs and drove the pin from ph15's own opened output. The top bench at
   tt in range A (schematic cells, extracted tap, commit baf75a6 with the
   sense lines gated) gave enable to ready 17.2 ns: open rose 10.7 ns after
   en, the first fifteen phases followed 1.5 to 2.0 ns later, ph15 3.4 ns
   after them and the pin 1.0 ns after ph15. Two causes: the opened and
   open15 drivers (4 um) took about 0.8 ns to drive their 3.2 mm lines
   (160 ohm, 0.48 pF), not the 0.2 ns their notes claimed, and the second
   pair of flops in ph15's gate added 1.5 to 2.5 periods. Fix: 16 um drivers;
   every gate opens on open; the ready logic takes the AND of all sixteen
   opened outputs into a flop clocked on ph15's falling edge, which comes on a
   line from a fourth sense driver beside ph15's buffer (rtwo_sense, enabled
   by the ready logic from open until ready). The pin then rises at most half
   a period, less the line's and the flop's delay, before ph15's next rising
   edge. A scratch copy of the start-up deck with open forced high at 8 ns
   (tt, range A) gave all gates open at 10.41 ns, ready at 11.18 ns and ph15's
   next edge at 11.28 ns. An intermediate cut enabled ph15's sense driver
   only once all gates were open: its enable line took 0.64 ns and the pin
   came 1.9 ns after the last gate; enabling it from open removed that.

Sense lines started by amp
   The sense drivers toward the direction check now toggle only while
   sense_en (amp and not yet forward) is high, so the first pulse of each
   line can be cut short and the check's first clock edge can come at any
   point of the period. The direction bench now also runs forward sets whose
   lines start through rtwo_sense from the check's own sense_en, at eight
   points of the period in range A and four in range B (row
   dir_forward_gated). Runs: all twelve raise ready at tt and at ss_hot
   (direction bench, schematic). A first fix counted amp two ph0 edges late
   through two more flops; the check without them accepted all twelve cases at
   tt (the clock path is shorter than the data path when all three lines
   start together), so it was not kept: it cost two periods of wake-up. At
   ss_hot the gated sets had not raised ready 3.9 ns after amp: the sense
   enable's 8 um driver left the 0.72 pF enable line about 1.5 ns late; it is
   now 24 um, with its predriver at 2 um. The gated sets were first driven by
   behavioural sources with a tanh gate: ngspice stopped on "timestep too
   small" inside the check and ran five times slower; the sets now use
   rtwo_sense itself.

The TDC input's trip point
   Each bench that reads phases measures the trip point of the kit flop's
   clock input in its own deck. The first cut was a sky130_fd_sc_hd__dfxtp_1
   whose clock is tied to the output of its own first clock inverter; it is
   now that inverter alone (see the clean-clone run of commit 481f7dc
   below). The top bench averages it from 0.5 to 1 ns after its operating
   point and the model's phase-buffer deck from 1.5 to 2.5 ns after its
   operating point, each failing if it moves by more than 1 mV; the phase
   bench, whose transient starts from initial values, reads it from an
   operating point of the whole deck solved before the transient. At tt it reads 0.80699 V, where the constant of the third
   release was 0.807 V. A slow ramp on the clock pin, read where the
   internal node crossed half the supply, gave 0.96 V rising and 0.63 V
   falling: the inverter lags the ramp, so ramps were not used.

The phase bench's window
   The window now starts at the first three-period window in which no
   adjacent step moves by more than 0.1 deg, and the post prints drift_deg
   and fails above 0.1 deg (row phase_drift). With the range-B half of the
   CCIP off in range A the ring's swing there at ss_hot fell to 0.54 V a
   conductor, and the run started at 0.9 V no longer settled within 3.5 ns
   (drift 0.159 deg at ss_hot in range A, 0.481 deg in range B at 6 ns, with
   mismatch). The steps settle by about half each period, so the start is now
   0.7 V a conductor in range A and 0.6 V in range B, and the records run
   4.8 ns and 8 ns (ss_hot without mismatch: drift 0.068 deg over a window
   from 2.27 ns in range A, 0.076 deg from 5.49 ns in range B).
   The trip replica of the phase bench starts from initial values, not from
   an operating point; read from 0.5 to 1 ns it still moved by up to 30 mV at
   ss_cold with mismatch and every run failed. It now starts near its trip
   point and is read from 1.5 to 2.5 ns (tt, eight samples: at most 0.16 mV
   of movement).

The sequencer's reset in the top bench
   With the sequencer as its routed netlist, the top bench at ss_cold raised
   pwr_on 12.8 ns after en instead of 4.4 ns. The bench pulsed rst_n low for
   0.7 ns; the flow's reset buffers took 0.8 ns at ss_cold, the pulse reached
   some flops too short, and the state machine came out of reset in an
   illegal state, whose default branch restarted the four-cycle hold-off.
   rst_n held low at the operating point left the operating point unsolved
   at tt; a 0.9 ns pulse gives pwr_on 4.7 to 4.8 ns after en at ss_cold and
   ss_hot (the sequencer alone in a scratch deck).

The power split
   A copy of the netlists with a 0 V source in each block's supply and in
   each buffer stage's (scripts/power_split.py) splits the supply power.
   Folded into the top bench it left the operating point unsolved at ss_cold
   (a scratch run without the sources solved it), so the split is a deck of
   its own, benches/power.sp, run by hand at tt in range A; it checks that
   the blocks add up to the bench's supply power.

Sense drivers at the slow corners
   At ss_hot in range A the sense lines reached only 1.16 V at the direction
   check and its clock pulses were runts, so forward was never confirmed and
   the top bench gave no ready (a scratch copy of benches/wake_mm.sp,
   nominal). The NAND's series pull-down (0.6 and 1.0 um against a 0.84 um
   pull-up) narrowed the line's high pulses; at 1.5 um each, with the input
   inverter at 1.2/0.6 um, the line swings to 1.52 V and open rises 9.45 ns
   after pwr_on. At ss_cold with mismatch the taper after the NAND still
   loses the narrow pulses in 5 of 8 seeds (row wake_mm_a, pending).

Drivers that sit off on vdda
   The 16 um opened drivers raised the off current by 1.8 uA a buffer at
   ff_hot (benches/blocks/buf_off.sp). They, the ready logic's enable driver
   and the ready pin driver are now hvt PMOS: the off bench at ff_hot gives
   43.6 uA against 60.

Wake-up power
   From pwr_on's rise to ready the macro takes 27.4 mW at tt in range A (top
   bench, row wake_power, 20 mW). The power split of that window shows where
   it goes (table below): the ring takes more than in steady rotation, since
   the line charges to its common mode and the CCIP conducts at its trip
   point until the kick, and the sixteen opened lines and the sense lines add
   their charge. The two levers tried were the sense lines gated from amp
   until forward (the third release's lines toggled from power-up) and the
   range-B half of the CCIP off in range A. What is left is mostly charge
   that one shot must move; the row stays open.

Where the power goes
   benches/power.sp at tt in range A (schematic cells, extracted tap, commit
   653eb92; run through `signoff sim` with the bench added to a scratch copy
   of the configuration, since it has no row), in mW. Steady: the last 2 ns
   of the shot, all gates open. Wake-up: from pwr_on's rise to ready. Each
   block's vsw current is counted at vdda, since the header feeds it; the
   ring's share is what the taps draw less what the other blocks take from
   vsw. The blocks add up to the bench's supply power.

   ======================================= ======== ========
   block                                   steady   wake-up
   ======================================= ======== ========
   ring (taps, CCIP, headers, banks)       11.75    15.25
   buffers, first stage (vsw)              1.53     1.22
   buffers, second stage (vsw)             1.56     0.94
   buffers, gate (vdda)                    1.14     0.18
   buffers, output into the TDC loads      2.52     0.44
   buffers, mid inverter (vsw)             0.15     0.10
   buffers, opened drivers                 0.00     2.71
   buffers, release logic                  0.00     0.53
   sense drivers (ph0, ph2, ph4, ph15)     0.06     3.11
   ready logic                             0.00     0.20
   detector                                0.13     0.15
   comparator                              0.11     0.21
   direction check                         0.00     1.08
   control                                 0.06     1.04
   sequencer (vccd)                        0.16     0.25
   sequencer's output buffers (vccd)       0.00     0.01
   total                                   19.17    27.44
   ======================================= ======== ========

   Power at tt in range A is 19.17 mW here and 19.25 mW in the top bench
   (row power, 20 mW; the release's target was 18 mW).

Sense drivers against the duty of their input
   The sense path is n2, the buffer's mid inverter, rtwo_sense's input
   inverter, its NAND with en and a taper of three into the 0.48 pF line. The
   duty of n2 moves with the corner and with mismatch, and a narrow pulse is
   lost in the taper, which leaves the line stuck and the direction check (or
   the ready flop, at ph15) without edges. Three sizings were run in scratch
   copies of benches/wake_mm.sp (ss_cold in range A, nominal and seed 1;
   ss_hot in range A, nominal):

   - NAND pull-down 0.6/1.0 um, pull-up 0.84 um, taper 2.5/1.0, 12/4.5,
     40/14 um (the first cut): the line reached 1.16 V at ss_hot, no open.
   - NAND pull-down 1.5/1.5 um, input inverter 1.2/0.6 um (commit 653eb92):
     open 9.45 ns after pwr_on at ss_hot nominal, but at ss_cold seed 1 the
     line of ph0 rose once and stayed high; in the top bench of a
     clean-clone run of 653eb92, stopped before its end, ready never rose at ss_cold and ss_hot in
     range A.
   - pull-down of the first taper stage at 2.0 um, pull-up of the NAND
     1.2 um, last stage's pull-down 20 um: open at ss_cold (nominal and seed
     1, 12.5 ns), none at ss_hot (line at 1.21 V). With the first stage's
     pull-up at 5 um and the second at 16/6 um: open at ss_hot, none at
     ss_cold.

   No single sizing of this chain held both slow corners. The sense path
   needs to pass both edges whatever the duty, for example a gate driven from
   n2 itself rather than through two more minimum inverters, or each line
   regenerated from its phase's rising edge; that is not yet done.

   A middle sizing (first taper stage 3.5/2.0 um, second 12/6 um, last
   40/20 um, NAND 1.2 um up and 1.5/1.5 um down) is in the cell now: in the
   scratch wake-up deck it opens at ss_cold nominal (12.5 ns) and in seed 2
   (13.0 ns) but not in seed 1, and at ss_hot nominal (10.0 ns after
   pwr_on). The top bench with it (signoff sim, this commit's cells) gives
   enable to ready 14.07 ns, 19.26 mW and sixteen phases in order at tt in
   range A, but still no ready in its record at ss_cold and ss_hot in range
   A; that is not yet traced (the ph15 sense line into the ready flop is the
   first suspect, since it shares the same taper).

   Cause found on rereading the change against the third release: there
   the sense NAND sat on n2 itself, with the same taper, and held every
   corner. Splitting the sense driver out of the buffer put two minimum
   inverters in front of it (the buffer's mid inverter and rtwo_sense's
   input inverter), and each moves the duty at the slow corners; the taper
   sizings above only traded one corner for the other. The fix belongs at
   that depth: the NAND back on n2 (mid carrying n2, with the matched load
   kept in every buffer), not a further taper sizing.

Sense line from a latch between opposite phases
   The NAND went back into every buffer (set_n = not (n2 and sense_en)),
   with the third release's taper. In a scratch copy of benches/wake_mm.sp
   (this branch's cells, nominal) open rose at ss_cold in range A, and
   wake_mm_a held in all 8 seeds (11.2 to 13.0 ns), but at ss_hot in range A
   the line of ph0 peaked at 0.92 V and the direction check never clocked.
   The cause is the buffer's n2: its high time is 0.41 of the period at
   ss_hot (0.49 to 0.50 at tt and ss_cold, 0.47 at ff_hot), since the
   buffer's first stage trips below the line's common mode there; the line
   driver cannot swing 0.48 pF in that 0.21 ns. The NAND on n1 instead
   (high 0.47 to 0.58) lost the low pulses at ss_hot the same way, and a
   taper twice as strong with the same NAND left its output at 0.74 of the
   supply (the NAND could not drive the larger first stage).

   The duty of one buffer's node does not hold over the corners, but the
   rising edges of two opposite buffers on the same tap (ph0 on lp0, ph8 on
   ln0) are half a period apart whatever it is. Each buffer now has a set
   gate, set_n = not (n2 and pair and sense_en), pair being the opposite
   buffer's n1; rtwo_sense sets its line on its phase's set_n and resets it
   on the opposite's. Block runs of the two buffers and the driver on lp0
   and ln0 recorded in the wake-up deck (five corners): a NAND latch lost
   the reset at ss_hot, where the opposite's set_n pulse is 0.15 ns and the
   latch's second gate had not flipped when it ended; q driven directly
   (a 2 um PMOS from set_n, a 1.5 um NMOS from not (rst_n and en), a weak
   keeper) swings the far end of the line from under 0.05 to over 0.97 of
   the supply at all five, its high time 0.48 to 0.61 of the period (the
   reset path is one gate longer). The last stage went from 40/14 um to
   80/30 um: 40 um reached 0.85 of the supply at ss_cold. Every buffer has
   the set gate and every n1 loads its opposite's, so the sixteen buffers
   still carry one load.

   With this driver the scratch wake-up deck opens at ss_hot (10.0 ns after
   pwr_on) and ss_cold (11.3 ns) in range A, and benches/direction.sp (its
   gated sets now built from two rtwo_buf and one rtwo_sense a line) passes
   at ss_hot and ss_cold.

Direction check with mismatch at ss_cold
   With the latch, wake_mm at ss_cold in range A opened in 7 of 8 seeds
   (10.8 to 13.6 ns after pwr_on). In seed 2 (a scratch copy of
   benches/wake_mm.sp saving the check's flops) amp rose 8.2 ns after pwr_on
   and the first flop took the forward sample, but the second never set:
   the check's clock was low for only 0.12 to 0.15 ns in the first periods
   of the lines, and the second flop's master rose to 0.94 V before it
   closed and lost the sample. The sense line is high for 0.54 to 0.6 of the
   period there, since the latch's reset path (a NAND of rst_n and en, then
   the pull-down) is one gate longer than its set path. Block runs with the
   reset from an inverter on rst_n and en's clamp on its own pull-down gave
   0.50 to 0.52 at ss_cold and 0.58 at ss_hot; not yet in the cell, and the
   check's flops have not been sized for the short half. Row wake_mm_a stays
   open.

Ready flop's clock at ss_cold
   With the line's high time at about 0.55 to 0.6 of the period, its low
   half at ss_cold is about 0.2 ns. The minimum clock inverter of the ready
   flop reached 1.28 V in it, the slave never captured and ready never rose
   (top bench, ss_cold, range A, scratch copy saving the ready logic's
   nodes). The clock inverters are now 2.5/1.2 um.

Clean-clone run of commit 481f7dc
   ``bash .ci/run`` on a clean clone with an empty HOME, stopped in its
   planted faults after 44 minutes. Three causes of lost runs:

   - memory: the eight top-bench runs started at once and each holds 2.8 GB
     (the sequencer's gate netlist in kit cells with the macro; the memory
     is taken at set-up and does not grow), a direction-bench run 4 GB
     (its gated sets now hold six buffers each); the kernel killed the top
     bench at ss_cold in both ranges and the direction bench at ss_cold on
     the 24 GB machine, with three scratch runs of this work beside them.
     ``make signoff`` now passes ``-j`` as the smaller of the cores and one
     run for each 3.5 GB of available memory (six here).
   - the TDC trip replica: a whole kit flop with its clock held at its
     clock inverter's output leaves both latches inside half open; in 19 of
     64 phase runs (the same mismatch draws in both ranges, most at
     ss_cold) the clock node moved by 1.3 to 33 mV across its read window
     and the deck stopped. The replica is now the flop's clock inverter
     alone (the kit cell's X19, hvt PMOS 0.64/0.15 um, and X18, NMOS
     0.42/0.15 um) with input tied to output, which is the clock pin's trip
     point; the 1 kohm, 20 fF filter added before it is gone. In the phase
     bench's transient (initial values, no operating point) that inverter
     still crept by up to 3 mV over the record's last nanosecond at ss_cold
     with mismatch: near its trip point its currents are small and it
     settles with a time constant of a nanosecond or more. The phase bench
     therefore reads it from an operating point of the whole deck, solved
     before the transient.
   - the model bench at ss_cold ran past its 12 minutes with the machine
     loaded; it has 20.

   Run times from its run folders (core-minutes, runs killed or stopped
   count what they ran): phase 80 (64 runs, 2.7 at most), top 40 (8, 10.4 at
   most), reshot 34 (2), wake_mm 29 (16), direction 28 (4, 9.5 at most),
   pdown 16, model 13 before its time-out, start-up 12, off 6, flow 2,
   planted faults 40 before the stop; about 300 in all against the budget
   of 180 (pending ci_time).

Clean-clone run of commit e629106
   ``bash .ci/run`` on a clean clone with an empty HOME, six runs at a time
   (the memory rule above), no run killed. Its spec check ended in errors:

   - the phase bench at ff_hot in range B stopped on "timestep too small" at
     its first step (about 2 fs, on a buffer's en2b node) in samples 2, 3, 6
     and 7; the clean-clone run of 481f7dc stopped the same way in samples
     1, 2, 6 and 7, so the trip replica's change is not its cause. The
     bench's start from initial values (uic) is the suspect; not yet fixed.
   - the model bench at ss_cold: its loads deck (taps, banks, buffers and
     detector on driven lines) found no operating point by gmin or source
     stepping, and the transient operating point ran past the runner's
     15 minutes. The model had not run at ss_cold in this release before
     (it stopped on the removed trip constants); not yet traced. At ss_hot
     its phase-buffer deck ended with fewer than three edges of ph0 after
     ready in its eight periods; not yet traced either.

   Spacing, worst of 8 samples: tt 2.33 / 1.71 deg (range A / B), ff_hot
   1.79 / 1.35 (4 samples in range B), ss_cold 4.79 / 3.49, ss_hot 5.92 /
   4.72. Run times in pending ci_time.

   The run ended with exit code 2 after 79 minutes. Planted faults: 4 of 5
   caught (fault_ref_divider among them); fault_bank_half_model could catch
   nothing, since model_freq_b gave no value at ss_cold and ss_hot without
   the fault too.

   Rows that it did judge: ready, frequency, function, power, off current,
   reshot, start-up, direction, comparator, wake_mm, plate_min and eq_lead
   met except the pending wake_power (28.66 mW) and wake_mm_a (seed 2).

Model bench on the removed trip constants
   The model bench still called the TDC trip constants that the fourth
   release removed from luzrot/phase.py, so it stopped at every corner in
   the submitted CI run, and model_freq_b and fault_bank_half_model failed
   with it. It now measures the trip point in its own phase-buffer deck, on
   the same replica of the kit flop's clock input as the top and phase
   benches (benches/tdc_load.spice).

Wake-up bench under the planted divider reference
   With the divider reference, open never rose in some seeds and the deck
   stopped with an error, so wake_mm_b gave no value and fault_ref_divider
   could not be counted as caught. The deck now prints, when open has not
   risen, the record's length after pwr_on (19.3 ns) as a lower bound that
   fails the row, once it has checked that the record ran to its stop time;
   amp and open are measured only where they cross. On a patched copy at
   ss_hot in range B, 2 of 8 seeds then failed the row; the clean-clone run
   of e629106 counted the fault as caught.

Release flops' clock at ss_hot
   The model bench's phase-buffer deck at ss_hot in range A (sixteen buffers
   with mismatch on ideal phases, 0.544 V a conductor on 0.780 V, ready at
   1.47 ns; clean-clone run of e629106) had ph1's gate still closed after
   eight periods and ph0's open only 3.0 ns after ready. A copy of that deck
   saving ph1's buffer showed the release flops' clock ck high for only
   110 ps of the 524 ps period, against n2's 215 ps: ckb = NAND3(n2, any,
   diff) fell slowly through three NMOS in series (1.0, 1.5, 1.5 um) and ck
   rose slowly through a 2 um PMOS, and the second flop's master did not
   flip within that half. No other bench opens the gates with mismatch at
   ss_hot: the top bench runs without mismatch and the phase bench starts
   with the gates open. Fix: MNC2 and MNC3, whose gates are static while the
   clock runs, 4.0 um; MNC1 (on n2) 1.5 um; MPCK 4.0 um. The same deck then
   gave ck high for 222 to 234 ps and all sixteen gates open on their
   second clock edge, 1.4 to 1.9 ns after ready (with MNC1 at 1.0 um, 184 ps
   and ph0 one period late). A signoff sim of the model bench at ss_hot then
   gave release 1.92 ns and model_freq_b 1.301 GHz. MNC1 went back to 1.0 um
   afterwards (see the note on the direction bench's gated sets): ck's high
   half is then 184 to 192 ps in that deck, every gate opens, ph0's one
   period later than with 1.5 um, and the model bench at ss_hot gives
   release 1.99 ns.

Model bench at ss_cold
   Its loads deck (five driven tap nodes, each common mode on 1 pF) found
   no operating point: dynamic and true gmin stepping and source stepping
   failed under the runner's .spiceinit, and the transient operating point
   ran past the runner's 15 minutes. The same deck without that .spiceinit
   solved by source stepping in about a minute. Fix: .nodeset of each common
   mode at 0.43 vdd and each header rail at vdd; the operating point then
   converges directly (a copy of the ss_cold deck, run by hand). Its wake-up
   deck then stopped with "no kick train" in range B: the first kick pulse
   came 7.2 ns after the sampling edge and the last one after the deck's
   8 ns stop, which its control block wrote as a number and not from its
   t_stop; it now runs to t_stop, 12 ns.

Phase bench's first step at ff_hot in range B
   The stops at about 2 fs (samples 2, 3, 6 and 7 of the run of e629106)
   name a buffer's en2b or a2 node, or the internal body node of an hvt
   PMOS (XMPOD of a buffer, a PMOS of a tap). The kit's models have body
   resistors, so every MOSFET has internal body nodes; the transient starts
   from initial values (uic), where they start at 0 V, and the body of every
   PMOS jumps to its rail in the first femtoseconds. A toy deck shows it
   (an hvt PMOS's body node at 0.26 V after the first step), and .ic cannot
   name those nodes. On copies of sample 2's and 7's decks, gmin 1e-10,
   rshunt 1e9, itl4 100, abstol 1e-10 with vntol 1e-5, maxord 1, the
   trapezoidal rule, a 0.01 ps step and leaving the opened nodes without a
   value all stopped the same way; a 1 ps step (the first step a tenth of
   it) ran through, with spacing 0.26 and 0.38 deg mean. A signoff sim of
   the phase bench over the four corners with 8 samples and a 1 ps step
   (with the release clock change above) then ran through at ff_hot, tt and ss_hot
   (48 runs) but hung at its first step at ss_cold in 4 of 16 runs (range A
   sample 3, range B samples 1, 3 and 6: no time point after the start in
   6 minutes); those four ran through with a 0.1 ps step (copies run by
   hand). The bench now takes 1 ps at the fast corner (1.98 V) and 0.1 ps at
   the others. The start stays fragile: a change of the circuit or of a
   draw can stop it again, and each stop is an error of the run, never a
   skipped sample.

Sense latch balance: one attempt
   wake_mm_a misses in seed 2 at ss_cold because the sense line is high for
   more than half the period (its reset path, rst_n through the NAND with
   en to MNRST, is one gate longer than its set path, set_n to MPSET). A
   scratch copy of the cell with MPR1 2.5 um, MNRST 2.5 um and MPSET
   1.5 um (signoff sim of a copy of benches/wake_mm.sp saving the sense
   lines, seeds 1 and 2 at ss_cold in range A) left the sense lines still in
   both seeds and open low: where the set and reset windows overlap, the
   stronger reset holds q low. The cell is unchanged.

Direction check's clock at ss_cold
   The check's second flop lost its sample in seed 2 of wake_mm_a because
   its clock's low half, in which the masters are open, was 0.12 to 0.15 ns.
   A block deck (rtwo_dir alone at ss_cold, ph0 a 1.93 GHz pulse through
   160 ohm onto 240 fF, ph2 and ph4 low so that good is high, nominal
   devices; run by hand) traced the clock chain: from a line low half of
   185 ps, o0's high half came out 173 ps, ph0d's low half 197 ps, ck_n's
   high half 160 ps and ck's low half 175 ps; ph0's rise reached ck's rise
   in 314 ps and its fall reached ck's fall in 341 ps. With the line high
   for a growing share of the period, q2 set up to a high share of 0.62
   (0.66 one period late, 0.70 never). Tried in that deck:

   - the masters' NAND at 2 um, or their feedback inverters at 2.0/1.0 um:
     no change;
   - the line receivers' lvt PMOS at 3 um and MPK1 (ck_n's pull-up, which
     drives the 4 um PMOS of the ck inverter) at 4 um: ck's low half 280 ps,
     q2 set up to 0.76, but the rise path took 371 ps and the fall path
     297 ps, so ck's high half shrank by as much. In wake_mm_a (8 seeds at
     ss_cold, signoff sim) seed 2 then opened at 12.38 ns, but seed 5 took
     16.48 ns: a copy of the deck saving the check showed ck high for
     130 ps of a 246 ps line high half and q1 creeping up over six periods
     with good high at every edge;
   - MPK1 at 4 um alone: 354 and 322 ps, ck low 238 ps; MNICK (ck's
     pull-down) at 4 um alone: 325 and 339 ps, ck low 189 ps;
   - MPK1 and MNICK at 3 um: 344 and 321 ps, ck low 227 ps, the sampling
     edge 30 ps later. wake_mm_a then opened in all 8 seeds at ss_cold in
     range A (11.30 to 13.71 ns) and wake_mm_b in all 8 at ss_hot in range
     B (10.32 to 11.99 ns), but the direction bench at ss_cold left one of
     its gated sets (2.0 GHz, enable at 0.625 of the period) without ready
     by 8.9 ns (dir_forward_gated, a row met before); tt, ss_hot and ff_hot
     passed;
   - MNICK at 4 um alone: wake_mm_a still missed in seed 2 (19.3 ns, the
     record's bound).

   In this chain the low half gains only what the rise path loses against
   the fall path, so a wider low half moves the sampling edge later or
   narrows the high half in which the slaves pass. Kept: MPK1 and MNICK at
   3 um. The gated set's failure at ss_cold came from the bench, not from
   the check (next note): with the buffers' flops cleared, the direction
   bench at ss_cold passed with this check (signoff sim); wake_mm_a met in
   all 8 seeds (11.30 to 13.70 ns) and wake_mm_b in all 8 (10.32 to
   11.99 ns) with the final buffer (signoff sim runs).

Direction bench's gated sets and the buffers' release flops
   The sign-off run of commit 82939a2 (schematic cells, extracted tap; stopped
   in its planted faults) failed dir_forward_gated at ss_cold: the gated set
   at 2.0 GHz with the enable at 0.625 of the period had no ready by 8.9 ns,
   where the run of e629106 had it; the only cell changed between them was
   rtwo_buf's release clock gate, whose flops the bench never cleared: in
   benches/dir_sets.spice the buffers' pwr_on was tied to vsw, so the flops
   kept the state of the operating point, and a flop left set runs the
   buffer's clock from n2. In the macro pwr_on clears them before vsw comes
   up. The gated sets now take the bench's pwr_on, which rises at 0.5 ns.
   The same failure had shown with MNC1 at 1.5 um and with MNC1 at 1.0 um
   and the check's clock chain changed; with the flops cleared, the bench
   at ss_cold passed with the changed chain. MNC1 is back at 1.0 um (its
   note), which leaves n2's load as it was; the model's phase-buffer deck at
   ss_hot still opens every gate (release 1.99 ns, signoff sim).

Clean-clone run of commit dc1505d
   ``bash .ci/run`` on a clean clone with an empty HOME (signoff 1.6c, six
   runs at a time): exit 0 after 70 minutes. The macro's run ends SIGNOFF
   OPEN with spacing and wake_power its only failing rows, both pending;
   the five planted faults are caught; rtwo_tap ends SIGNOFF PASS
   (g_margin 1.68 at ss_hot in range B at least). The README's results,
   the datasheet's table and its plots come from this run.

   Spacing, worst of 8 samples: tt 2.34 / 1.71 deg (range A / B), ff_hot
   1.79 / 1.35, ss_cold 4.79 / 3.49, ss_hot 5.93 / 4.73; drift at most
   0.087 deg. Enable to ready: range A 12.8 to 20.9 ns, range B 13.1 to
   22.8 ns; power at tt in range A 19.14 mW, wake power 28.77 mW;
   wake_mm_a 11.30 to 13.70 ns and wake_mm_b 10.31 to 11.99 ns over 8
   seeds.

   Run times from its run folders (core-minutes): phase 90 (64 runs, 1.8
   at most), top 62 (8, 8.9 at most), direction 32 (4), reshot 30 (2),
   wake_mm 23 (16), model 21 (4), pdown 15, start-up 11, off 6, flow 2,
   comparator 1; planted faults 135 (fault_bank_half_model 46,
   fault_ref_divider 40, fault_kick_reversed 32, fault_bank_half 16); 428 in
   all against 150 (pending ci_time). The spec check took 50 minutes of the
   run's 70, the planted faults 17.

Line check at ss_cold with mismatch
   With mismatch, enable to ready reached 25.76 ns at ss_cold in range B
   (row ready_mm_b: the top bench's deck stopped 2 ns after the ready pin, 8
   samples, signoff sim on the schematic cells with the extracted tap; 19.83
   to 25.76 ns). The whole spread was in the kick's release. The one-shot in
   rtwo_ctl fires once lp_ok and ln_ok see tap 0's equalised line, and their
   inverters (weak PMOS 0.42/1.0 um, NMOS 0.84/0.15 um) tripped at 0.61 V at
   ss_cold, while the line settles at 0.72 to 0.75 V within 1 ns of pwr_on.
   The line does not creep: with so little overdrive on the NMOS, lp_n took
   2.5 ns to fall even without mismatch, and a sample whose threshold sat a
   sigma or two high took several ns more. A scratch deck of rtwo_ctl alone,
   driven with vsw, lp0 and ln0 from a nominal wake_mm run at ss_cold in
   range B, released the equaliser 6.48 ns after pwr_on without mismatch,
   and 7.22 ns mean with 1.74 ns sigma over 16 seeds, one seed not within
   12 ns. Fix: the check's NMOS is low-threshold and 1.68 um wide. It trips
   at 0.48 to 0.56 V over tt, ss_cold, ss_hot, ff_hot and ff at -40 C (DC
   sweep without mismatch; 0.61 to 0.69 V before), so lp_n falls in a few
   hundred ps, and the same deck releases at 3.29 ns without mismatch and
   3.33 ns mean, 0.06 ns sigma, 3.45 ns at most over 16 seeds. The
   low-threshold NMOS at 0.84 um gave 3.72 ns, 0.37 ns sigma and 4.93 ns at
   most, at 1.26 um 3.41 ns, 0.10 ns and 3.73 ns. In scratch copies of the
   start-up bench at tt and ff_hot in range A and ss_hot in range B, lp_ok
   rose with lp0 at 0.80, 0.77 and 0.75 V, 92, 78 and 96% of its level just
   before the kick, and vsw_good rose after it, so the kick still waits for
   the rail and the line. ready_mm_b then read 19.83 to 20.96 ns over
   samples 1 to 8 (not the same draws as before: see the clean-clone run
   below); the start-up bench ran forward at every corner in both
   ranges (swing before the kick at most 0.67%, eq_lead 309 to 692 ps), and
   wake_mm gave 9.77 to 10.31 ns at ss_cold in range A and 10.87 to
   11.68 ns at ss_hot in range B (signoff sim).

Stopping the top bench at the ready pin
   The first cut of ready_mm set the top bench's stop edge from a parameter,
   rise={stop_rise} on the .meas line, beside a second measure of the ready
   pin's rise. ngspice wrote the count as 1.4e+01 and the edge measure
   failed, so autostop ended every run at the ready pin, the default top
   bench too (signoff sim at ss_cold, before it was committed). The measure is back to rise=14; with ready_stop=1 the control
   block sets a stop breakpoint on the ready pin, then one 2 ns later, and
   resumes.

Wake-up bounds with mismatch
   wake_mm bounded pwr_on to open at 19 ns, on the assumption that the
   sequencer and the ready pin take 6 ns of the 25. The top bench without
   mismatch gives en to pwr_on 4.81 ns and open to the ready pin and the
   ordered run 4.56 ns at ss_hot in range B, 4.84 and 4.24 ns at ss_cold in
   range A (signoff sim of the fourth release's circuit), so wake_mm_b now
   bounds open at 15.6 ns and wake_mm_a at 15.9 ns. At ss_cold in range B
   the same two take 4.84 and 5.03 ns, so sample 5 of ready_mm_b, which
   opened 16.0 ns after pwr_on before the line check was mended, was ready
   25.76 ns after en.

Clean-clone run of commit 9017392
   ``bash .ci/run`` on a clean clone with an empty HOME (signoff 1.6c, six
   runs at a time): exit 0 after 63 minutes. The macro's run ends SIGNOFF
   OPEN with spacing and wake_power its only failing rows, both pending;
   the five planted faults are caught (the divider reference leaves open low
   through the 19.3 ns record in 5 of 8 seeds of wake_mm_b); rtwo_tap ends
   SIGNOFF PASS (g_margin 1.68 at ss_hot in range B at least). The README's
   results, the datasheet's table and its plots come from this run.

   Enable to ready: range A 12.8 to 19.3 ns, range B 13.1 to 20.8 ns (20.9
   and 22.8 ns at ss_cold before the line check changed), with mismatch at
   ss_cold in range B 19.83 to 20.96 ns, second shot 12.0 to 16.6 ns;
   power at tt in range A 19.14 mW, wake power 28.87 mW; wake_mm_a 9.77 to
   10.31 ns and wake_mm_b 10.87 to 11.68 ns over 8 seeds.

   Spacing, worst of 8 samples: tt 2.04 / 1.33 deg (range A / B), ff_hot
   1.55 / 1.15, ss_cold 3.64 / 2.56, ss_hot 5.45 / 3.77; drift at most
   0.086 deg. The phase path is that of commit dc1505d (ss_hot 5.93 / 4.73,
   ss_cold 4.79 / 3.49 there). The check's low-threshold NMOS take their
   mismatch draws from the kit's random stream differently from the
   standard ones, so every device netlisted after rtwo_ctl drew anew: in
   copies of this run's phase deck at ss_hot in range A, sample 3, the
   spacing read 5.45 deg with the new check, 4.79 deg with standard NMOS of
   1.68 um and 4.70 deg with the old check; without mismatch the first two
   read 1.884 and 1.883 deg. The samples are new draws, not a better phase
   path, and the row stays open at ss_hot in range A.

   Run times from its run folders, each run from its deck to its last file
   (core-minutes): phase 60 (64 runs), ready_mm 48 (8, 6.3 at most), top 47
   (8, 6.7 at most), direction 26 (4), reshot 25 (2), wake_mm 18 (16), model
   15, pdown 12, start-up 10, off 5; planted faults 68 (fault_ref_divider
   25, fault_kick_reversed 18, fault_bank_half_model 15, fault_bank_half 9);
   333 in all against 150 (pending ci_time). The spec check took 46 minutes
   of the run's 63, the planted faults 15.

Second shot in the other range: the detector kept its charge
   A range-A shot right after a range-B shot that had reached ready never
   raised ready at ss_cold. Row reshot_ba runs the top bench with two shots:
   range B with en held 36 ns (ready 20.8 ns after en), range_b falling 4 ns
   after en falls, en back after the minimum off time of 24 ns, range A.
   Before the fix (signoff sim, schematic cells with the extracted tap) the
   second shot ran forward at 1.92 GHz but neither open nor ready rose in
   its record at ss_cold; at tt it was ready 13.45 ns after en. Cause: the
   detector's sink is biased from vsw, so with the macro off nothing drains
   the hold capacitor, and the coupling to vsw pulls ref below vssa. In a
   copy of the ss_cold deck saving the detector, det still held 0.32 V and
   ref sat at -0.10 V at the second en; amp rose 1.5 ns after pwr_on, 2.7 ns
   before the kick, with no swing on the line, and stayed high (det 0.28 V,
   ref 0.22 V at the kick). The direction check then judged the kick's
   transient; its sticky wrong-direction flag set and open never followed.
   The range-B second shot of row reshot_b met its row at ss_cold before the
   fix (16.6 ns in the clean-clone run of commit 9017392), although its
   detector started charged as well; its record does not hold amp.

   Fix: two minimum NMOS in rtwo_det hold det and ref at vssa while pwr_b
   (the header gate, high while pwr_on is low) is high, so every shot starts
   as the first. After the fix, same row: 13.98 ns at tt and 19.16 ns at
   ss_cold. In a copy of the fixed ss_cold deck saving the detector, det was
   0.11 V and ref 0.31 V at the second shot's first kick, and amp rose
   1.43 ns after it; the power-down bench at tt reads det within 0.1 mV and
   ref within 1.2 mV of vssa 24 ns after pwr_on falls. That copy also shows
   amp high for 0.11 ns (first shot) and 0.35 ns (second) about 1.6 ns after
   pwr_on, while the comparator wakes; arm rises only at the next clk edge,
   4 ns after pwr_on, and holds the direction check's flops and flag clear
   until then.

   The range-B second shot (row reshot_b, en cut off 18 ns after it rose)
   now waits for the ring's swing as the first shot does: 13.45 ns at tt and
   18.13 ns at ss_cold, where it read 12.0 and 16.6 ns with the detector
   starting charged. The two new devices come after the detector's own in
   the netlist, so every later device (comparator, direction check) takes
   new mismatch draws: wake_mm gave 9.74 to 10.24 ns at ss_cold in range A
   and 10.10 to 10.96 ns at ss_hot in range B (8 samples each), ready_mm_b
   19.83 to 20.96 ns at ss_cold in range B; the start-up bench at ss_cold
   ran forward in both ranges with eq_lead 690 ps; off current at ff_hot
   47.52 uA (signoff sim). In the detector's block bench at ss_hot, 16
   samples, the third comparator of sample 4 woke low and then rose at zero
   swing as ref settled 117 mV above det; with pwr_b held low from the start
   (the clear never on) the same draw does the same, so it is the
   comparator's offset (pending det_margin), not the clear.

Operating point of the model's load deck
   With the clear devices in, the model's load deck (five detectors on
   driven lines) found no operating point in range B at tt by dynamic or
   true gmin stepping or by source stepping, and the transient's own
   operating point had not finished when the model bench's 15-minute limit
   stopped it. The deck now sets itl1=500 and gminsteps=50, and the spice3
   gmin stepping solves it.

Initial conditions on the header gate after it became a port
   With pwr_b a port of luzrot_core, the net inside the macro is xmac.pwr_b,
   not xmac.xcore.pwr_b. The phase bench set its initial condition on the
   old name, ngspice ignored it with a warning, and the sign-off run of
   commit 475291c (bash .ci/run on a clean clone, stopped after its spec
   check) failed all 64 phase runs on that warning, so spacing and
   phase_drift had no value; the model's ring deck had ignored the same
   initial condition at every corner. Both now name the port's net.

Clean-clone run of commit 8c66753
   ``bash .ci/run`` on a clean clone with an empty HOME (six runs at a time):
   the spec check took 80 minutes and passed 38 of 40 items, spacing and
   wake_power failing, both pending. Enable to ready: range A
   12.8 to 19.3 ns, range B 13.1 to 20.8 ns; second shot in range B 13.4
   to 18.1 ns, range A after range B 14.0 to 19.2 ns; with mismatch at
   ss_cold in range B 19.83 to 20.96 ns; wake_mm_a 9.74 to 10.24 ns and
   wake_mm_b 10.10 to 10.96 ns; power 19.14 mW and wake power 28.87 mW at tt
   in range A. Spacing, worst of 8 samples: tt 2.00 / 1.32 deg (range A /
   B), ff_hot 1.55 / 1.13, ss_cold 3.59 / 2.57, ss_hot 5.40 / 3.77; drift at
   most 0.085 deg. The README's results, the datasheet's table and its
   plots come from this run. Each of the two range-A-after-range-B runs of
   the reshot bench took about 24.5 minutes with five other runs beside it,
   against the bench's 25-minute limit (pending ci_time).

CI run of commit 1a53f20: the spec check failed
   The project's CI ran ``make test`` on commit 1a53f20 (only documents and
   pending texts changed from 8c66753) and stopped after 97 minutes with
   the spec check failed; the part of its output on record names no row.
   Nothing the benches simulate changed between the two commits. In the
   clean-clone run here the two range-A-after-range-B runs of the reshot
   bench took 1430 and 1431 s against that bench's 25-minute time-out, the
   least margin of any run (next: the off bench at ff_hot, 458 s against 10
   minutes; a top-bench run, at most 610 s against 15), so a run stopped
   by its time-out on a busier host is the likely cause; it was not
   reproduced. The time-outs are guards against a hung run, not figures:
   the reshot bench's is now 45 minutes and the off bench's 20. Each run's
   length stays set by its stop time. ``bash .ci/run`` of commit 0aba98c on
   a clean clone with an empty HOME: exit 0 in 93 minutes (spec check 71,
   38 of 40 items, spacing and wake_power failing as before, both pending;
   planted faults 5 of 5); the two range-A-after-range-B runs took 1311 and
   1327 s and gave the same 13.98 and 19.16 ns.
