Design review
=============

The plan was reviewed twice before design work began, by reading and hand
arithmetic. The table keeps each failing case, how bad it was, what changed in
the design, and the run or test that covers it now. A case marked *pending*
names the release that brings its cover, and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ready passed a two-flop synchroniser and a registered release, so the
       phases left up to 28 ns after enable at the slow corners
     - high
     - ready opens the phase gates directly in the vdda domain; the
       synchroniser serves only valid
     - top bench, rows ready_a and ready_b (t_ready_ns against
       t_ready_rise_ns)
   * - R2
     - range B start-up loss under-counted at ss_hot (28 to 31 mS against a
       CCIP of 33 mS)
     - high
     - every loss counted (27 mS); CCIP sized for at least 40 mS per
       conductor; Lt raised to 14 nH
     - tap conductance bench (once, outside CI, figures in the design notes);
       ready_b at every corner
   * - R3
     - standard-threshold devices barely conduct at the CCIP trip point at
       ss_cold
     - high
     - CCIP of low-threshold devices, L at least 0.35 um
     - tap conductance bench at ss_cold; function_corners
   * - R4
     - ready ignored the direction of rotation
     - high
     - rtwo_dir samples the phases on ph0's rising edge; ready is amplitude,
       forward and arm
     - top bench (t_ready_ns against t_ready_rise_ns); reversed-kick fault
       on the start-up bench
   * - R5
     - the off bench could not see the sequencer's flops
     - high
     - the sequencer's clock is gated by the kit's dlclkp when idle; the off
       bench sums vdda and vccd and simulates the sequencer's routed netlist
       from the OpenROAD flow in kit transistors
     - off bench, row off_current
   * - R6
     - the buffer's first stage broke the input capacitance and power budgets
     - high
     - first stage at L = 0.5 um, W x L about 0.5 um2; TDC load flops on a
       bench supply of their own
     - power row at tt; phase bench with mismatch
   * - R7
     - the kick could fire before the header rail and the line were biased
     - high
     - the one-shot waits for vsw_good and for lp0 and ln0 above about 40%
       of vdda
     - top and start-up benches print the swing before the kick
       (prekick_swing_pct, rows top_prekick and startup_prekick)
   * - R8
     - releasing the gates asynchronously cut runt pulses
     - medium
     - each phase gate opens only while its own phase is low
     - the phase extractor rejects a runt (pytest case); top bench
       (runt_pulses)
   * - R9
     - a quick re-enable missed its deadline
     - low
     - the datasheet states the minimum off time
     - a second shot after exactly the minimum off time (reshot bench, row
       reshot_b, range B at tt and ss_cold)
   * - R10
     - the CI time was underestimated
     - medium
     - the phase bench starts from a travelling-wave initial condition and
       measures three periods
     - measured run times in the design notes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - the direction check compared taps 0 and 4, several millimetres
       apart, with no wire delay planned, so a slow ph4 path could turn a
       forward wave into a reject and a backward one into an accept
     - high
     - every phase buffer has a sense output with its own driver; the sense
       outputs of phases 0, 2 and 4 reach rtwo_dir over three lines drawn to
       one length (3.2 mm, modelled as RC pi sections in the analog macro)
     - top bench at every corner (ready and t_ready_ns)
   * - S2
     - sixteen phase wires to one distant TDC would take about 35 mW
     - high
     - each phase pin is defined at its tap, with the TDC sampler within
       about 0.1 mm; the port table gives the largest load (one dfxtp_1 clock
       pin and 20 fF)
     - README port table; the top and phase benches load each phase so
   * - S3
     - ready arrives at random with respect to each phase, so a plain gating
       latch could clip or delay the first pulse
     - medium
     - each phase gate takes ready through two flops on its own phase's
       falling edge, so it opens and closes only while the phase is low
     - buffer bench sweeping ready across one phase step; the extractor's
       runt check on the top bench
   * - S4
     - a backward third-harmonic start passes a check that looks at ph4 alone
     - high
     - rtwo_dir samples ph2 as well as ph4 on ph0's rising edge and rejects
       either one high
     - direction bench with the current receivers: backward third
       harmonics at 4.2 and 6.0 GHz hold ready low, forward sets at 1.4 and
       2.0 GHz raise it (rows dir_third_harmonic and dir_forward, every
       corner)

