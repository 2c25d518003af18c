# Luzrot

Luzrot is a rotary traveling-wave oscillator (RTWO) hard macro on SKY130. It
gives a LiDAR receiver's time-to-digital converter sixteen clock phases 22.5
degrees apart, at 2.0 GHz in range A or 1.4 GHz in range B, and it is powered
up for each laser shot, so it must report ready within 25 ns of enable.

A differential line closed on itself through one Möbius crossing carries a
wave that goes round twice per period. Eight cross-coupled inverter pairs
(CCIP), one at each tap, cancel the line loss, as in *Topology,
Discontinuities and Dimension Effects on CMOS Rotary Traveling Wave
Oscillators* (Higuera Gonzalez et al.), section 2. Tap k gives ph[k] on the
plus conductor and ph[k+8] on the minus conductor. Switched MIM banks at the
taps select the range, an NMOS kick at each tap sets the direction of
rotation, and a detector, a comparator and a direction check raise ready.

```
 en,clk,rst_n,range_b       vccd                      vdda (always on)                vsw (header-gated)
 -----------------> [ luzrot_seq ] --pwr_on,kick,range--> [ rtwo_ctl ] --pwr_b, bank_on, k0..k7--> 8 x rtwo_tap + rtwo_bank
                         ^   |                                                                        | lp/ln of each tap
                         |   +--arm----------------------> [ rtwo_dir ] <-- sense of ph0, ph2, ph4 ---+--> 16 x rtwo_buf --> ph[15:0]
                         +----------- ready ---------------------+   ^                                |        ^ ready opens
                                                                     +-- amp <- rtwo_cmp <- rtwo_det <-+ tap 0 |  each gate
 ring: tap0 -seg0- tap1 - ... - tap7 -seg7 (crossing)- tap0, each segment a four-section RLC line model
```

## Results of the fourth release

The fourth release changes the tap (a range-B half of the CCIP, off in range
A), the phase buffer (one cell for all sixteen phases), the sense drivers (a
leaf of their own, a latch between opposite phases that runs only from amp
until forward), the ready logic (the pin rises once all sixteen gates are
open), the detector's reference (the line's common mode plus a set offset),
the detector's clear while the macro is off, the bank hold at power-down,
the direction check's clock, the line check that releases the kick, and the
benches.

Every figure below comes from `signoff run signoff/luzrot.toml` in `make
test` on a clean clone with an empty HOME (commit 8c66753, signoff 1.6c, 8 cores; its spec check took 80 minutes), on the
schematic netlists with the extracted tap (the Magic layout of rtwo_tap with
its wiring capacitance, simulated eight times in the line model), except
where the row says model. The datasheet (`doc/datasheet.rst`) has the table
of characteristics over the corners and its plots from the same run.

