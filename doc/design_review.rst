Design review
=============

This table lists the findings of the design review of the sample-and-hold
plan (O, L and B, from its sections Ordinary operation, Limits and mode
changes and Budgets), of a second review (R), of the review of the sizing
point (P), of the review of the switched-capacitor CMFB (Q) and of the
review of the design against its parasitics (E) and of the review of the
settling target (F), each with its fix and the
test or run that covers it. Where that test or run comes with a part that is
not built yet, the last column says so and gives you the pending row key that
holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 29 29

   * - Finding
     - Severity
     - Failing case
     - Fix (or the reason for none)
     - Covered by
   * - O1
     - high
     - A five-transistor booster with an nfet pair can't pull the pfet
       cascode gate low enough, so its input devices fall into triode and
       the gain stays near 64 dB.
     - The pfet cascodes get folded-cascode boosters with an nfet input
       pair, or they become pfet_01v8_lvt devices, whichever the ota_op
       bench shows in saturation with 50 mV to spare at every corner.
     - The pfet cascodes are pfet_01v8 at 0.3 um with folded-cascode
       boosters of an nfet pair, since the boosters must reach 0.43 V at
       ss_cold. On the OTA schematic in `signoff run
       signoff/sample_hold.toml`, ota_op's least saturation margin over
       every biased device, boosters included, is 54.99 mV at ss_hot, and
       ota_ac's gain is 88.2 dB at ff_hot, in `signoff sim` of the
       schematic on commit b4a25ca. On the OTA's reduced extraction in the
       spec run of the same layout the gain is 87.9 dB at ff_hot and the
       margin 50.65 mV at ff_cold, and both rows pass.
   * - O2
     - high
     - With folding sources weaker than the tail, a full slew cuts off one
       cascode at each hold edge, and the slow recovery of its booster
       leaves about 5% error.
     - Each folding source carries at least 1.25 times the tail current
       (1.25 mA against a 1.0 mA tail in the architecture's planned split),
       and each booster's output swing is clamped.
     - Each booster output has a clamp, an nfet_01v8_lvt from VDD on each
       nfet cascode gate and a pfet_01v8_lvt to VSS on each pfet cascode
       gate, gated by the cascode references. In the ota_op runs of
       `signoff run signoff/sample_hold.toml` every clamp carries at most 5
       nA (ff_hot) at the quiescent output and at both ends of the swing,
       against the 114 uA and more of its booster, so it stays off in
       normal operation. The settle bench that prints the least cascode
       current and the booster excursion is not built yet and waits under
       sample_hold:spec:settling. The mirrors that set the currents are
       held to a 1% ratio error by the primitive rows mirror_fold_ratio and
       mirror_sink_ratio.
   * - O3
     - high
     - The noise budget took kT/Cs and a noise factor of 1, while the
       planned bias gives about 154 uV against the 150 uV limit.
     - The sampled term is counted as 2kT/(beta Cs), Cs rose to 3 pF and the
       sources and sinks sit near 0.2 V of Vdsat. The rest of the budget now
       follows B1, and the sizing script computes the noise factor.
     - .noise on the static hold case at ss_hot and ff_hot with each
       device's share, compared with the sizing script. The noise bench is
       not built yet and waits under sample_hold:spec:noise. The sizing
       script's noise table, from `make sizing`, is what it will be compared
       with.
   * - O4
     - medium
     - A noise figure from 100 trnoise cycles scatters by about 7%, so a
       design with real margin would still fail some runs at random.
     - The noise row reads the deterministic .noise result, and trnoise is
       only its cross-check, on 400 samples.
     - The noise bench run 20 times at tt on one netlist, printing the
       spread of both figures. It comes with the noise bench, which is not
       built yet and waits under sample_hold:spec:noise_model.
   * - O5
     - medium
     - The CMFB senses the outputs inside the ota cell, so no probe at the
       outputs can break the common-mode loop.
     - CMSP and CMSN are ports of the ota cell, tied to the outputs one level
       up, and the sense pairs run at more than 0.3 V of overdrive.
     - The loop bench puts a Tian probe in each sense line and reads the CM
       margin at 0 V and at plus and minus 0.4 V. In `signoff run
       signoff/sample_hold.toml` on the schematic, the least CM margin is
       71.5 degrees at ss_hot, in the sample phase, and ota_op's CM error
       is at most 3.9 mV (ff_hot). The CMFB is switched-capacitor after P2, so there are no
       sense pairs. On the extracted OTA in the sign-off run on commit
       4c802bd both rows pass, with 72.1 degrees at ss_cold and 8.7 mV at
       ff_hot.
   * - L1
     - high
     - At ss_cold a standard transmission gate reaches 2 kOhm at 0.9 V and
       over 11 kOhm at 1.0 V, which costs the hold loop phase and slows
       sampling.
     - S2, S3 and S4 are lvt devices. S2 and S3 stay under 400 Ohm from
       0.5 V to 1.3 V at every corner, and S4 under 100 Ohm after B3.
     - The rows tg_s4_ron, tg_s3_ron and sw_s2_ron on the extracted
       switches at five corners. In `signoff run signoff/primitives.toml`
       they read 83 Ohm and 309 Ohm at ss_cold and 90 Ohm at ss_hot. The
       loop bench at plus and minus 0.4 V output passes on the extracted
       OTA, 55.6 degrees at ff_cold at worst.
   * - L2
     - high
     - The booster of the pfet cascodes can't reach the gate voltage they
       need at any corner, so the gain row fails everywhere. This is O1
       found again.
     - As for O1. An lvt cascode keeps L at 0.7 um or more, so a halved L
       still has a model.
     - As for O1. The OTA uses pfet_01v8 cascodes at 0.3 um, so the lvt
       limit does not arise, and a halved cascode is 0.15 um, which the kit
       models. The library's parameter checks refuse a pfet_01v8_lvt
       shorter than 0.35 um, and the project's own tests try that limit
       just past it.
   * - L3
     - high
     - The plan's own current split and Vdsat put the noise at 166 to
       214 uV. This is O3 found again.
     - As for O3 and B1.
     - As for O3, under sample_hold:spec:noise and the sizing script's noise
       table.
   * - L4
     - high
     - The rows as first written needed about 6,360 cycles, at several
       times the CPU a cycle that 35 minutes on 2 cores allows.
     - Transients run at reltol 1e-4 with breakpoints and start from an
       operating point. The tight-tolerance check runs once at tt outside
       CI. The check and mismatch FFTs use 64-sample records, and the
       architecture budgets about 4,500 cycles. A conflict with the
       60 minutes is reported, and no row is dropped.
     - A timed 20-cycle supply run, recorded beside the cycle budget. It is
       covered only once the sample_hold cell exists, because the per-cycle
       cost is measured on its first extraction. It waits under
       todo:cell:sample_hold and sample_hold:spec:supply_current. The
       tight-tolerance reruns wait under todo:make:accuracy.
   * - L5
     - medium
     - Halving a cascode's L may leave a well-boosted design above 70 dB,
       and a planted fault might crash a run instead of failing its row.
     - The sizing script predicts the gain drop, and if the margin is larger
       the fault is listed as a miss from the start. The design is never
       weakened to catch it. An lvt cascode keeps L at 0.7 um or more.
       Post-processors fail only on a missing or unreadable record and
       print failing figures otherwise.
     - tests/faults/cascode_l_halved.patch draws both mirrors' cascodes at
       0.15 um and runs ota_gain on the schematic. In `signoff run
       signoff/sample_hold.toml` the gain falls from 88.4 to 75.6 dB at
       ff_hot and stays over 70 dB at every corner, as `make sizing`
       predicts (3.5 dB of drop against 8.0 dB of margin in its simpler
       model), so the fault is the listed miss
       sample_hold:faults:cascode_l_halved and shows a failing figure, not
       an error. The bootstrap fault is planted against boot_ron in the
       primitives and its SFDR half waits under
       todo:fault:bootstrap_plate_open. The mirror and OTA post steps fail
       only on a missing or garbled record, and the project's own tests
       check both.
   * - B1
     - high
     - The OTA's real excess noise factor is near 4, not 1.33, which puts
       the total noise at 171 to 204 uV.
     - A 1.2 pF MIM capacitor Cd across the outputs raises the effective
       load to about 4 pF, with Cs at 3 pF, gm of at least 5.1 mS and a
       1.0 mA tail. The block then takes about 3.5 mA of the 4 mA. The
       sizing script takes gamma and gm/Id from one-device runs and must
       show one point that meets noise, settling and current before the OTA
       is drawn.
     - The F table of the sizing script, from `make sizing`. It reads F near
       5 rather than 4, so Cd went from 1.2 pF to 1.5 pF there. Then .noise on the static hold case at ff_hot and
       ss_hot against the budget, which waits under
       sample_hold:spec:noise, and the current under
       sample_hold:spec:supply_current.
   * - B2
     - high
     - The lowest saturated output of the booster's nfet pair sits 0.30 to
       0.46 V above the gate voltage the pfet cascode needs. This is O1
       found a third time.
     - As for O1, with 40 to 60 uA more for each folded-cascode booster.
     - As for O1. Each pfet cascode booster takes 200 uA from VDD, more
       than the review's estimate, because its branch current sets the pole
       inside the booster. With 10 uA in each branch, `signoff sim
       signoff/sample_hold.toml loop` read a least phase margin of 48.8
       degrees (ff_cold) against 65.8 degrees with 30 uA, both with the
       input pair at its earlier 10 fingers a side. In `signoff sim
       signoff/sample_hold.toml ota_ac` the pfet and nfet cascode boosters
       reach 246 to 338 MHz and 252 to 364 MHz, above the loop bench's
       crossover of 219 to 332 MHz and below the OTA's second pole of 846
       to 1134 MHz at each corner, though only by 2% at ff_cold for the
       pfet booster. The current counts in the sizing page's 3.61 mA and
       against sample_hold:spec:supply_current.
   * - B3
     - high
     - With standard devices the flip switch S4 costs at least 27 degrees
       of phase at any width and adds about 90 uV of noise that the budget
       left out.
     - S4 is an lvt transmission gate of at most 100 Ohm, and its
       resistance is carried in both the phase margin and the noise budget
       (38 uV at 100 Ohm).
     - The Ron sweep from 0.5 V to 1.3 V at all corners in the row
       tg_s4_ron, at most 100 Ohm, which reads 83 Ohm at ss_cold in
       `signoff run signoff/primitives.toml`. The loop bench at ss_cold
       passes on the extracted OTA with 57.4 degrees, and the noise share
       waits under sample_hold:spec:noise.
   * - B4
     - high
     - The review's stand-in runs put the rows at about 84 minutes on
       2 cores, and a netlist of the block's real size would exceed
       signoff's 30-minute limit for a single run.
     - The shorter records and cycle budget of L4, a target of 0.3 s a
       cycle, fewer and wider fingers, and the project's own extraction
       with merged fingers if signoff's is too slow.
     - A timed fft run at tt on the extracted netlist, multiplied by the
       cycle table, then one whole signoff run on 2 cores. It is covered
       only once the sample_hold cell exists. The extracted ota took 33.5 s
       a cycle with KLU and 302 s without it (the page "The hold loop with
       its parasitics" in doc/, section Cost of a clocked run). It waits
       under todo:cell:sample_hold, todo:make:reduction and
       sample_hold:spec:sfdr.
   * - B5
     - medium
     - With 100 samples a true 160 uV passes one run in five and a true
       134 uV sometimes fails, so the row would flip on unrelated edits.
       This is O4 found again.
     - As for O4.
     - A post-processor test that feeds Gaussian records of known sigma, at
       100 and 1000 samples, and checks the reported spread. It comes with
       the post-processor of the noise bench, which is not written yet and
       waits under sample_hold:spec:noise_model.
   * - R1
     - high
     - The slewing budget gave each output the whole tail current, but each
       side gets only about half, so a full step takes about 10 ns where
       9 ns are allowed.
     - The sizing script takes half the tail current for each side and
       models slewing followed by linear settling, which ends where the
       pair turns linear. At the chosen point it gives 3.2 ns of slewing
       at ss_cold and, through the two-pole loop with the extracted
       cells' margins, 7.62 ns in all at ff_hot, within the 8 ns that the
       clock delay leaves. The architecture's sizing basis still gives the older
       1.5 ns slewing figure.
     - The sizing script's tests and its table, from `make sizing`. The
       settle bench later measures the result under
       sample_hold:spec:settling.
   * - R2
     - medium
     - Nothing fixes where the hold edge is, so settling could be counted
       from phi2 rising, about 1 ns later than from CLK falling.
     - The hold edge is CLK falling through half of VDD (0.9 V) at the
       sample_hold port. The sizing script subtracts a budget for the delay
       from CLK to S4 from the 9 ns.
     - The settle bench, which is not built yet. Its pending row
       sample_hold:spec:settling says it counts the 9 ns from CLK falling.
       The sizing script takes a 1 ns delay budget.
   * - R3
     - high
     - Without the OTA, the flip switch in the stress bench shares the plate
       charge with the reset outputs, so the bench would read about 1.7 V
       where the worst case is estimated at about 1.9 V.
     - The boot bench holds the OTA as well and alternates the input
       between both full-scale ends. The 1.8 V limit stays.
     - The primitive's boot_stress row runs the alternation on the
       extracted switch alone, with 3 pF on OUT holding the previous sample
       and the clock port driven through kit inverters. In
       `signoff sim signoff/primitives.toml boot_stress` at the five corners
       its worst pair reads 1.789 V on the extracted cell and 1.785 V on the
       subcircuit, both PB to VSS at ss_hot, and S1's gate to OUT keeps at
       least 179 mV. The
       bench with the OTA in place still waits under
       sample_hold:spec:switch_stress, because the sampling network is not
       drawn yet.
   * - R4
     - high
     - The helper nfets on the boosted node have their bulk at VSS, so their
       drain and gate sit near 3 V from their bulk by construction.
     - Every nfet on the boosted node gets an isolated p-well, checked on
       the schematic first.
     - The bootstrap_switch primitive draws every nfet with a terminal on
       the boosted node (the bottom-plate switch from IN, the two devices
       that pull Mg's gate to the bottom plate, the discharge cascode, and
       S1 with its bulk switch) in an isolated
       p-well in deep n-well, tied to its source, and signoff's LVS matches
       those bulks. The discharge cascode's inner node is held at VH while
       the gate is boosted. boot_stress reads every terminal pair of these
       devices on the extracted netlist at five corners, and the block's
       switch_stress repeats it under sample_hold:spec:switch_stress.
   * - P1
     - high
     - At 125 C the sinks' and sources' Vdsat reaches the 0.25 V that a fixed
       bias leaves on their drains, so they fall into triode, and the nfet
       stack needs 0.54 V at ss_hot where the swing leaves 0.5 V.
     - VREFN and VREFP come from replicas of the sinks and sources that track
       Vdsat plus about 60 mV at every corner. The sinks are not widened,
       because a wider sink raises F. The nfet cascodes are sized for
       0.10 V or less at ss_hot (after Q3), and the sizing script checks
       both stacks at both ends of the swing.
     - VREFN and VREFP are the inner nodes of the mirrors' input branches,
       whose cascode gates come from stacks of ten nfet and eight pfet 0.3
       um devices, so each reference follows its device's Vdsat plus 60 to
       70 mV. `make sizing` prints both stacks at both ends of the swing
       (0.460 V and 0.479 V against 0.5 V at ss_hot). The layout draws the
       nfet stack's fingers 5.1 um and the pfet stack's 9.4 um wide. On the
       schematic, ota_op's least margin over the quiescent point and both
       ends of the swing is 54.99 mV at ss_hot, and on the reduced
       extraction 50.65 mV at ff_cold, both on commit b4a25ca.
   * - P2
     - high
     - A continuous-time CMFB can't bias its sense pairs at ss_cold, because
       an nfet_01v8_lvt gate at 0.9 V with 0.3 V of overdrive has its source
       at 0 V and a pfet_01v8_lvt's lands above VDD.
     - The CMFB is switched-capacitor. Sense capacitors run from the outputs
       to the shared sink gates, refresh capacitors sit between VCM and the
       sink bias, and the static benches hold the control node with a
       bench-only servo (after Q1). Cc counts in CLeff.
     - On the OTA schematic in `signoff run signoff/sample_hold.toml`,
       ota_op's CM error is at most 3.9 mV (ff_hot) and the loop bench's
       least CM margin, with the servo open at the loop's frequencies, is
       71.5 degrees (ss_hot, sample phase). `signoff sim signoff/sample_hold.toml
       ota_startup` clocks the OTA in the hold network from both rails with
       Cc and Cr empty. With Cr / Cc = 0.25 it had not settled after 30
       cycles at tt, ss_cold or ff_hot, partly because the nfet_01v8_lvt
       refresh switches pass no more than about 1.06 V from an output near
       the top rail (a diagnostic run at ss_cold), so Cr is 0.2 pF, as
       large as Cc. From the rail states that the bench sets with .ic, the
       output CM then comes within 10 mV and stays there by 358.7 ns at
       worst (ss_cold, from the bottom rail) against the startup row's
       400 ns. A start from a supply ramp takes longer, and the project has
       not run one.
       cm_error and cm_phase_margin pass on the extracted OTA, and the
       startup row waits under sample_hold:spec:startup, on the
       sample_hold cell's own bench.
   * - P3
     - high
     - A bootstrap capacitor charged to exactly VDD is kicked to 1.81 to
       1.82 V when its charging devices are released, at every corner and
       in either order, and several device pairs sit at exactly 1.8 V.
     - Cb is charged below VDD, to VDD less a threshold or to a reference
       about 60 mV down, and every pair on the boosted node, a bulk or Cb
       keeps 50 mV under 1.8 V in its steady states. The bench drives the
       clock ports through kit-device inverters.
     - Cb is charged through a diode-connected pfet_01v8_lvt to VDD less
       its threshold, 1.23 to 1.53 V in hold at the five corners on the
       extracted cell, in steady clocking only. The diode conducts below
       its threshold, so after a long hold with PHI low Cb sits closer to
       VDD, and the first cycle then exceeds 1.8 V. Every device that PHI
       drives sits on the cell's own rails VH and VL, inside the supplies,
       because the kit inverters in the bench overshoot the rails on a
       lightly loaded port. boot_stress prints each edge's worst pair and
       margin and the least steady margin of every pair from the second
       clock cycle on. In `signoff sim signoff/primitives.toml boot_stress`
       the worst pair is 1.789 V at ss_hot and the least steady margin
       152.0 mV at ss_hot (VH to VSS) on the extracted cell, and 1.785 V
       and 134.0 mV on the subcircuit.
       The block's switch_stress still waits under
       sample_hold:spec:switch_stress.
   * - P4
     - medium
     - The sizing page's CLeff leaves out S4's channel, the Cs bottom plate's
       parasitic and the cascode drains, which together move settling from
       7.64 ns to about 9.2 ns against 8.0 ns.
     - The Cs array's shield is drawn on metal1 under the whole array. The
       sizing script will count the measured loads in CLeff and cut Cd by
       half of what they add on each side, and the spare 0.5 mA goes to the
       tail if settling is still short.
     - The cs_array cell, signed off in signoff/primitives.toml with its
       metal1 shield, whose extraction puts about 0.1 pF from each bottom
       plate to the shield net. `make sizing` now counts S4, the plate, the
       cascode drains and Cc in CLeff and cuts Cd by half of what they add
       at tt. With the measured noise factor the load also had to rise, so
       Cd is 1.805 pF less the 0.829 pF cut, 0.976 pF, drawn as cd_array's
       four 10.9 um units. The page gives 7.62 ns of settling at ff_hot
       through the two-pole loop against 8.0 ns, and 8.00 ns at ss_hot
       with one pole, and the loop bench reads a crossover of 191 MHz at
       ss_hot on the schematic and 181 MHz with the library cells
       extracted. Settling itself waits under sample_hold:spec:settling.
   * - Q1
     - high
     - A servo that forces the output common mode to VCM holds a state that
       the clocked circuit never reaches, so the CM error row could not
       fail and the other static rows would be read at the wrong common
       mode.
     - The bench servo holds V(out CM) - V(CMFB) = V(VCM) - V(sink bias)
       through 1 TOhm with high gain, and cm_error_mv is read there. A
       replica bias at the sinks' own Vds brings the error to about 2 mV.
     - ota_op's bench servo holds that state with a gain of 10^6, and the
       sink bias is the sink mirror's input branch at VREFN, the sinks' own
       Vds. In `signoff run signoff/sample_hold.toml` on the schematic the
       CM error is +0.13, +3.17, -0.11, +0.08 and -3.82 mV at tt, ss_cold,
       ss_hot, ff_cold and ff_hot. The settle bench is not built yet, so
       the comparison runs once against the end of the ota_startup runs, a
       clocked steady state read late in hold: +0.91, +4.87, -0.41, +1.86
       and -3.86 mV, within 1.8 mV and of the same sign. The row passes on
       the extracted OTA, and the comparison with settle waits under
       sample_hold:spec:settling.
   * - Q2
     - high
     - From a plain operating point every clocked bench starts with its
       outputs at a rail and needs about 24 cycles to settle, which
       corrupts the first samples of every record.
     - The clocked benches solve their operating point with the Q1 servo
       and open it through a bench switch at 1 ns, before the first clock
       edge. Only the start-up bench starts from a rail.
     - The only clocked bench so far, ota_startup, starts from the rails on
       purpose and prints its start-up time and final CM. The clocked
       benches that start from the servo's operating point and print the
       output CM at the start of their record are not built yet. They wait
       under sample_hold:spec:settling, sample_hold:spec:sfdr and the other
       clocked rows, and the start-up case under sample_hold:spec:startup.
   * - Q3
     - medium
     - With VREFN tracking the sink at 0.34 V and a cascode Vdsat of
       0.115 V, the nfet cascode keeps 45 mV at a 0.5 V output, and 35 mV
       with the 10 mV of CM error that its row allows.
     - The sizing script checks VREFN + Vdsat(cascode) + 50 mV + 10 mV
       within 0.5 V at every corner, which sizes the nfet cascode for
       0.10 V or less at ss_hot, with its larger drain counted in CLeff.
     - The nfet cascodes are 24 fingers of 19.6/0.3 a side. `make sizing`
       gives a nfet stack of 0.459 V at ss_hot and an nfet cascode margin
       of 90.9 mV at a 0.49 V output. On the schematic ota_op's least
       margin at either end of the swing is 54.99 mV (ss_hot) on commit
       b4a25ca. On its reduced extraction the least margin is 50.65 mV at
       ff_cold, in the folding sources, and the nfet cascodes keep more.
   * - E1
     - high
     - The hold loop loses about 21 degrees to its parasitics, 63.1 on the
       schematic at tt, 55.8 with each finger's junctions and 42.0 with the
       library cells extracted.
     - Every primitive subcircuit carries each finger's drawn ad, as, pd and
       ps, the OTA's hand-written devices the kit's estimate, and the OTA
       is designed against its schematic with junctions and a design-time
       run with the extracted cells.
     - The subcircuit writer's cases and "fold_ota cascode finger against
       its drawn stripes" in tests/run.tcl. The folding nodes moved to the
       cascodes' shared stripes on 1.0 um tracks, the cascodes to 19.6 um
       fingers, and the pfet cascode boosters got a faster folded branch
       and a smaller pair. `make designtime` reads 66.9 degrees at ff_cold
       on the schematic with junctions and 60.9 with the three cells
       extracted, 4.5 to 6.0 degrees apart at every corner (the page "The
       hold loop with its parasitics" in doc/). CI holds the loop bench on
       the extracted OTA at five corners since the cell was laid out, where
       the least margin is 55.6 degrees at ff_cold.
   * - E2
     - high
     - The sizing page's settling assumes one pole, while a two-pole loop
       settles 1.07 times slower at 63 degrees and 1.6 times at 55.
     - The sizing script settles a two-pole model built from the loop
       bench's measured crossover and margin at each corner, and the
       design closes on settling.
     - `make sizing` with the extracted run's crossover and margin gives
       7.62 ns at ff_hot against 8.0 ns, noise 146.7 uV and 3.81 mA. A
       10 mV transient step of the loop's network (tests/cases/settle_step.tcl)
       takes 4.44 ns at tt on the schematic where the model gives 3.30 ns,
       because the model misses the booster's slow doublet. The cases from
       "two-pole loop has the measured crossover and margin" to "tightest
       settling corner in either order" in tests/run.tcl test the model
       against hand figures. The settle bench on the extracted circuit waits under
       sample_hold:spec:settling.
   * - E3
     - high
     - boot_stress steps the input while S1 is still on, which hides the
       worst case, and the switch passes only through its layout's
       parasitics, with Y pulled down while G is still boosted.
     - Hold each end of the input through the opening, release Y only
       after G falls, and meet the row on both the subcircuit and the
       layout.
     - boot_stress holds each end of the input through the opening and
       steps it 5 ns after PHI falls. D, the NOR of PHI and P, releases Y
       only after P has fallen. At the five corners boot_stress reads at
       most 1.785 V on the subcircuit and 1.789 V on the extracted cell,
       and the least steady margin is 134.0 and 152.0 mV. The block's row
       waits under sample_hold:spec:switch_stress.
   * - E4
     - high
     - S1 is still on for 0.25 to 0.9 ns after S4 closes, which ties each
       output to its input.
     - A primitive row holds S1's turn-off delay to 0.4 ns on the extracted
       cell, and the block's boot bench prints the gap from S1 off to S4
       on, at least 100 ps.
     - The boot_turn_off bench reads 0.23 to 0.30 ns on the subcircuit
       and 0.82 to 1.44 ns on the extracted cell, so the row is not met and
       waits under todo:row:boot_turn_off with the five attempts in the
       README. The gap to S4 waits under sample_hold:spec:switch_stress.
   * - E5
     - medium
     - A kit inverter's overshoot on a lightly loaded clock port puts a
       port capacitor or a device on a full rail above 1.8 V.
     - Port loads and the devices that a port drives sit on the reduced
       rails, and the bench reads every such pair behind a last stage like
       the clock generator's.
     - boot_stress in signoff/primitives.toml drives PHI through two kit
       inverters, every device that PHI drives sits on VH and VL, and the
       cell has no port capacitor. The post step reads the pairs of every
       device and MIM unit. PHI's own pairs keep at least 94.0 mV at every
       corner on both netlists. The block's row waits under
       sample_hold:spec:switch_stress.
   * - E6
     - high
     - A clocked run of the OTA with its cells extracted by Magic takes 28 s
       a cycle, 5.1 to 5.3 s with KLU, so the block's transients can't fit
       in CI.
     - The clocked benches run on the project's reduced extraction, with
       KLU in the transient decks only.
     - Not built yet, under todo:make:reduction. The loop and ota_ac decks
       set KLU, which gave the same margin and crossover as the default
       solver to the printed digit at ff_cold, and the extracted loop bench took about 5 minutes for
       five corners with it where one corner took 18 minutes without.
   * - E7
     - medium
     - A kit device line with m alone shows the mismatch of one finger,
       because the kit's mismatch term reads mult.
     - Every kit device line with m= also carries mult= with the same count.
     - The cases of "mismatch of a device with m and mult" in
       tests/run.tcl. Over seeds 1 to 48 the drain current of
       nfet_01v8_lvt 4/0.15 spreads 1.25% with m=20 mult=20, 1.36% as 20
       separate fingers and 5.36% with m=20 alone.
   * - E8
     - medium
     - The loop bench's series-source break at the gates reads about 3.5
       degrees high, and the common-mode margin covers the hold phase only.
     - A Tian probe at the gates is the second simulation, and the CM
       margin is the worse of the hold and sample phases.
     - The loop bench in `signoff run signoff/sample_hold.toml`, where the
       gate probe agrees with the output probe at the quiescent point
       within 0.005 degree at every corner, and the sample phase sets the
       CM margin at every corner. The row waits for the layout under
       sample_hold:spec:cm_phase_margin.
   * - F1
     - high
     - A recycling folded cascode starves a cascode in a full slew, adds a
       mirror pole near the crossover and raises the input pair's share of
       the noise factor.
     - It is not among the levers, and no recycling stage was drawn or
       tried.
     - Nothing to test. The ota_settle and loop rows judge whatever OTA is
       drawn.
   * - F2
     - high
     - An enhancer on the tail alone is capped at a quarter of the tail,
       because the switched side's cascode then cuts off, and its one-sided
       current pulls the falling output below the nfet stack's room.
     - A push-pull enhancer adds current to the rising side and draws the
       same from the falling side, off at rest, with its average current
       counted in the supply row.
     - Not met. Four push-pull enhancers were run on scratch copies of the
       ota_settle deck at ss_hot, with the figures on the page "The hold
       loop with its parasitics". None reached 6.7 ns on the extracted
       library cells, so none was drawn into the OTA, and ota_op's supply
       current, saturation margin and ota_startup have nothing new to hold.
       The row waits under sample_hold:spec:ota_settle.
   * - F3
     - medium
     - A smaller CLeff raises the crossover toward the folding-node and
       booster poles, and the ringing after the slew is the loop's complex
       pole pair.
     - Settling, noise and margin are one trade, and the folding-node pole
       is raised before Cd or the tail move.
     - ota_settle and the loop bench on both netlists in `make designtime`.
       On the extracted library cells the step overshoots by up to 2.7% at
       ff_hot against 0.8% on the schematic, and settles 0.8 to 2.1 ns
       later. A diagnostic with one cell extracted at a time puts nearly
       all of it in fold_ota, spread over its resistance and its
       capacitance. No change to the folding-node pole was tried. The row
       waits under sample_hold:spec:ota_settle.
   * - F4
     - high
     - Nothing holds CLK to S4 at 1 ns. Every clock row is a lower bound,
       and S4's pfet gate crosses 35 to 40 ps after its nfet gate.
     - The clock bench prints the delay from CLK through 0.9 V to S4's nfet
       gate through 0.9 V, held at 1,000 ps by a row of the project at
       every corner, the same crossing that ota_settle starts from.
     - Not built yet, with the clock generator, under todo:cell:clock_gen.
       ota_settle already starts its count at S4's nfet gate through 0.9 V.
   * - F5
     - high
     - ota_settle can pass with the input source still connected through
       S1, which then does most of the settling.
     - In ota_settle S1 opens, at 100 times its on resistance, at least
       100 ps before S4's gate crossing, the bench prints the gap, and a
       shorter one fails the row.
     - The cases of "settling post step" in tests/sizing.tcl, where a gap
       of 99 ps fails and 101 ps passes, also between samples at the
       bench's 10 ps step. In `signoff sim signoff/sample_hold.toml
       ota_settle` the gap is 114 to 147 ps at the five corners.
