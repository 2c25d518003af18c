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
