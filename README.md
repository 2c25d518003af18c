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

## Results

Every figure below comes from the schematic (xschem netlists with junction
areas, and the estimated wire loads of the SPICE levels), run by `signoff`.
No layout exists yet, so nothing here is extracted, and there is no model yet.

The table gives the figures of the first full sign-off run (`make test` on a
clean clone, signoff 1.6c, 59 minutes on 8 cores), at the typical corner
unless it names another.

| figure | limit | range A | range B | row |
|---|---|---|---|---|
| frequency, GHz | A 1.8 to 2.2, B 1.25 to 1.55 | 1.970 (tt), 1.945 (ff_hot) | 1.408 | freq_a, freq_b: open |
| enable to ready in rotation order, ns | at most 25 | 11.10 (tt), 10.34 (ff_hot) | 13.02 | ready_a, ready_b: open |
| enable to ready's rise, ns | | 9.37 | 10.81 | |
| second shot after the minimum off time, ns | | 10.07 | 13.02 | |
| phases in rotation order | 16 | 16 | 16 | function_tt: met |
| supply power enabled, mW | at most 20 | 19.47 | 29.28 (no limit) | power: met |
| seed swing at tap 0 after the kick, V | | 1.31 | 0.50 | |
| off-state current at ff_hot, uA | at most 60 | 28.5 | | off_current: met |
| adjacent spacing error, worst of 8 mismatch samples, deg | at most 4 | 3.81 (tt), 2.58 (ff_hot), 4.00 (ss_hot, 3 of 8 released) | 3.20 (tt), 2.28 (ff_hot), 5.95 (ss_cold), 6.12 (ss_hot) | spacing: open |

At ss_cold and ss_hot the first shot did not release the phases in either
range (ready stayed low), and the ff_hot run in range B stopped on a
"timestep too small" at 30 ns. These rows stay open, with their figures, in
`signoff/pending`. The CCIP's conductance per conductor (46 to 70 mS against
40 mS needed) is in `doc/design_notes.rst`, from a tap bench run once at tt,
ss_cold and ss_hot.

## Blocks

| cell | contents | ports |
|---|---|---|
| rtwo_tap | CCIP (low-threshold, L = 0.35 um), header segment, kick switch on lp and its dummy on ln, bank switch and bias, vsw decap | lp ln bp bn kick pwr_b bank_on vsw vdda vssa |
| rtwo_bank | two 15.8 um cap_mim_m3_1 units, lp-bp and ln-bn | lp ln bp bn |
| rtwo_buf | first inverter (L = 0.5 um), inverter on vsw, release gate on vdda behind two flops clocked on its own phase's falling edge, sense driver for the direction check | in out sense ready vsw vdda vssa |
| rtwo_det | peak detector on tap 0 and its zero-swing replica | inp inn det ref vsw vssa |
| rtwo_cmp | hysteretic PMOS-input comparator | det ref amp vsw vssa |
| rtwo_dir | samples ph2 and ph4 on ph0's rising edge; ready = amp, forward and arm | ph0 ph2 ph4 amp arm pwr_on ready vsw vdda vssa |
| rtwo_ctl | header driver, vsw_good, bank driver, kick one-shot with an RC stagger | pwr_on kick range_b vsw lp0 ln0 pwr_b bank_on k0..k7 vdda vssa |

Three port lists differ from the plan. rtwo_buf has a sense output in place
of arm, because ready already carries arm. rtwo_dir takes ph2 as well, to
reject a backward third harmonic. rtwo_ctl takes vsw, which vsw_good
watches. The line (`spice/rtwo_line.spice`) is a model, not a cell.

## Commands

Two commands do all of the set-up and the work:

| command | what it does |
|---|---|
| `make` | netlists every cell, builds the sequencer's simulation and gate views, and runs the top bench at tt in both ranges |
| `make test` | the same build, the pytest cases, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the project uses and calls `make test`.

The project needs the sign-off command `signoff`, installed on the machine.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Until
every row is met it ends `SIGNOFF OPEN`, with each open item listed in
`signoff/pending`.

The tools used are ngspice 45, xschem, Icarus Verilog, Yosys and Python 3 with
numpy and scipy, on the SKY130 kit under `$PDK_ROOT`.

## Ports

| port | dir | domain | function |
|---|---|---|---|
| en | in | vccd | shot enable, synchronous to clk |
| clk | in | vccd | 250 MHz reference |
| rst_n | in | vccd | reset, active low |
| range_b | in | vccd | 0 selects range A, 1 range B; latched at power-up |
| ph[15:0] | out | vdda | phases; ph[k] lags ph[0] by k x 22.5 deg; low until released |
| ready | out | vdda | oscillating, forward and armed; the phases are released with it |
| valid | out | vccd | ready seen by the sequencer, two cycles later |
| fault | out | vccd | no ready after one retry (held low in this release) |
| vdda, vssa, vccd, vssd | supply | | 1.62 to 1.98 V |

Each ph[k] leaves the macro at its own tap, so the TDC sampler that takes it
must sit at that tap. The load on each phase pin is at most the clock pin of
one sky130_fd_sc_hd__dfxtp_1 and 20 fF of wire, about 0.1 mm. The benches load
every phase exactly so. A longer wire slows the buffer and adds its power
(sixteen wires of 2.25 mm would take about 35 mW at 2 GHz).

The minimum time en must stay low between shots is six clk cycles (24 ns):
after en falls, arm drops on the next edge, pwr_on on the one after, and en is
then ignored for four cycles.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | the line model and the levels above the cells (ring, analog macro, sequencer views) |
| rtl/ | the wake-up sequencer, SystemVerilog |
| benches/ | top, phase and off benches, their post scripts, and block benches in benches/blocks/ |
| luzrot/ | Python: the phase extractor |
| scripts/ | the sequencer's gate netlist build |
| tests/ | pytest cases; inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## Open items

Everything that is not met or not built stands in `signoff/pending`, which
`signoff run` prints and CI shows. In short:

- The slow corners do not start yet. At ss_cold and ss_hot the first shot did
  not raise ready in either range, so freq_a, freq_b, ready_a, ready_b and
  function_corners stay open with the figures met at tt and ff_hot.
- The phase spacing with mismatch is open: it is met at tt and ff_hot, but
  reaches 6.1 deg at ss_hot in range B, and the phase bench does not release
  the phases at ss_cold in range A. The buffer's mismatch is about 1.0 ps
  sigma against 0.65 ps budgeted.
- The kick one-shot fires later than planned (0.77 ns after its conditions at
  tt), and an idle node of it can stop the top bench on a timestep failure.
- Not built yet: the tap layout with its DRC, LVS and extraction, the Python
  model, the sequencer's timeout, retry, fault, self-checking bench, reset
  test and OpenROAD flow, the four planted faults, and the datasheet.
- Each block's shortest bench has not been run yet at the crossings of the
  ranges (slow and cold, fast and hot at low supply).