| figure | limit | range A | range B | row |
|---|---|---|---|---|
| frequency, GHz | A 1.8 to 2.2, B 1.25 to 1.55 | 1.852 (ff_hot) to 1.922 (ss_cold), 1.874 at tt | 1.312 (ss_hot) to 1.393 (ff_hot), 1.362 at tt | freq_a, freq_b: met, met |
| enable to ready in rotation order, ns | at most 25 | 12.8 (ff_hot) to 19.3 (ss_cold), 14.0 at tt | 13.1 (ff_hot) to 20.8 (ss_cold), 15.5 at tt | ready_a, ready_b: met, met |
| enable to ready with mismatch, 8 samples, ns | at most 25 | | 19.8 to 21.0 (ss_cold) | ready_mm_b: met |
| second shot in range B after a range-B shot cut off before ready, minimum off time, en 2.3 ns after a clk edge, ns | at most 25 | | 13.4 (tt) to 18.1 (ss_cold), 13.4 at tt | reshot_b: met |
| range-A shot after a range-B shot held past ready, minimum off time, en 2.3 ns after a clk edge, ns | at most 25 | 14.0 (tt) to 19.2 (ss_cold), 14.0 at tt | | reshot_ba: met |
| phases in rotation order | 16 | 16 at every corner | 16 at every corner | function_tt, function_corners: met |
| supply power enabled, sequencer's gate netlist counted, mW | at most 20 (target 18) | 19.14 (tt) | | power: met |
| supply power from pwr_on's rise to ready, mW | at most 20 | 28.87 (tt) | | wake_power: open |
| ready pin to ph15's first edge of the ordered run, periods (negative: the pin comes after it) | at most 0.5 | -3.39 (ss_cold) to -1.56 (ff_hot), -1.78 at tt | -2.84 (ss_cold) to -1.30 (ff_hot), -1.43 at tt | ready_lead: met |
| phase edges between en and open | 0 | 0 | 0 | edges_before_open: met |
| swing before the kick, % of the final swing | at most 10 | at most 0.86 | at most 0.49 | top_prekick, startup_prekick: met |
| direction after the kick | forward | forward at every corner | forward at every corner | startup_forward: met |
| start-up bench frequency, GHz | A 1.8 to 2.2, B 1.25 to 1.55 | 1.856 (ff_hot) to 1.921 (ss_cold), 1.879 at tt | 1.311 (ss_hot) to 1.395 (ff_hot), 1.364 at tt | startup_freq_a, startup_freq_b: met |
| pwr_on to open, 8 mismatch seeds, ns | A at most 15.9, B at most 15.6 | 9.74 (ss_cold) to 10.24 (ss_cold) | 10.10 (ss_hot) to 10.96 (ss_hot) | wake_mm_a, wake_mm_b: met, met |
| off-state current at ff_hot (flow netlist of the sequencer), uA | at most 60 | 47.5 (ff_hot) | | off_current: met |
| adjacent spacing error, worst of 8 mismatch samples, deg | at most 4 | 2.00 (tt), 1.55 (ff_hot), 3.59 (ss_cold), 5.40 (ss_hot) | 1.32 (tt), 1.13 (ff_hot), 2.57 (ss_cold), 3.77 (ss_hot) | spacing: open |
| largest change of a step across the phase window, deg | at most 0.1 | at most 0.083 | at most 0.085 | phase_drift: met |
| lowest bank plate over a power-down, V | at least -0.2 | | -0.127 (ff_hot) to -0.066 (ss_hot), -0.118 at tt | plate_min: met |
| equaliser off to the tap's first kick, least over the taps, ps | at least 0 | 309 (ff_hot) to 690 (ss_cold), 444 at tt | 313 (ff_hot) to 692 (ss_cold), 457 at tt | eq_lead: met |
| direction check alone: forward sets, gated forward sets, backward third harmonics | ready, ready, no ready | at every corner | | dir_forward, dir_forward_gated, dir_third_harmonic: met, met, met |
| model frequency against the transistor ring, % | at most 3 | 0.49 (ff_hot) to 1.25 (ss_cold), 0.63 at tt (both ranges) | | model_freq: met (model) |
| model frequency, GHz | B 1.25 to 1.55 | | 1.301 (ss_hot) to 1.386 (ff_hot), 1.353 at tt | model_freq_b: met (model) |
| phase noise at 1 MHz, dBc/Hz (estimate) | stretch: at most -105 | -124.5 (ss_cold) to -121.3 (ff_hot), -122.7 at tt | | phase_noise: met (model) |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | seq_bench, seq_reset: met |
| sequencer flow: violations, setup and hold slack (slow, fast, 5% derate) | 0, at least 0 | 0, 0.337 ns, 0.174 ns | | flow_violations, flow_setup, flow_hold: met |
| tap margin over the line loss | at least 1.5 | 1.87 (ss_hot) to 4.20 (tt) | 1.68 (ss_hot) to 4.10 (tt) | g_margin (rtwo_tap.toml): met |
| comparator hysteresis, delay, current | 30 to 60 mV, 700 ps, 100 uA | 35.4 (ss_cold) to 54.7 (ff_hot), 41.2 at tt mV; delay at most 600 ps; at most 89.9 uA | | cmp rows: met |

The five planted faults are caught: a bank unit at half size on the start-up
bench's range-B frequency (1.534 to 1.579 GHz) and on the model's (1.523 to
1.592 GHz), the kick stagger reversed (backward in both ranges), the old
divider reference (open never rose within the 19.3 ns record after pwr_on
in 5 of 8 seeds at ss_hot in range B, against 15.6 ns) and valid taken
before the synchroniser (960 failed checks). The macro's run ends SIGNOFF
OPEN, with spacing and wake_power its only failing rows, both in
`signoff/pending`; the tap's run (`signoff/rtwo_tap.toml`) ends SIGNOFF
PASS. The run took 106 minutes on 8 cores, six runs at a time for memory
(spec check 80 minutes, planted faults 24), and about 490 core-minutes in
the spec check's run folders alone, against the budget of 180
core-minutes and 30 minutes (pending ci_time).

The rows still open, each with its reason, stand in `signoff/pending`: the
spacing at ss_hot in range A, the wake-up power, and the project's own
detector margin, buffer sigma budget and CI time.

## Blocks

