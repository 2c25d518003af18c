Luzrot datasheet
================

Luzrot is a rotary traveling-wave oscillator (RTWO) hard macro on SKY130 that
gives a LiDAR receiver's time-to-digital converter (TDC) sixteen clock phases
22.5 degrees apart, at 2.0 GHz (range A) or 1.4 GHz (range B). It is powered
up for each laser shot and reports ready, with the phases in rotation order,
within 25 ns of enable. Offsets and errors are untrimmed.

A differential line closed on itself through one Möbius crossing carries a
wave that goes round twice per period. Eight cross-coupled inverter pairs,
one at each tap, cancel the line loss. Tap k gives ph[k] on the plus
conductor and ph[k+8] on the minus conductor, so ph[k] lags ph[0] by
k x 22.5 degrees. A switched MIM bank at each tap selects the range, an NMOS
kick at each tap sets the direction of rotation, and a detector, a comparator
and a direction check raise ready, which opens each phase's output gate at
its own phase's next low.

Block diagram
-------------

::

   en, clk, rst_n, range_b           vccd                     vdda (always on)           vsw (header-gated)
   ----------------------> [ luzrot_seq ] --pwr_on, kick, range--> [ rtwo_ctl ] --pwr_b, bank_on, k0..k7--> 8 x tap + bank
                               ^   |                                                                        | lp/ln of each tap
                               |   +--arm-----------------------> [ rtwo_dir ] <-- ph0, ph2, ph4 sense ----+--> 16 x buffer --> ph[15:0]
       valid, fault <----------+--------------- ready -----------------+   ^                                |        ^ ready opens
                                                                           +-- amp <- rtwo_cmp <- rtwo_det <-+ tap 0  |  each gate

Pins
----

======== ====== ======== ======================================================================
pin      dir    domain   function
======== ====== ======== ======================================================================
en       in     vccd     shot enable, synchronous to clk
clk      in     vccd     250 MHz reference
rst_n    in     vccd     reset, active low, asynchronous assertion
range_b  in     vccd     0 selects range A, 1 range B; latched when the macro powers up
ph[15:0] out    vdda     phases; low until released, then each starts with a whole pulse
ready    out    vdda     all sixteen phase gates open; at most half a period before ph15's next rising edge
valid    out    vccd     ready seen by the sequencer through a two-flop synchroniser
fault    out    vccd     no ready after one retry; high until en falls
vdda     supply          analog supply, 1.62 to 1.98 V
vccd     supply          sequencer supply, 1.62 to 1.98 V
vssa     supply          analog ground
vssd     supply          sequencer ground
======== ====== ======== ======================================================================

Each ph[k] leaves the macro at its own tap, and the TDC input that takes it
must sit within about 0.1 mm of that tap. Every characteristic below holds
with each phase loaded by the clock pin of one sky130_fd_sc_hd__dfxtp_1 and
20 fF of wire; a longer wire slows the buffer and adds its power. The TDC
flops are expected on a supply of their own, which the power figures leave
out. valid and fault drive kit buffers on vccd and were simulated into 20 fF.

The TDC should take each phase at its own input's trip point. The benches
measure every phase at the trip point of the dfxtp_1 clock pin, which each
deck measures on a replica of the cell's clock inverter at its own corner
(0.807 V at tt in the phase bench without mismatch; with mismatch the
replica draws its own offset).

Operating conditions
--------------------

============================== ==========================
supply, vdda and vccd          1.62 to 1.98 V
junction temperature           -40 to 125 C
clk                            250 MHz
============================== ==========================

The four sign-off corners are tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V,
-40 C, high R and C), ss_hot (ss, 1.62 V, 125 C, high R and C) and ff_hot (ff,
1.98 V, 125 C, low R and C), with the ring line's capacitance and resistance
scaled by 1.05 and 1.10 at the slow corners and 0.95 and 0.90 at the fast one.

Wake-up
-------

The sequencer samples en on a clk edge (K0), raises pwr_on and kick and
latches range_b on that edge, and raises arm on the next (K1). The analog
control waits for the header's rail and the line's common mode, fires the
kick train, and the ring grows until the detector, the comparator and the
direction check raise the internal open signal. open opens every phase's
gate through two flops clocked on that phase's own falling edges, so each
phase starts with a whole pulse. The ready pin rises once all sixteen gates
are open: a flop clocked on ph15's falling edge takes the AND of their
opened outputs, so the pin rises at most half a period before ph15's next
rising edge, and every phase's pulses after it are whole. valid follows two
clk edges after the synchroniser's first flop sees ready. Enable to ready is
counted from en's rise to the later of the ready pin and ph15's first rising
edge in the first period of the ordered run at the TDC inputs; the top bench
prints the pin's lead on that edge (ready_lead, at most half a period).