Review of the first release
---------------------------

The first release was read as at a design review, from its netlists, benches
and the waveforms of a sign-off run. Each finding and what covers it now:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - the ring started by itself before the kick at the slow corners and
       could run backward
     - high
     - an equaliser (a low-threshold transmission gate across lp and ln in
       every tap) holds the differential mode at zero from power-up until
       the kick one-shot fires, so the kick sets the direction by
       construction
     - start-up bench at every corner in both ranges (rows startup_forward,
       startup_prekick, startup_freq_a, startup_freq_b) and at the crossings
       (``make crossings``)
   * - T2
     - the release flops had no clear, so phases pulsed before ready
     - high
     - asynchronous clear of both release flops while pwr_on is low (or
       vsw is down), from the vdda side
     - top bench, row edges_before_ready, every corner
   * - T3
     - rtwo_dir was not reset at wake-up; the phase bench hid it with .ic
       lines
     - high
     - every flop and the wrong-direction flag clear while arm is low
     - the first shot of the top bench at every corner; the phase bench
       starts released and fails unless ready holds high through its record
   * - T4
     - the seed figure was taken after the kick and could not see a late one
     - medium
     - the swing just before the first kick pulse, as a share of the final
       swing
     - rows top_prekick and startup_prekick
   * - T5
     - sense drivers toggled in all sixteen buffers until release
     - medium
     - the sense chain only in the buffers of ph0, ph2 and ph4
       (rtwo_buf_sense); the others carry its first gate as a matched load
     - row wake_power (en to ready, tt, range A); the header drop during the
       wake-up is printed by the top bench (header_drop_mv), at most 27.4 mV
       with the header 20% wider
   * - T6
     - the two bank units were unequal (15.8 and 18 um)
     - medium
     - two 16.9 um units, range B re-centred
     - phase bench without mismatch at each corner (systematic spacing, in
       the design notes)
   * - T7
     - CI took 42 to 59 minutes, about 300 core-minutes
     - high
     - one shot a top run, the second shot in a bench of its own, the phase
       bench released from the start over 3.5 ns (range A) or 5 ns (range B), a
       5 ps step limit, merged fingers in the extracted tap
     - run times in the design notes
   * - T8
     - the ff_hot range B run stopped on a timestep failure at an idle node
       of the kick one-shot
     - medium
     - defined levels on the one-shot's idle internal nodes (kt, s2); the
       top bench integrates with gear, because the failure then moved among
       driven nodes at a clk edge
     - top bench at every corner in both ranges
   * - T9
     - the comparator's hysteresis fell to 19 mV at ff_hot
     - medium
     - a new comparator: bias from a gate-source voltage over a resistor,
       diode loads, hysteresis from an output-steered current
     - comparator bench at every corner (rows cmp_hysteresis,
       cmp_delay_rise, cmp_delay_fall, cmp_current, cmp_wake) and at the
       crossings
   * - T10
     - a reset in mid-shot skipped the hold-off
     - medium
     - after any reset the sequencer passes through the four-cycle
       hold-off before it can power up; the datasheet says that a reset in
       mid-shot stops the phases at once, possibly with a short last pulse
     - the sequencer's self-checking bench (reset in mid-shot, rst_n
       released with en high; row seq_bench) and the reset test in Icarus
       (row seq_reset)
   * - T11
     - the phase extractor measured each phase at its own midpoint and took
       ripple for a phase
     - high
     - one crossing level, the TDC input's trip point at the corner; an
       absolute swing bound; the frequency over the ordered run only; the
       order decided apart from the spacing window
     - pytest cases in tests/test_phase.py and tests/test_posts.py