| cell | contents | ports |
|---|---|---|
| rtwo_tap | CCIP (low-threshold, L = 0.35 um) in two halves: an always-on half (16.4/11 um) and a range-B half (19/12.8 um) on its own hvt header and footer, switched from bank_on; equaliser (low-threshold transmission gate across lp and ln, held on until the kick), header segment, kick switch on lp and its dummy on ln, bank switch and bias, vsw decap; drawn in Magic | lp ln bp bn kick eq pwr_b bank_on vsw vdda vssa |
| rtwo_bank | two equal 16.9 um cap_mim_m3_1 units, lp-bp and ln-bn | lp ln bp bn |
| rtwo_buf | the same cell for all sixteen phases: first inverter (L = 0.5 um), inverter on vsw with a low-threshold PMOS on its timed edge, release gate on vdda behind two flops clocked on its own phase's falling edge and cleared while pwr_on is low; set_n, a NAND3 of n2, the opposite buffer's n1 (pair) and sense_en, for a sense latch (sense_en tied low where none sits, so n2 carries the same load in all sixteen); n1 out for the opposite buffer; opened, high once its gate is open | in out set_n sense_en n1 pair open opened pwr_on vsw vdda vssa |
| rtwo_sense | sense driver beside the buffers of ph0, ph2 and ph4 toward the direction check, and of ph15 toward the ready logic: a set-reset latch set by its buffer's set_n and reset by the opposite buffer's set_n, tapered in four stages (last 80/30 um) into a 3.2 mm line, held low while en is low | set_n rst_n en sense vsw vssa |
| rtwo_rdy | ready logic: the AND of the sixteen opened outputs into a flop clocked on ph15's falling edge, which drives the ready pin; enables ph15's sense driver from open until ready | o0..o15 ck15 ready vdda vssa en15 open |
| rtwo_det | peak detector on tap 0; its reference is the average of lp0 and ln0 plus a set offset toward vsw; both are held at vssa while pwr_b is high (macro off) | inp inn pwr_b det ref vsw vssa |
| rtwo_cmp | hysteretic PMOS-input comparator, biased by a gate-source voltage over a resistor | det ref amp vsw vssa |
| rtwo_dir | samples ph2 and ph4 on ph0's rising edge, cleared while arm is low; open = amp, forward and arm; sense_en = amp and not yet forward | ph0 ph2 ph4 amp arm pwr_on ready sense_en vsw vdda vssa |
| rtwo_ctl | header driver, vsw_good, bank driver holding bank_on until vsw has fallen, vsw pull-down while pwr_on is low, a check that tap 0's line is up (inverters on low-threshold NMOS), equaliser driver, kick one-shot fired once vsw_good and the line check are high, with an RC stagger started from the equaliser's release | pwr_on kick range_b vsw lp0 ln0 pwr_b bank_on eq k0..k7 vdda vssa |

Two port lists differ from the plan, and one cell is not in it. rtwo_tap
takes eq, and rtwo_ctl drives it, because the equaliser holds the ring still
until the kick. rtwo_dir drives sense_en as well, the enable of the sense
drivers; its ready output is the internal open signal. rtwo_rdy, the ready
logic, is a leaf of its own. The line (`spice/rtwo_line.spice`) is a model,
not a cell. `spice/luzrot_core.spice` holds the control, the ring, the
buffers, the sense drivers and the ready logic, which the start-up bench
shares with the analog macro.

Only rtwo_tap is drawn (`layout/rtwo_tap.tcl`, 42 x 91.96 um). It has a
configuration of its own, `signoff/rtwo_tap.toml`, with DRC, LVS and its
margin over the line loss; every bench of the macro simulates its extracted
netlist eight times, with the fingers Magic writes one by one merged
(`scripts/merge_fingers.py`). The drawn cell:

![rtwo_tap layout](doc/rtwo_tap_layout.png)

## Sequencer

`rtl/luzrot_seq.sv` is the wake-up sequencer in SystemVerilog, on vccd at
250 MHz, with its clock stopped by the kit's sky130_fd_sc_hd__dlclkp_1 while
idle. It appears in three views. The top bench, like the off bench, simulates the
flow's routed netlist in kit cells on vccd, so its supply current counts. `benches/seq/` holds a self-checking SystemVerilog
bench around a behavioural model of the macro and a reset test that counts
unknown outputs after reset, both in Icarus (the `seq` bench). `flow/` runs the
kit's stock OpenROAD flow on sky130hd and times the routed block at the slow
and fast corners with a 5% derate (the `flow` bench). The off bench
simulates the flow's routed netlist in kit cells (`build/flow/luzrot_seq_flow.spice`,
written by `scripts/flow_spice.py`), in place of the Yosys netlist that
earlier releases used.

## Model

`luzrot/model.py` predicts frequency, start-up time, phase-spacing error and
phase noise from block simulations that `benches/model/run_model.py` makes
at the sign-off corner (the `model` bench), and the same bench runs the
start-up bench's circuit in steady rotation in each range to compare
frequencies. The design notes describe each term and compare the model with
the transistor benches at every corner. The phase-noise figure is an estimate
from Leeson's relation with the specification's Q of 8 and the pair's noise
from `.noise` at its trip point.

