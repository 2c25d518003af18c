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
