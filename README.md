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

## State of the fourth release

The fourth release changes the tap (a range-B half of the CCIP, off in range
A), the phase buffer, the sense drivers (a leaf of their own, a latch between
opposite phases that runs only from amp until forward), the ready logic (the
pin rises once all sixteen gates are open), the detector's reference, the
bank hold at power-down and the benches. It has no complete sign-off run
yet. The clean-clone run of commit 481f7dc was stopped in its planted
faults: eight runs at once ran the machine out of memory (a top-bench run
holds 2.8 GB), and its trip replica did not settle in some mismatch draws of
the phase bench; both are changed since (`make signoff` runs at most one run
a 3.5 GB of memory; the replica is the kit flop's clock inverter on its own).
The clean-clone run of commit e629106 then ended its spec check in errors:
the phase bench at ff_hot in range B stopped at its first step in 4 of 8
samples, and the model bench found no operating point at ss_cold and too few
released edges at ss_hot (design notes, fourth release). Figures of this release
(schematic cells with the extracted tap):

- top bench in the run of e629106: enable to ready in range A 14.1 ns at
  tt, 20.4 at ss_cold, 19.7 at ss_hot, 12.8 at ff_hot (1.852 to 1.928 GHz);
  in range B 15.6, 22.8, 20.3 and 13.1 ns (1.312 to 1.393 GHz); power at
  tt in range A 19.13 mW (target 18 mW not reached), wake-up power from
  pwr_on 28.66 mW (row wake_power, 20 mW: open); second shot 12.0 ns at tt
  and 18.7 ns at ss_cold (row reshot_b);
- phase spacing in the run of e629106, worst of 8 samples: 2.33 deg at tt
  and 1.79 at ff_hot in range A, 1.71 and 1.35 (4 samples) in range B;
  4.79 and 3.49 at ss_cold; 5.92 and 4.72 at ss_hot (open);
- in the same run: off current at ff_hot 43.9 uA; power-down plates
  -0.066 to -0.127 V (row plate_min); equaliser lead 309 to 692 ps (row
  eq_lead);
- wake-up with mismatch: open 10.3 to 12.0 ns after pwr_on in all 8 seeds
  at ss_hot in range B; 10.8 to 13.6 ns in 7 of 8 seeds at ss_cold in range
  A (open: the direction check's second flop misses a short clock half in
  seed 2).

The tables below are those of the third release.

## Results of the third release

Every figure below comes from `signoff run signoff/luzrot.toml` in `make
test` on a clean clone (signoff 1.6c, 8 cores, commit ddfe263), on the
schematic netlists with the extracted tap (the Magic layout of rtwo_tap with
its wiring capacitance, simulated eight times in the line model), except
where the row says model. The datasheet (`doc/datasheet.rst`) has the table
of characteristics over the corners and its plots from the same run.

| figure | limit | range A | range B | row |
|---|---|---|---|---|
| frequency, GHz | A 1.8 to 2.2, B 1.25 to 1.55 | 1.876 (ff_hot) to 1.933 (ss_cold), 1.892 at tt | 1.323 (ss_hot) to 1.412 (ff_hot), 1.377 at tt | freq_a, freq_b: met |
| enable to ready in rotation order, ns | at most 25 | 11.4 (tt), worst 15.1 (ss_cold) | 12.5 (tt), worst 20.2 (ss_hot) | ready_a, ready_b: met |
| second shot after the minimum off time, ns | at most 25 | | 10.4 (tt), 12.3 (ss_cold) | reshot_b: met |
| phases in rotation order | 16 | 16 at every corner | 16 at every corner | function_tt, function_corners: met |
| supply power enabled, mW | at most 20 | 19.88 (tt) | | power: met |
| supply power from en to ready, mW | at most 20 | 19.46 (tt) | | wake_power: met |
| phase edges before ready | 0 | 0 | 0 | edges_before_ready: met |
| swing before the kick, % of the final swing | at most 10 | at most 0.46 | at most 0.52 | top_prekick, startup_prekick: met |
| direction after the kick | forward | forward at every corner | forward at every corner | startup_forward: met |
| off-state current at ff_hot (flow netlist of the sequencer), uA | at most 60 | 39.8 | | off_current: met |
| adjacent spacing error, worst of 8 mismatch samples, deg | at most 4 | 1.96 (tt), 1.14 (ff_hot); 7.39 (ss_cold), 5.34 (ss_hot) | 1.42 (tt), 0.92 (ff_hot), 3.31 (ss_cold); 4.23 (ss_hot) | spacing: open |
| model frequency against the transistor ring, % | at most 3 | 1.06 to 2.26 | 0.58 to 1.21 | model_freq: met (model) |
| model frequency, GHz | B 1.25 to 1.55 | 1.901 to 1.948 | 1.314 to 1.404 | model_freq_b: met (model) |
| phase noise at 1 MHz, dBc/Hz (estimate) | stretch: at most -105 | -121.2 (tt), -120.0 to -124.5 | | phase_noise: met (model) |
| start-up, enable to ready, ns | | 10.2 to 15.0 | 11.4 to 21.8 | printed by the model |
| sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | seq_bench, seq_reset: met |
| sequencer flow: violations, setup and hold slack (slow, fast, 5% derate) | 0, at least 0 | 0, 0.337 ns, 0.174 ns | | flow_violations, flow_setup, flow_hold: met |
| ready to the last phase's first pulse, ns (plan: 0.8) | | 1.77 (tt), 1.66 to 2.22 | 2.29 (tt), 2.09 to 2.70 | printed by the top bench |
| tap margin over the line loss | at least 1.5 | 3.66 (ss_hot) to 8.21 | 1.55 (ss_hot) to 3.83 | g_margin (rtwo_tap.toml): met |
| comparator hysteresis, delay, current | 30 to 60 mV, 700 ps, 100 uA | 35.4 to 54.7 mV, at most 600 ps, at most 89.9 uA over the corners | | cmp rows: met |

The four planted faults are caught: a bank unit at half size on the start-up
bench's range-B frequency (1.55 to 1.61 GHz) and on the model's (1.54 to
1.62 GHz), the kick stagger reversed (backward in both ranges), and valid
taken before the synchroniser (960 failed checks). The run took 23.7 minutes
on 8 cores and 137 core-minutes (the run folders under `build/signoff`,
eight runs sharing the cores). The spacing at ss_cold and ss_hot is open: see
below.

## Blocks

| cell | contents | ports |
|---|---|---|
| rtwo_tap | CCIP (low-threshold, L = 0.35 um) in two halves: an always-on half (16.4/11 um) and a range-B half (19/12.8 um) on its own hvt header and footer, switched from bank_on; equaliser (low-threshold transmission gate across lp and ln, held on until the kick), header segment, kick switch on lp and its dummy on ln, bank switch and bias, vsw decap; drawn in Magic | lp ln bp bn kick eq pwr_b bank_on vsw vdda vssa |
| rtwo_bank | two equal 16.9 um cap_mim_m3_1 units, lp-bp and ln-bn | lp ln bp bn |
| rtwo_buf | the same cell for all sixteen phases: first inverter (L = 0.5 um), inverter on vsw with a low-threshold PMOS on its timed edge, release gate on vdda behind two flops clocked on its own phase's falling edge and cleared while pwr_on is low; set_n, a NAND3 of n2, the opposite buffer's n1 (pair) and sense_en, for a sense latch (sense_en tied low where none sits, so n2 carries the same load in all sixteen); n1 out for the opposite buffer; opened, high once its gate is open | in out set_n sense_en n1 pair open opened pwr_on vsw vdda vssa |
| rtwo_sense | sense driver beside the buffers of ph0, ph2 and ph4 toward the direction check, and of ph15 toward the ready logic: a set-reset latch set by its buffer's set_n and reset by the opposite buffer's set_n, tapered in four stages (last 80/30 um) into a 3.2 mm line, held low while en is low | set_n rst_n en sense vsw vssa |
| rtwo_rdy | ready logic: the AND of the sixteen opened outputs into a flop clocked on ph15's falling edge, which drives the ready pin; enables ph15's sense driver from open until ready | o0..o15 ck15 ready vdda vssa en15 open |
| rtwo_det | peak detector on tap 0; its reference is the average of lp0 and ln0 plus a set offset toward vsw | inp inn det ref vsw vssa |
| rtwo_cmp | hysteretic PMOS-input comparator, biased by a gate-source voltage over a resistor | det ref amp vsw vssa |
| rtwo_dir | samples ph2 and ph4 on ph0's rising edge, cleared while arm is low; open = amp, forward and arm; sense_en = amp and not yet forward | ph0 ph2 ph4 amp arm pwr_on ready sense_en vsw vdda vssa |
| rtwo_ctl | header driver, vsw_good, bank driver holding bank_on until vsw has fallen, vsw pull-down while pwr_on is low, equaliser driver, kick one-shot with an RC stagger started from the equaliser's release | pwr_on kick range_b vsw lp0 ln0 pwr_b bank_on eq k0..k7 vdda vssa |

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
`signoff run` prints and CI shows. In short: the phase spacing at ss_hot, the
wake-up power from pwr_on, the wake-up with mismatch at ss_cold in range A
(one seed of eight), the detector's margin against its offset, the buffer's
sigma budget and the time CI takes.

`make crossings` writes `doc/crossings.rst`.