## Commands

Two commands do all of the set-up and the work:

| command | what it does |
|---|---|
| `make` | installs the Python packages the scripts import (numpy, scipy, pytest, matplotlib, through `pip install -e ".[test,doc]"`), netlists every cell, draws and extracts the tap, builds the sequencer's simulation and gate views, runs the sequencer through the OpenROAD flow, and runs the top bench at tt in both ranges |
| `make test` | the same build, the pytest cases, then `signoff run` on every configuration in `signoff/` (the macro and the tap) |

`make crossings` runs each block's shortest bench once at the crossings of
the specification's ranges (slow and cold, fast and hot at low supply, fast
devices with slow passives, slow devices with fast passives) and writes what
each printed to `doc/crossings.rst`. It is not part of CI.

`.ci/run` checks for the tools the project uses, installs the system
packages that are missing, and calls `make test`. `make plots RUN="..."`
draws the datasheet's plots from the last sign-off run in `build/signoff`
(`scripts/datasheet_plots.py`); it is not part of CI.

The project needs the sign-off command `signoff`, installed on the machine.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Until
every row is met it ends `SIGNOFF OPEN`, with each open item listed in
`signoff/pending`.

The tools used are ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog,
Yosys, OpenROAD with the OpenROAD flow scripts (ORFS, under `$FLOW_HOME`) and
Python 3 with numpy, scipy and matplotlib, on the SKY130 kit under
`$PDK_ROOT`.

The phase extractor reads every phase at one level, the trip point of the
TDC input (the CLK pin of sky130_fd_sc_hd__dfxtp_1). Each bench that reads
phases measures it in its own deck, at its own corner, on a replica of that
flop's clock inverter with its input tied to its output (0.807 V at tt;
`benches/tdc_load.spice`), and the post script reads it from the run folder. A phase must also swing at least
80% of the supply.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| en | in | vccd | shot enable, synchronous to clk |
| clk | in | vccd | 250 MHz reference |
| rst_n | in | vccd | reset, active low |
| range_b | in | vccd | 0 selects range A, 1 range B; latched at power-up |
| ph[15:0] | out | vdda | phases; ph[k] lags ph[0] by k x 22.5 deg; low until released |
| ready | out | vdda | all sixteen phase gates open (oscillating, forward and armed); it rises on ph15's first falling edge after the last gate opened, so at most half a period before ph15's next rising edge, and every phase's pulses after it are whole |
| valid | out | vccd | ready seen by the sequencer, two cycles later |
| fault | out | vccd | no ready after one retry; high until en falls |
| vdda, vssa, vccd, vssd | supply | | 1.62 to 1.98 V |

Each ph[k] leaves the macro at its own tap, so the TDC sampler that takes it
must sit at that tap. The load on each phase pin is at most the clock pin of
one sky130_fd_sc_hd__dfxtp_1 and 20 fF of wire, about 0.1 mm. The benches load
every phase exactly so. A longer wire slows the buffer and adds its power
(sixteen wires of 2.25 mm would take about 35 mW at 2 GHz).

The minimum time en must stay low between shots is six clk cycles (24 ns):
after en falls, arm drops on the next edge, pwr_on on the one after, and en is
then ignored for four cycles. The same four-cycle hold-off follows the
release of rst_n, so en is seen at the fifth clk edge after it. With no ready
16 cycles after a kick the sequencer powers the macro down for four cycles
and kicks once more; a second miss raises fault until en falls. The
datasheet (`doc/datasheet.rst`) gives the timing.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | the line model and the levels above the cells (ring, analog macro, sequencer views) |
| rtl/ | the wake-up sequencer, SystemVerilog |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the script that runs and times it |
| layout/ | the tap's Magic Tcl script and its plot script |
| benches/ | top, start-up, phase, direction and off benches, their post scripts, the crossings configuration, block benches in benches/blocks/, the model's block decks and runner in benches/model/, the sequencer's SystemVerilog benches in benches/seq/ |
| luzrot/ | Python: the phase extractor and the model |
| scripts/ | the sequencer's gate netlists (Yosys and flow), the finger merge of the extracted tap, the crossings run, the datasheet's plots |
| tests/ | pytest cases; inputs in tests/cases/; planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the plots |

## Open items

Everything that is not met or not built stands in `signoff/pending`, which
`signoff run` prints and CI shows. In short: the phase spacing at ss_hot
in range A, the wake-up power from pwr_on, the detector's margin against its
offset, the buffer's sigma budget and the time CI takes.

`make crossings` writes `doc/crossings.rst`.
