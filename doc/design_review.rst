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
       (pending, second release)
   * - R5
     - the off bench could not see the sequencer's flops
     - high
     - the sequencer's clock is gated by the kit's dlclkp when idle; the off
       bench sums vdda and vccd and simulates the sequencer's gate netlist in
       kit transistors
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
     - top bench prints the seed swing after the kick (seed_v)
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
     - top bench second shot (t_ready2_ns)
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
     - direction check bench (forward, backward and backward third harmonic,
       run with the first, AC-coupled receivers); since the receivers take
       the lines directly, only forward and backward fundamentals were run
       again, and the third harmonic stands in ``signoff/pending``