.. image:: plots/wakeup.png
   :alt: wake-up at tt in range A

In the sign-off run the ready pin came after ph15's first ordered edge at
every corner (ready_lead negative, see the table): the pin then means that
every phase is already running whole.

============================================ ============================================
event                                        clk edge
============================================ ============================================
en seen, pwr_on and kick rise, range latched K0
arm rises                                    K1
valid rises                                  two edges after ready reaches the first flop
no ready yet: arm falls                      K16
pwr_on and kick fall                         K17
second kick                                  K21 (pwr_on low for four cycles)
second miss: fault rises, pwr_on stays low   16 edges after the second kick, plus one
============================================ ============================================

When en falls, arm drops on the next edge (the phases close whole), pwr_on on
the edge after, and en is then ignored for four cycles. en must therefore
stay low for at least six clk cycles (24 ns) between shots; an en that comes
back earlier is seen only after the hold-off, and the wake-up time grows by
the difference. The second-shot figures in the table are measured after
exactly this minimum off time, with en falling and rising 2.3 ns after a clk
edge; an en launched by a flop on clk waits about 2 ns longer for its edge.
One follows a range-B shot cut off 18 ns after en, before ready, in range B
again; the other follows a range-B shot held 36 ns, past ready, in range A,
with range_b falling 4 ns after en. The detector's hold and its reference
are held at vssa while pwr_on is low, so each shot's amplitude check starts
empty, as the first does, whatever the shot before left.

Reset
-----

rst_n low clears pwr_on, kick, arm, valid and fault at once, without a clk
edge. In mid-shot this turns the header off and clears every phase gate while
pwr_on is low, so the phases stop at once, possibly with a last short pulse:
a TDC sample taken around a reset must be discarded. After rst_n rises, the
sequencer holds off for four clk edges and sees en at the fifth, latching
range_b again, so an en held high through a reset does not power the macro
up at once.

States of the sequencer
-----------------------

====== ============ === ======================= ===== =========================================================================
state  pwr_on, kick arm valid                   fault leaves
====== ============ === ======================= ===== =========================================================================
IDLE   0            0   0                       0     en seen: POWER, range takes range_b; clock stopped while en is low
POWER  1            0   0                       0     next edge: WAIT; en low: DISARM
WAIT   1            1   0                       0     first flop saw ready: RUN; 16th edge after the kick: MISS; en low: DISARM
RUN    1            1   ready through two flops 0     en low: DISARM (arm and valid fall)
DISARM 1            0   0                       0     next edge: HOLD
HOLD   0            0   0                       0     after four edges: IDLE (also the state after reset)
MISS   1            0   0                       0     next edge: RETRY (first miss), FAULT (second), HOLD (en low)
RETRY  0            0   0                       0     fourth edge: POWER for the second attempt, range kept; en low: HOLD
FAULT  0            0   0                       1     en low: HOLD
====== ============ === ======================= ===== =========================================================================

Electrical characteristics
--------------------------

The table is generated from the sign-off run named in its first line, over
the four corners (the typical column is tt). "schematic" figures come from
ngspice benches of the whole circuit at transistor level, with the xschem
netlists of every cell and the extracted layout of the tap (Magic, wiring
capacitance) in the ring line model; "model" figures come from the Python
model, whose parameters the same run took from block simulations at each
corner. Power is taken at tt only, and the off current at ff_hot only, as the
specification bounds them.

.. include:: datasheet_table.rst

.. image:: plots/freq.png
   :alt: frequency at each corner and range

.. image:: plots/spacing.png
   :alt: spacing error over the mismatch samples

.. image:: plots/phase_noise.png
   :alt: phase-noise estimate against offset

The phase-noise figure is an estimate: Leeson's relation with the
specification's loaded Q of 8, the line's signal power, and the pairs' noise
from a small-signal noise analysis at their trip point. ngspice has no
periodic noise analysis.

Open items
----------

The phase spacing misses 4 degrees with mismatch at ss_hot in range A (see
the table); the rest of the error is the phase buffers' delay mismatch at
ss. The supply power from pwr_on's rise to ready at tt in range A is
28.87 mW against 20 mW. The detector's margin at
the smallest swing (ss_hot, range B) is 2.24 sigma of its untrimmed offset,
against 3 sigma, and one of 48 comparators in the detector's block bench
(16 mismatch samples) rose with no swing at all.

Layout
------

Only the tap (the pair, its header segment, the kick switch and its dummy,
the bank switch, the range-B half of the pair with its own header and footer) is drawn, 42 x 91.96 um. The ring line, the banks' MIM units
and the other blocks are placed by the integrator as the architecture
describes.

.. image:: rtwo_tap_layout.png
   :alt: rtwo_tap layout