Review of the third release
---------------------------

The third release was read as at a design review (Luzrot design review,
"Review of the third release"). Each finding, what was done, and the test or
run that covers it now:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - the detector's threshold did not follow the line's common mode, and
       no bench woke the macro with mismatch
     - high
     - the reference is the average of lp0 and ln0 plus a set offset toward
       vsw; its margin at the smallest swing is 1.75 sigma of its offset, not
       3 (open, signoff/pending: det_margin); the old divider is kept as a
       planted fault
     - wake_mm bench, 8 seeds at ss_hot in range B and ss_cold in range A
       (rows wake_mm_b, wake_mm_a; wake_mm_a met once the direction check's
       clock kept the line's low half); fault_ref_divider
   * - U2
     - the power figures left out the sequencer and the wake-up surge
     - high
     - the top bench simulates the sequencer's routed netlist in kit cells;
       wake power from pwr_on's rise to ready with its energy; the sense
       lines toggle only from amp until forward; the range-B half of the CCIP
       is off in range A
     - top bench (rows power, wake_power; wake_power open); the power split
       of benches/power.sp in the design notes
   * - U3
     - the ready pin rose before the phases it announced
     - medium
     - the ready pin rises from a flop clocked on ph15's falling edge once
       all sixteen gates are open; t_ready runs to ph15's first edge of the
       ordered run
     - top bench: ready_a, ready_b, and the project's ready_lead (at most half
       a period) and edges_before_open
   * - U4
     - the bank plates were let go at power-down while the line still stood
     - medium
     - bank_on holds until vsw has fallen, and vsw is pulled down while
       pwr_on is low
     - power-down bench, range B, every corner (row plate_min, at least
       -0.2 V)
   * - U5
     - the equaliser's PMOS half could let go after the first kick
     - medium
     - the kick train starts from the equaliser's own release
     - start-up bench, eq_lead_ps over the eight taps with eqb, every corner
       in both ranges (row eq_lead)
   * - U6
     - the TDC trip levels came from no deck
     - medium
     - each bench that reads phases measures the trip point of a kit flop's
       clock input in its own deck; the constants are gone
     - top, phase and release benches and the model's phase-buffer deck
       print trip_v; pytest cases of the level reader
   * - U7
     - the phase bench's window was not in steady state at ss_hot in range B
     - medium
     - the window starts once the steps hold still; the post fails above
       0.1 deg; a start nearer the settled swing and longer records
     - phase bench (row phase_drift, 8 seeds, every corner, both ranges)
   * - U8
     - the spacing row was not shown out of reach
     - high
     - the buffer's untimed edges settled at ss_cold, low-threshold devices
       on the timed edges; three recorded attempts; still open at ss_hot
     - phase bench (row spacing, open); benches/blocks/buf_mm.sp
       (buf_sigma, open)
   * - U9
     - rtwo_buf_sense was a copy of rtwo_buf
     - low
     - one buffer for all sixteen phases, each with the set gate of a sense
       latch on its n2 and the opposite buffer's n1; rtwo_sense (the latch
       and its taper into the line) a leaf of its own at ph0, ph2, ph4 and
       ph15
     - the cell list of signoff/luzrot.toml; the phase bench

Faults found in the fourth release
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - with mismatch, enable to ready reached 25.76 ns at ss_cold, range B:
       line-check inverters tripped 0.13 V under the equalised line
     - medium
     - low-threshold check NMOS, 1.68 um
     - ready_mm_b, 8 samples
   * - V2
     - range-A shot after a range-B shot at ss_cold: detector kept its charge
       while off, amp high before the kick, wrong-direction flag set, no ready
     - high
     - detector and replica cleared while pwr_b is high
     - reshot_ba, tt and ss_cold
