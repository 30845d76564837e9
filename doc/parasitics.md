# The hold loop with its parasitics

This page shows what the OTA's layout costs the hold loop, first from the library cells alone and, in its last section, from the whole cell's extraction. The OTA's schematic, `netlist/ota.spice`, takes pair_ota, fold_ota and sink_ota from the library, and CI holds its rows on that schematic with each finger's drawn junctions. The design-time run puts Magic's R-C extraction of the same three cells in their place and runs the loop, ota_ac and ota_settle benches again, the hold network unchanged.

## Running it

```
make designtime
```

The target extracts the three cells with `signoff extract signoff/primitives.toml pair_ota fold_ota sink_ota`, runs `signoff sim` on the loop, ota_ac and ota_settle benches once with the built subcircuits and once with `-D library=build/extracted`, and prints the table below with `sizing/designtime.tcl`. It runs all five corners by default. `make designtime DESIGN_CORNERS=tt,ff_cold` runs only those two corners. CI never runs it.

`signoff sim` leaves with an error whenever a row misses, and the settling row misses on both netlists in the runs below, so the target goes on to the table after such a run. The table stops instead when a corner lacks any of its figures, which is what a failed run leaves.

The runs of the table below used the same two `signoff sim` commands with `-j 3`. The schematic run took 2.5 minutes and the extracted run 14 minutes, most of it in ota_settle, which takes about 5 minutes a corner on the extracted cells. The extracted loop bench solves with KLU because the default solver took 18 minutes for one corner.

## Margins on both netlists

These figures come from the two `signoff sim` runs of `make designtime` on the cells of commit 917bd2b. The margin is the least of the three output points, the CM margin the worse of the hold and sample phases, and the settling ota_settle's full-scale step of the worse polarity.

| Corner | Netlist | margin (deg) | crossover (MHz) | CM margin (deg) | OTA unity gain (MHz) | OTA gain (dB) | settling (ns) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 68.8 | 246 | 71.8 | 321 | 92.2 | 6.62 |
| tt | extracted | 63.5 | 235 | 73.2 | 301 | 91.6 | 7.60 |
| ss_cold | schematic | 68.3 | 274 | 72.3 | 360 | 93.9 | 6.18 |
| ss_cold | extracted | 62.5 | 262 | 71.7 | 339 | 92.8 | 6.98 |
| ss_hot | schematic | 71.3 | 191 | 71.5 | 261 | 89.7 | 7.18 |
| ss_hot | extracted | 66.9 | 181 | 72.1 | 246 | 89.3 | 8.30 |
| ff_cold | schematic | 66.9 | 298 | 74.0 | 373 | 92.7 | 6.15 |
| ff_cold | extracted | 61.0 | 281 | 75.7 | 348 | 92.0 | 7.06 |
| ff_hot | schematic | 69.5 | 213 | 75.1 | 272 | 88.4 | 6.18 |
| ff_hot | extracted | 65.0 | 199 | 76.7 | 254 | 88.2 | 8.26 |

Least margin with the schematic cells: 66.9 deg at ff_cold.
Longest settling with the schematic cells: 7.18 ns at ss_hot.
Least margin with the extracted cells: 61.0 deg at ff_cold.
Longest settling with the extracted cells: 8.30 ns at ss_hot.

The extracted cells take 4.4 to 5.9 degrees off the schematic's margin, against 21 degrees (63.1 to 42.0 at tt) for the design that landed before this page. At the quiescent output the probe at the OTA gates read the same margin as the probe at the outputs within 0.005 degree on both netlists at every corner.

`sizing/params.tcl` takes the extracted run's crossover, margin and settling time at each corner, so the sizing page settles the loop with the margins that the layout will leave and sets each model beside the transient.

## What moved

The landed design read 63.1 degrees at tt on its schematic, 56.4 with each finger's junctions, and 42.0 with the three cells extracted. Two things cost most of it, and neither was the size of the devices.

The folding nodes of fold_ota carried the cascodes' outer stripes, so each node had the full junction of 44 unshared 20 um stripes a side, and each cascode pin hung on the metal through about 205 ohms that Magic's extraction puts on a stripe whose licon row has an even count of cuts. The metal2 tracks added up to 98 ohms more. Putting the folding node on the stripes between the cascodes' gates (`inner_stripes shared`), widening its tracks (`inner_width`) and choosing 19.6 um cascode fingers, whose licon row has 57 cuts, brought every folding-node pin within 32 to 55 ohms of its port on 1.0 um tracks, and within 29 to 39 ohms on 2.5 um tracks. The sinks moved to 5.1 um fingers for the same reason. The 2.5 um tracks of the attempts below pushed the rows so far apart that the middle of each cascode row lay more than 15 um from a tap, which Magic's DRC reports as LU.3 in fold_ota and LU.2 in sink_ota, and 1.5 um tracks did the same, so the committed cells have 1.0 um tracks.

The pfet cascodes' boosters cost the rest. Each booster drives a cascode gate of about 1.5 pF of Cgs by hand (880 um by 0.3 um a side) through a high-impedance output, so above the booster's unity-gain frequency the gate follows the folding node through Cgs, and the cascode's effective transconductance falls instead of rising. With the boosters' outputs held at AC ground in a diagnostic run, the margin at ff_cold rose from 58.6 to 75.9 degrees. In another, with the first faster booster branch below, the current from the pair's drain through the cascode to an output held at AC ground lagged 19.2 degrees at 240 MHz with the booster acting and 9.4 degrees with its output at AC ground. The booster's own folded branch was the slow part, so its cascodes went from 3 x 20/0.3 to one 20/0.3, its mirror load from 2 x 4/1 to 2 x 2/0.5, and its input pair from 8 x 10/0.3 to 2 x 10/0.3, which also takes input capacitance off the folding node. The booster's current is unchanged.

The cascodes' drains now sit on the outer stripes and load the outputs more, so the bare Cd rose from 1.7 to 1.805 pF, which keeps Cd at 0.976 pF after the cut of half the drawn loads.

### Attempts

These runs were made while designing, on a scratch copy of the loop bench's hold network as it stood before the sample-phase devices were added, with the differential probe at the quiescent output only and 25 points a decade. Where only fold_ota was extracted, pair_ota and sink_ota were their subcircuits with junctions. The rows after the 2.5 um tracks kept them. The committed figures are those of the table above.

| Change | Schematic with junctions (deg) | fold_ota extracted (deg) | Kept |
|---|---|---|---|
| landed design | 56.4 tt, 54.3 ff_cold | 43.3 tt | |
| landed design, fold_ota's wiring resistance shorted | | 52.6 tt | diagnostic |
| landed design, fold_ota's wiring capacitance removed | | 47.7 tt | diagnostic |
| folding node on the shared stripes | 61.3 tt, 58.6 ff_cold | 51.8 tt, 48.3 ff_cold | yes |
| and 2.5 um folding-node tracks | same | 55.7 tt, 53.1 ff_cold | yes, then 1.0 um for latch-up |
| and 5 and 10 um fingers in units of 4 | 61.0 tt, 58.0 ff_cold | 53.9 tt, 51.5 ff_cold | no, the 5 um rows have even licon counts |
| and cascodes halved to 10 um | 51.2 ff_cold at a 408 MHz crossover | 45.0 ff_cold | no |
| pfet boosters' outputs at AC ground | 75.9 ff_cold | | diagnostic |
| faster booster branch and load | 63.5 ff_cold | 57.5 ff_cold | yes |
| and a booster pair of 2 x 10/0.3 | 67.1 ff_cold | 61.8 ff_cold | yes |
| and 19.6 um cascodes | | 62.4 ff_cold | yes |
| and 1 pF from each booster output to VDD | 73.6 ff_cold | | no, see below |

With all three cells extracted, the last kept row read 61.3 degrees at ff_cold. Two more changes were tried on it with all three cells extracted. 28% more booster current, with a 181 uA tail and 21 um booster sources, read 60.8 degrees, and 14 um cascode fingers read 60.0 degrees.

The phase margin alone is a poor guide here, because a booster leaves a doublet that settles slowly whatever the margin. A 1 pF capacitor on each booster output raised the margin at ff_cold to 73.6 degrees but stretched a 10 mV step's settling on the schematic from 3.9 to 7.3 ns at ff_cold and from 4.2 to 8.4 ns at tt. More booster current lowered the noise factor from 5.99 to 5.80 at ff_hot and took the OTA to 3.48 mA at ss_hot, but with Cd at 0.871 pF in both runs the extracted step at ss_hot took 6.4 ns with it and 5.5 ns without. The 14 um cascodes left 46.6 mV of saturation margin, under the 50 mV row, and raised the noise factor to 6.29. The committed point is the one that settled fastest on the extracted cells within the current budget.

No point reached the 65 degrees that the review puts settling at, at ff_cold. Settling binds through the booster, noise through the booster's input pair, whose smaller size raised the noise factor from 5.54 to 5.99 at ff_hot, and current through the 3.5 mA that the OTA may draw. The small-step transients below show that the loop settles in time at 60.9 degrees, with little to spare.

## Settling of the extracted loop

A 10 mV differential step, put on the summing nodes as a 15 fC charge pulse, shows what the margins mean for settling. The step deck is `tests/cases/settle_step.sp`, and `tclsh tests/cases/settle_step.tcl RUN OUT` runs it on a loop run's cells and prints the two-pole model beside it.

On the schematic at tt, from the design-time run's schematic cells, the step settles to 0.05% in 4.44 ns. The two-pole model at the same crossover and margin (246.5 MHz, 68.8 degrees) gives 3.30 ns, 0.74 times as long, and one pole gives 4.91 ns. The model misses the booster's slow doublet, so it reads short, and the sizing page's 7.62 ns is optimistic by that much in its linear part. On the design that landed, at 56.4 degrees, the model gave 5.41 ns against a transient of 10.63 ns.

With the three cells extracted, the same step on the hold network of the scratch runs above, with KLU, settles in these times.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 10 mV step to 0.05% (ns) | 5.80 | 5.14 | 5.66 | 5.16 | 5.77 |

A small step hides the slew, and these times read well short of a full-scale step. The section below gives ota_settle's full-scale step, which takes 6.98 to 8.30 ns on the same extracted cells.

## The operating point with the library cells extracted

ota_op was run once on the extracted library cells as well, with `signoff sim signoff/sample_hold.toml ota_op --corner tt,ss_cold -D library=build/extracted` and the same for the other three corners, on the cells of commit 917bd2b. The figures below sit beside those of the schematic with junctions from the same bench. Its rows are not held on this netlist in CI, and the sizing page does not take these figures yet.

| Corner | input capacitance (fF) | noise factor | least saturation margin (mV) | CM error (mV) | VDD current (mA) |
|---|---|---|---|---|---|
| tt | 126.2 against 97.9 | 6.18 against 5.38 | 40.3 against 62.6 | 18.2 against 0.0 | 3.425 against 3.347 |
| ss_cold | 125.6 against 97.6 | 6.06 against 5.16 | 32.8 against 56.4 | 13.8 against 3.0 | 3.408 against 3.323 |
| ss_hot | 124.2 against 95.8 | 6.33 against 5.69 | 34.5 against 67.1 | 19.0 against 0.2 | 3.476 against 3.406 |
| ff_cold | 128.5 against 100.6 | 6.50 against 5.48 | 37.1 against 58.1 | 17.4 against 0.0 | 3.379 against 3.292 |
| ff_hot | 126.9 against 98.5 | 6.72 against 5.99 | 48.8 against 61.2 | 23.3 against 3.9 | 3.467 against 3.396 |

The least saturation margin falls in the pfet cascode boosters' folded sources, XVN_A and XVP_A, which take VBP from fold_ota's replica, and XT's current rises by 8% at tt (1.082 against 1.001 mA). The rows sat_margin and cm_error would miss on this netlist, the noise factor rises by 0.6 to 1.0, and the OTA draws up to 3.476 mA at ss_hot, 24 uA under its 3.5 mA. An operating point at tt on both netlists, from the same run folders, shows where the bias moves. VBP sits 10 mV lower on the extracted cells (0.612 against 0.622 V), so every device on it carries more, and the folded node VP_A of one booster rises by 16 mV (1.553 against 1.537 V), which takes the margin from XVP_A and its twin XVN_A. VBN, the sink replica's gate, sits 16 mV higher (0.828 against 0.812 V), while CMFB, the gate that the sinks need, sits 2 mV lower (0.810 against 0.812 V). The refresh holds the output CM at VCM plus CMFB less VBN, so the replicas of fold_ota and sink_ota no longer match their arrays once they are extracted, and the CM error follows from the sink replica. A scratch operating point of the two cells alone at tt, each replica fed its unit current, each output held at 0.9 V and each inner node held by a servo on its cascode gate, gives the ratio of output to replica current as 22.00 for fold_ota and 12.00 for sink_ota on the built subcircuits, and 22.21 and 12.14 on the extracted cells, with fold_ota's replica gate 10 mV lower, as in the OTA. No bench of the primitives measures these two cells, and ota_op's margins react to 10 mV on VBP because the boosters' folded sources sit on it. The saturation check reads |Vds| here, since the extraction names the drain and source of some fold_ota pfets the other way, and the check that took Vds with its sign read -1140 mV on it.

## Full-scale settling

At tt the extracted run of the table above settles ota_settle's full-scale step in 7.60 ns. A hand calculation of the same step gives 7.11 ns, 0.94 times as long. Its tail current is what `signoff sim signoff/sample_hold.toml ota_op --corner tt -D library=build/extracted` reads on XT with the same cells.

| Part | Source | Value |
|---|---|---|
| tail current | XT in ota_op's quiescent device table | 1.082 mA |
| CLeff | the sizing page at tt | 4.94 pF |
| slew rate, half the tail a side | tail over CLeff, differential | 0.219 V/ns |
| slewing, until 0.105 V a side is left | | 2.69 ns |
| linear part, two poles at 234.95 MHz and 63.5 degrees | the loop bench in the same run | 4.42 ns |
| settling to 0.05% | | 7.11 ns |

The bench reads a slew of 0.224 V/ns, within 3% of the hand rate, so the hand figure falls short in its linear part, where the boosters' slow doublet, which the two-pole model leaves out, keeps the step outside the band longer. On the schematic XT carries 1.001 mA, and on the extracted cells 8% more. Its reference takes VBP and VCP0 from fold_ota, so the extraction moves it too. A case of the sizing tests repeats this calculation and fails when it parts from the transient by more than its tolerance. With the whole cell's extraction in the sizing parameters it reads 8.41 ns against 12.45 ns, and it is a listed miss.

### Attempts at 6.7 ns

The extracted library cells must settle the step within 6.7 ns at every corner, and they take 6.98 to 8.30 ns, worst at ss_hot. The slew takes about 3.7 ns of that at ss_hot, to 90% of the step, and the ringing after it the rest. Each attempt below added a push-pull slew-rate enhancer to a scratch copy of the OTA subcircuit in the ss_hot run folders of `signoff sim signoff/sample_hold.toml ota_settle` on 28469f0, whose deck and cells later commits keep, on the schematic and on the extracted cells, and ran the positive step only. The runs are at ss_hot where the text names no other corner. The baseline's two polarities differ by 0.06 ns. The enhancer's devices carried the kit's junction estimate for their width.

| Enhancer | Schematic (ns) | Extracted (ns) | Overshoot, extracted | Kept |
|---|---|---|---|---|
| none | 7.19 | 8.25 | 1.2% | yes |
| ideal push-pull currents of 0.25, 0.5, 0.75 and 1.0 mA at the folding source and sink nodes, on while the summing nodes differ by more than 0.15 V | | 7.42, 6.92, 6.61, 6.39 | 1.0 to 1.1% | diagnostic |
| ideal 0.75 mA at the outputs instead | | 6.52 | 0.9% | diagnostic |
| 1. pfet_01v8 40/0.15 injectors into each folding node, their gates coupled from the falling summing node through 0.29 pF and held at a 10 uA replica's gate through a pfet_01v8 0.42/10, each with a 10/0.15 copy that a 1:4 nfet mirror turns into the pull from the falling side's sink node | 6.94 | 7.71 | 1.2% | no |
| 2. the same with 80/0.15 injectors, 20/0.15 copies and 0.51 pF | 6.91 | 7.62 | 1.2% | no |
| 3. a comparator for each polarity, an nfet_01v8_lvt 4/0.3 pair on 10 uA with a 1:2 pfet mirror load, driving a pfet_01v8 3/0.15 from VDD into the rising output and an nfet_01v8 1.2/0.15 from the falling output to VSS, through two inverters and one | 6.70 | 7.65 | 11.5% | no |
| 4. the comparator of attempt 3 on 30 uA with a 1:3 load and the same switches | 6.55 | 7.35 | 6.6% | no |

The ideal currents show what an enhancer must give. The extracted step reaches 6.7 ns with about 0.7 mA held for the whole slew. Attempts 3 and 4 inject at the outputs, where their switches need no headroom from the folding nodes and add no load to them, and the ideal runs show that the place makes little difference. The coupled injectors of attempts 1 and 2 push about 0.25 mA at the edge, and their current falls with the summing nodes' error as the output slews, so they take 0.5 to 0.6 ns off. Doubling them took only 0.09 ns more. On the schematic at the other corners attempt 1 read 6.19 ns at tt, 5.69 at ss_cold, 5.66 at ff_cold and 7.14 at ff_hot, where the OTA alone reads 6.18 ns, so it trades the miss at ss_hot for one at ff_hot. The comparator of attempt 3 switches its current fully, but it trips about 1.2 ns after S4 and releases as late, so the step overshoots by 10 to 12% and the settling returns from there. Its variants on 20 uA with 1:3 and 1:4 loads read 6.68 and 6.79 ns at ss_hot on the schematic, with 5 to 7% overshoot. At ff_hot, where the OTA alone reads 6.18 ns on the schematic, the 1:3 variant read 6.73 ns, and variants with 1.5 and 2 um pfet switches 6.96 and 6.89 ns. Only ff_cold gained, from 6.15 to 5.63 ns with the 1:4 load. Attempt 4 trips about 0.7 ns after S4 and reads 6.56 ns at ff_hot on the schematic and 7.14 ns on the extracted cells. With a 1:4 load it read 7.47 and 7.26 ns extracted at ss_hot and ff_hot, and with a 1/1 pair, whose larger overdrive widens the dead zone, 6.32 to 6.51 ns on the schematic at the same two corners, still with 5 to 8% overshoot. Near its threshold the comparator's node moves on the few microamperes by which the two branch currents differ, so it releases 0.2 to 0.3 ns after the summing nodes have crossed, and a comparator that releases in time needs regeneration and more current.

No attempt reached 6.7 ns, so the OTA is unchanged. Three constraints bind together. The supply leaves 94 uA at ss_hot under the OTA's 3.5 mA (ota_op reads 3.406 mA), which by estimate holds a comparator for each polarity at 10 to 30 uA, and at that current its node moves too slowly near the threshold to switch 0.7 mA off before the step overshoots. The supply row of the block leaves about 0.1 mA over the OTA, the clock generator and the switches' dividers, and the enhancer of attempt 4 would take about 140 uA of it on average, 60 uA in its comparators and about 80 uA for a full-scale step every cycle at 0.7 mA for 2.3 ns. The noise leaves no room to cut Cd, since the sizing point already reads 146.7 uVrms at ff_hot against the 145 uVrms that the redesign must keep, and with no Cd at all the step still takes 7.01 ns at ss_hot (Rechold architecture, section Closing the design on its parasitics). The extracted step rings by up to 2.7% where the schematic's rings by under 0.8%, which costs 0.8 to 2.1 ns, and the folding-node pole that would cut it was not changed here. In a diagnostic on the schematic, MIM capacitors of 0.5, 1.0 and 1.5 pF from each folding node to the other side's pfet cascode gate, which cancel the gate's coupling to its own folding node in the differential mode, slowed the step at ss_hot to 7.57, 7.95 and 8.08 ns, probably because each booster then slews a larger load.

### Where the extracted ringing comes from

A diagnostic at ff_hot, the corner where the extraction costs most, put one extracted cell at a time into the schematic's run of the positive step, on the same folders as above. With pair_ota extracted alone the step settles in 6.04 ns and with sink_ota alone in 6.34 ns, against 6.18 ns on the schematic, while fold_ota alone gives 8.21 ns with 3.0% overshoot, nearly all of the 8.26 ns of the fully extracted run. In fold_ota no single part carries it. With every resistor shorted the step takes 7.74 ns, with every capacitor removed 7.60 ns, with only the folding nodes' resistors shorted 7.90 ns, and with the 128 and 134 fF that couple each output to its folding node moved to ground 7.88 ns. Shorting the resistors of the cascode gates, the outputs, the sources' rail or the gate line changed it by 0.08 ns or less. The output-to-folding-node coupling probably comes from the metal1 straps of neighbouring drain and source stripes along the 19.6 um cascode fingers, which this diagnostic did not separate, and the OTA's layout should weigh it with the folding node's capacitance and resistance.

## Why fold_ota's pins sat 30 to 300 ohms from their port

Each cascode stripe of the landed fold_ota is fully strapped. Its licon and mcon rows run its whole length under a metal1 strap, and the row engine takes the strap to a metal2 track through one via1. By hand, with the kit's Magic sheet and contact values, a 20 um cascode finger's pin sits 19.6 ohms from its track.

| Part | Value | 20 um finger (ohm) | 10 um finger (ohm) |
|---|---|---|---|
| licon row | 585 ohm a cut, 58 or 29 cuts | 10.09 | 20.17 |
| via1 to the track | 4.5 ohm, one cut | 4.50 | 4.50 |
| metal1 strap | 0.125 ohm a square, a third of its length for current fed evenly | 3.62 | 1.81 |
| riser to the track | metal1 | 0.57 | 2.06 |
| diffusion, gate edge to the cut row | 197 ohm a square, 0.06 um by the finger's width | 0.59 | 1.18 |
| mcon row and li | 9.3 ohm a cut | about 0.3 | about 0.4 |
| pin to its track | | 19.6 | 30.2 |

Magic reads the 20 um cascode stripe at 205.5 ohms and the 10 um mirror stripe at 31.9. Magic puts each device terminal at one point, halfway along the gate's edge. On a stripe with a gate on one side only, that point falls between two cuts when the licon row has an even count, and Magic then carries the whole finger's current along the 0.29 um diffusion, at 231 ohms a cut pitch, to the one or two cuts nearest the middle. With the diffusion's sheet resistance set near zero in a scratch copy of the tech file, the same stripe read 19.3 ohms. The stripes do not lack straps. The extraction overstates stripes with even cut counts by about 186 ohms, and reads stripes with odd counts, or with gates on both sides, within 2 ohms of the hand figure.

The tracks are real. The folding node's two metal2 tracks, 0.36 um wide and 120 to 123 um long, with their 0.26 um metal1 jumper, add 1 to 98 ohms by hand and 1 to 98.3 ohms in the extraction. The landed pins' 33 to 304 ohms are these two parts added.

## The OTA laid out whole

The cell ota is drawn by `cells/ota.tcl` from the library's primitives, and `signoff run signoff/sample_hold.toml` now judges every OTA row on its R-C extraction. The README's section on the OTA's layout describes the floorplan. This section gives what the extraction showed and what was changed for it.

### Size and extraction

The cell is 281.61 um by 190.31 um, 53,592 um2 by the lvs check's figure on commit d93a108 (53,028 um2 on commit 4c802bd), against the architecture's budget of 12,000 um2. The library cells alone take most of the budget, fold_ota 6,636 um2, sink_ota 4,260 um2 and pair_ota 672 um2 by their own bounding boxes, and the two bus channels, the risers beside each group and the middle tier, which holds only the pair, the tail and the bias, take most of the rest. The budget is not met, and the core_area stretch row can't be met with this OTA.

`signoff extract signoff/sample_hold.toml ota` took 43 s on commit 4c802bd while other simulations shared the machine, and the pex item of the sign-off run 27 s. The flat netlist holds 598 transistors, 4 MIM capacitors, 38,243 resistors, 1,928 capacitors and 3,521 nodes. VDD and VSS carry 35,148 of the resistors, because every tap contact of every ring and every via of the supply straps is a resistor of its own.

### Supplies

The first layout fed VDD and VSS through the channels' metal1 buses and one metal2 riser a group. An operating point of its extraction at tt, from the deck of `signoff sim signoff/sample_hold.toml ota_dc --corner tt` with both chokes' sources at zero, read VDD down to 1.663 V at the far folding sources and VSS up to 71 mV under the tail. The metal4 straps and metal5 spines of the README took that to 1.781 V and 19.6 mV on the groups with wide rails.

The CM error then read 16.8 to 18.9 mV in ota_op on that layout at tt and ss_cold, against 10 mV. The CM error is CMFB less VBN, and the same operating point with every resistor between two VDD or two VSS pieces set to 0.1 mohm read -2.8 mV in place of 16.8 mV, so the supplies' resistance carried it. XQS, which copies VBP into the sink replica's current, sat 7 mV lower on VDD than the folding sources that set VBP, because its group had no strap. With a 2.5 um rail and its strap on every group that carries current, and a spine of each supply every 12 um, the same point read -2.4 mV, with VDD within 6 mV and VSS within 4 mV of the port, and ota_op read 1.67 and 1.87 mV at ss_cold and ss_hot.

### Outputs

Each output carries the branch current of about 0.75 mA from the pfet cascodes in fold_ota to the nfet cascodes in sink_ota, and at first it ran through a riser, a bus, a metal3 column, a bus and a riser, into a plain 0.36 um track at each end. In the sign-off run on commit 566cdbe, sat_margin read -3.2 mV at ss_hot, in sink_ota's cascodes at the low end of the swing. Buses of 2.0 um in place of 0.6 um raised it to -0.4 mV, and in that layout's operating point at ss_hot, with each output moved by 0.4 V, the sink cascodes' drains sat at 454 to 464 mV and the fold cascodes' drains at 513 to 528 mV, against 498 mV at the output's port. Six metal3 straps an output, each landing on both cascode arrays' output tracks through a via2 between two of the track's via1s, took the spread along the output to 5 mV and the margin to 37.9 mV, still under the 50 mV row. These readings after the sign-off run come from operating points of the ota_op deck at ss_hot on each layout's extraction, run with ngspice outside signoff. Output tracks of 2.5 um, which would take two rows of via2s, moved the cascode rows apart and broke the latch-up rule in both cascode arrays, so they were not kept.

### Rows on the extraction

The sign-off run of commit 4c802bd read these figures on the extraction, beside the schematic with junctions from the sign-off runs before the layout and the library cells extracted in the design-time run of commit 917bd2b.

| Corner | ota_gain (dB) | phase_margin (deg) | loop crossover (MHz) | cm_phase_margin (deg) | sat_margin (mV) | cm_error (mV) | noise factor | input capacitance (fF) | VDD current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 92.8 | 58.9 | 209.0 | 72.2 | 46.6 | 4.1 | 6.56 | 131.7 | 3.311 |
| ss_cold | 94.2 | 57.4 | 232.6 | 72.1 | 41.8 | 0.2 | 6.43 | 131.4 | 3.282 |
| ss_hot | 90.1 | 63.3 | 162.8 | 72.1 | 37.8 | 3.6 | 6.67 | 129.1 | 3.374 |
| ff_cold | 93.4 | 55.6 | 245.1 | 73.9 | 41.5 | 4.4 | 6.99 | 134.8 | 3.253 |
| ff_hot | 89.1 | 61.2 | 176.0 | 75.9 | 50.6 | 8.7 | 7.16 | 132.0 | 3.363 |

The gain is 89.1 to 94.2 dB, against 88.4 dB at worst on the schematic, and ota_dc agreed with ota_ac within 0.02 dB at every corner. The phase margin passes by 0.55 degrees at ff_cold. In the run on commit 566cdbe, before the output straps, it read 53.4 degrees there and 54.9 at ss_cold, and the output straps with the wider output buses gave back 2.2 to 2.5 degrees at those corners and at tt. The loop's crossover fell by 10 to 13% against the design-time run of the library cells (for instance 162.8 against 181.3 MHz at ss_hot), because each output now carries 573 to 592 fF of wiring, 99 fF of it to the other output, and each folding node 390 to 401 fF. sat_margin misses at four corners, as the section on the outputs explains. The noise factor rose by 1.0 to 1.5 over the schematic's, and the input capacitance by 33 to 34 fF. With these figures and 0.68 pF of output wiring in sizing/params.tcl, `make sizing` reads 149.9 uVrms at ff_hot, inside the 150 uVrms row but over the 145 uVrms that the redesign was to keep, and a two-pole settling of 9.79 ns at ss_hot against 8.0 ns. No point of the present circuit meets noise and settling together on the extraction.

The rows are now judged on the reduced extraction, whose figures the README's results give. On it sat_margin reads 33.6 mV at ss_hot in the nfet cascodes at the low end of the swing and 38.2 to 46.5 mV at the other corners, most of them in the folding sources. At ss_hot the sinks under those cascodes keep 86 mV, so the nfet cascodes' reference stack was shortened from ten devices to nine, which lowers VCN0 and with it VREFN, the voltage at which the boosters hold the sinks' drains. In ota_op on the reduced extraction of that change, with `signoff sim signoff/sample_hold.toml ota_op --corner ss_hot,tt,ff_cold,ss_cold`, ss_hot rose to 51.1 mV and the other three corners to 38.8 to 43.9 mV, all of those now in the folding sources. The change was not kept. In the sign-off run of the same netlist the operating point of ota_ac at ff_cold failed with gmin and source stepping and was still in its transient start after 24 minutes, so the run was stopped. The folding sources need a lower VREFP, from a longer pfet reference stack, but the pfet cascodes at the high end of the swing keep only 60.9 mV at ss_hot, where the folding sources already read 51.1 mV, while ff_cold needs 11.2 mV more on the folding sources. A stack's step also grows at the slow corners, so one VCP0 can't serve both, and the folding sources' own room has to come from the layout, from the 4.5 mV between the two sides (in the run of the shorter stack FN's sources read 38.8 mV and FP's 43.3 mV at ff_cold) and from the supplies, which took about 12 mV of the margin at ss_hot in a diagnostic run of the full extraction with VDD and VSS shorted to their ports. The section on the folding-node straps and the reference stacks below gives the layout and bias changes that then met the row.

### Full-scale settling

| Corner | settle_ns | error at 7 ns (%) | slew (V/ns) | gap (ps) | library cells extracted (ns) |
|---|---|---|---|---|---|
| tt | 12.45 | 0.16 | 0.203 | 143.1 | 7.60 |
| ss_cold | 11.73 | 0.57 | 0.200 | 124.9 | 6.98 |
| ss_hot | 11.97 | 1.01 | 0.188 | 129.5 | 8.30 |
| ff_cold | 11.73 | 0.84 | 0.218 | 147.0 | 7.06 |
| ff_hot | 11.93 | 0.77 | 0.207 | 115.0 | 8.26 |

The whole cell's extraction takes 4 to 5 ns more than its library cells alone. At tt the step passes its final value between 4 and 5 ns after S4, overshoots by 3.3% (positive) and 3.8% (negative) at 5.2 ns and rings at about 250 MHz, 0.9% under at 8 ns and 0.2% over at 10 ns, before it settles at 12.45 ns. The slew reads 0.188 to 0.218 V/ns, against 0.21 to 0.27 V/ns on the library cells (Rechold architecture, section Closing the design on its parasitics), which the larger output load would explain. The overshoot is like the library cells' 2.9 to 4.6%, but the ringing takes 4 to 5 ns longer to decay into the band, and it costs most of the time. In an earlier run of the cell with its first supply grid, ota_settle read 11.5 to 12.4 ns, so the supplies and the output straps changed little here. The row's 7.0 ns is far off, and no change for it was tried on the whole cell in this issue.

### Where the whole cell's time goes

Diagnostic runs of ota_settle at tt on copies of the full extraction of commit bead4fb, each with the resistors of some nets shorted or the capacitors of some nets removed and given to signoff through `extracted`, split the 4.8 ns between the library cells alone (7.61 ns in the same runs) and the whole cell (12.45 ns). None of these copies is committed.

| Copy of the extraction | ota_settle (ns) | phase_margin (deg) |
|---|---|---|
| as extracted | 12.45 | 58.9 |
| VDD and VSS resistors shorted | 10.85 | 59.3 |
| FP and FN resistors shorted | 10.44 | |
| FP, FN, OUTP and OUTN resistors shorted | 10.28 | 65.7 |
| every resistor shorted | 9.61 | 66.7 |
| every resistor shorted, the pfet boosters' inner capacitance removed | 7.58 | 68.3 |
| the pfet boosters' inner capacitance removed | 9.65 | 61.3 |
| the same with FP and FN resistors shorted | 7.94 | 64.3 |

About 2.8 ns is wiring resistance, most of it on the folding nodes, which run 73 ohms from the pair's drains to the fold cascodes' sources against about 29 ohms inside the cells. About 2 ns is the capacitance of the pfet cascodes' boosters' inner nets, VP_A, VP_B and VP_D and their VN twins, which each run from one half of the booster to the other through the upper channel's bus and pick up about 35 fF there. In the slew the booster's pair steers its whole tail while its folded branch sources less, so the branch empties and recovers late, and FP overshoots by about 80 mV on the way back. The levers this points to are short jumpers between each booster's halves in the top tier, FP and FN buses as wide as the outputs with metal3 straps from the pair to the fold, and then the supplies. Even all of them would leave the library cells' 7.6 ns at tt, so the row also needs a change in the circuit.

The same runs found one cause of the low saturation margin at ss_hot. The nfet reference stack's fingers are 5 um wide, and their even contact count leaves about 195 ohms between the two fingers on each of N1 to N9 in Magic's extraction. With those shorted, sat_margin at ss_hot rose from 37.8 to 53.8 mV, and with FP and FN shorted as well to 57.7 mV. The folding nodes' wiring takes 16 mV from the folding sources, which limit at the other corners, and the supplies about 12 mV at ss_hot.

The stack's fingers were then drawn 5.1 um wide, for an odd contact count, in the layout and the schematic alike. In `signoff run signoff/sample_hold.toml --only drc,lvs,pex,spec` on the reduced extraction of that layout, sat_margin at ss_hot rose from 33.6 to 49.0 mV, but the folding sources' corners fell by 1.2 to 1.4 mV (36.9 mV at ff_cold), and phase_margin fell from 55.3 to 54.7 degrees at ff_cold, under its 55 degrees, with the crossover at 242.3 against 244.1 MHz. The wider row moves every group of the bottom tier, and the run did not separate that from the lower VREFN, so the change was not kept. It is the third attempt on the saturation margin of the whole cell, after the output straps and the shorter stack above. With the folding-node straps of the next section the phase margin rose instead, and the wider fingers were kept.

### Folding-node straps and the reference stacks

Five changes took sat_margin over its 50 mV at every corner on the reduced extraction and took 0.5 to 1.9 ns off ota_settle. Each step was run on its reduced extraction with `signoff sim signoff/sample_hold.toml ota_op ota_settle --corner tt,ss_hot,ff_cold`, the marked ones with every spec row at five corners (`signoff run signoff/sample_hold.toml --only spec`), and the pfet stack at 9.4 um in the whole sign-off run of commit d93a108.

| Layout | sat_margin (mV) | ota_settle (ns) | phase_margin at ff_cold (deg) | cm_error (mV) |
|---|---|---|---|---|
| as on commit b9eacd2, CI run, five corners | 34.26 at ss_hot | 11.88 to 12.62 | 55.34 | 9.71 at ff_hot |
| FP and FN buses 2.0 um in place of 0.5 um | 34.00 at ss_hot | 11.78 to 12.46 | | 5.07 at ff_cold |
| and six metal3 straps a folding node from the pair's drain track to fold_ota's inner track | 24.00 at ss_hot | 11.04 to 11.82 | | 10.15 at ff_cold |
| the same, with the supplies' via stacks kept clear of each strap only over its span, five corners | 35.31 at ss_hot | 11.13 to 11.93 | 56.76 | 8.95 at ff_hot |
| and the nfet stack's fingers 5.1 um wide, five corners | 40.77 at ss_cold | 11.12 to 11.94 | 57.11 | 8.69 at ff_hot |
| and the pfet stack's fingers 9.3 um wide, ota_op only, five corners | 50.10 at ss_cold | | | 8.33 at ff_hot |
| and the tail at 0.4 um, five corners | 50.09 at ss_hot | 10.84 to 11.65 | 57.94 | 7.33 at ff_hot |
| the pfet stack at 9.4 um, sign-off run of commit d93a108 | 50.65 at ff_cold | 10.86 to 11.67 | 57.90 | 7.38 at ff_hot |
| and the pfet boosters' cascodes 19.6 um wide, layout of commit b4a25ca, five corners | 50.65 at ff_cold | 10.03 to 11.52 | 58.23 | 6.92 at ff_hot |

The straps carry the pair's drain current into the fold cascodes' sources the way the output straps carry the branch current, and they took most of the settling gain. Their first form cost 11 mV of margin and doubled the CM error, because the supply grid left out every via stack within 4.5 um of a strap's column over the whole height of the cell, which took the metal4 straps off most of fold_ota's and sink_ota's rails. Keeping the stacks clear only over each strap's span gave them back. The nfet stack's 5.1 um fingers remove Magic's 195 ohm reading between each pair of its fingers (the README's section on finger widths), which raised the margin at ss_hot, where the nfet cascodes limited, from 35.3 to 52.9 mV. The phase margin at ff_cold rose with it to 57.1 degrees, where the same change on the earlier layout had taken it from 55.3 to 54.7 degrees.

The folding sources then limited at every corner but ss_hot, at 40.8 mV, while the pfet cascodes at the high end of the swing kept 67.2 mV at ss_hot. A narrower pfet stack lowers VCP0 and with it VREFP, which moves margin from the cascodes to the sources. A ninth device of the same width, tried by editing the reduced netlist and the schematic, moved about 20 mV and left the cascodes 42.2 mV at ss_hot. A ninth device of two fingers, drawn, widened the stack's row and moved the top tier sideways. It left the least margin at 47.8 mV in the tail at ss_cold, and its noise factor rose to 7.60 at ff_cold and ff_hot, against 7.04 and 7.21 before it and 6.72 and 6.93 with the one-finger device of the edited netlist. The rise was not traced, and the change was not kept. Fingers of 9.3 um keep the row's width and an odd contact count, 27. At 9.3 um the tail limited at ss_cold with 50.1 mV. A 0.4 um tail and its diode, at the same width and ratio, lower its Vdsat and read 63.0 mV there. Fingers of 9.4 um then balanced the folding sources at ff_cold, 50.65 mV, against the pfet cascodes at ss_hot, 52.28 mV.

The pfet boosters' cascodes in vp_source and vn_source were single 20 um fingers, whose 58 contact cuts left Magic's reading of about 230 ohms between VP_A and its cascode in an extraction of the layout of commit d93a108, as much on VP_B and VN_A, and 1,417 ohms on VN_B. At 19.6 um, 57 cuts, no resistor on those nets reads over 46 ohms, ota_settle fell by 0.13 to 1.23 ns, most at ff_cold, and the phase margin rose by 0.25 to 0.44 degrees. The bias group's three 20 um cascodes carry only DC and were left as drawn.

The margin is thin at three corners, 50.65 mV at ff_cold, 50.95 at ss_cold and 51.76 at ss_hot. Four extractions of the layout of commit d93a108 gave two netlists after reduction, and their ota_op runs at ss_cold, ss_hot and ff_cold agreed within 0.03 mV. On the full extraction of the layout of commit b4a25ca, `signoff sim signoff/sample_hold.toml ota_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -D reduced=` reads 55.03 to 57.32 mV, 55.03 at ff_cold, and cm_error 6.56 mV at most, at ff_hot. The reduced netlist reads the margin 0.4 to 5.3 mV lower at four corners and 2.1 mV higher at ff_hot, where both limit in the sinks.

### Cost of a clocked run

The ota_startup deck that `signoff sim signoff/sample_hold.toml ota_startup --corner tt` wrote for an extraction of the OTA with the first supply straps (spines 24 um apart, straps on the sources' and sinks' rails only, 39,317 resistors) was cut to 2 and to 4 cycles from the top rail and run with ngspice on one thread, with and without `.options klu`, while other simulations shared the machine. Each cycle is 20 ns at a maximum step of 50 ps.

| Netlist | Solver | 2 cycles (s) | 4 cycles (s) | s a cycle |
|---|---|---|---|---|
| OTA schematic, one instance a finger (the architecture's table) | default | | | 0.96 |
| same | KLU | | | 0.77 |
| OTA extracted whole | default | 892.9 | 1,496.9 | 302 |
| same | KLU | 67.2 | 134.2 | 33.5 |

The seconds a cycle are the difference between the two runs over two cycles, which leaves out the operating point and the start. KLU ran the extracted OTA nine times faster. On the schematic at tt the whole ota_startup bench read the same figures with KLU and without it, to the printed digit (cm_settle_ns 218.7 from both), so the clocked decks, ota_startup and ota_settle, now solve with KLU. ngspice refuses .noise under KLU, so ota_op keeps the default solver and is the longest OTA bench after ota_settle. The sign-off run of the sample-and-hold took 37 minutes (231 CPU-minutes) on commit 4c802bd with eight cores, against about 10 minutes when the OTA was held on its schematic. The next section gives the reduced netlist's cost.

### Reduced extraction

The benches now run on the reduction of the OTA's extraction that `make test` and `make signoff` write to `build/reduced/ota.spice`, described in the README's section on the reduced extraction. On the OTA's extraction as built on commit bead4fb it gives these sizes, with the reduction of commit cab1959.

| Netlist | Devices | Nodes | Resistors | Capacitors | Wiring capacitance |
|---|---|---|---|---|---|
| Magic's R-C extraction | 602 | 3,518 | 38,263 | 1,928 | 5,769.4 fF |
| reduced | 212 | 750 | 6,942 | 1,679 | 5,769.4 fF |

The reduction found 561 groups of pins on 64 nets, split 122 of them by their spread, kept 57 capacitor-only nodes and put 202 groups behind a series resistor. VSS keeps 4,723 resistors and VDD 1,394, because their straps tie most groups to each other through many parallel paths, and no node's resistance to its port rose by more than 1.00%.

To compare the two, both netlists were copied to `build/compare/` and given to signoff in turn with `-D reduced=build/compare/full.spice` and `-D reduced=build/compare/reduced.spice`, with `signoff sim signoff/sample_hold.toml loop ota_settle ota_startup --corner tt -j 1`. `tclsh reduce/compare.tcl loop FULL REDUCED` and `tclsh reduce/compare.tcl hold FULL REDUCED` read the two run folders of a bench.

| Figure at tt | Full extraction | Reduced | Difference |
|---|---|---|---|
| loop gain from 200 to 300 MHz, every probe | | | at most 0.151 dB and 0.49 degrees |
| phase_margin | 58.90 degrees | 58.70 degrees | 0.20 degrees |
| cm_phase_margin | 72.24 degrees | 72.28 degrees | 0.04 degrees |
| loop_ugf_mhz | 209.02 | 208.38 | 0.64 MHz |
| ota_settle, positive step | 12.446 ns | 12.615 ns | 0.17 ns |
| ota_settle, negative step | 11.012 ns | 11.116 ns | 0.10 ns |
| error 7.0 ns after S4, worse polarity | 0.156% | 0.083% | |
| slew rate | 0.203 V/ns | 0.203 V/ns | |
| differential output at the end of the 100 ns hold | 799.215 and -800.687 mV | 799.275 and -800.629 mV | 0.06 mV |
| output CM 0.5 ns before each hold phase ends, 30 cycles from the top rail | 0.557 mV at the end | -0.226 mV at the end | at most 3.66 mV, in the first hold |

The error 7.0 ns after S4 falls on the ringing of the step, about 250 MHz, so a shift of a few picoseconds in its phase halves it. The settling time and the end of the hold move far less. The ota_startup run from the bottom rail on the full extraction did not finish within signoff's 30 minutes for one run, so the output CM is compared on the run from the top rail only, with `::compare::hold_case` on the two cm_high records. Its largest gap falls in the first hold, while the output still slews away from the rail, and over the last 15 holds the two stay 0.78 mV apart.

The operating point moves more than the loop. In the CI run on commit 4127ede, on the reduced netlist, sat_margin read 3.3 to 4.3 mV lower at each corner than the sign-off run on commit 4c802bd on the full extraction of the same layout, and cm_error up to 1.0 mV higher, 9.7 mV at ff_hot. At tt the folding sources' |Vds| reads 0.2419 V on the reduced netlist against 0.2446 to 0.2461 V on their fingers in the full one, while the boosters' devices and the VREFP replica agree within 0.1 mV. A reduction of the same extraction with no resistor dropped read the folding sources' margins within 0.2 mV of the reduced netlist in ota_op at tt, so the difference comes from merging each group's pins onto one node behind its series resistor, and not from the drops. A case in the tests shows the mechanism. Two groups of four fingers interleaved on one strap, with current passing from one to the other and none to the port, read 8.75 ohms between them on the reduced netlist where the strap has 0.375 ohms, because each group's series resistor counts its spread toward the port, and shorting each group's pins puts the strap's segments in parallel. The folding nodes carry their current that way, from the sources to the cascodes and the pair. The case stands as a listed miss. The merged groups therefore read the saturation rows conservatively here, and cm_error is 0.3 mV from its limit on them.

The same comparison cost 17 minutes of one core for the loop bench on the full extraction against 5 on the reduced one, 22 against 8 for ota_settle, and 22 minutes for 30 cycles of ota_startup against 12 minutes for 60, while CI and other simulations shared the machine.

The seconds a cycle were measured as in the table above, on the decks that signoff wrote for the comparison, cut to 2 and 4 cycles from the top rail, with the four runs side by side at a load average of about 4 on eight cores.

| Netlist | Solver | 2 cycles (s) | 4 cycles (s) | s a cycle |
|---|---|---|---|---|
| OTA extracted whole, as compared above | KLU | 76.5 | 126.4 | 25.0 |
| same, reduced | KLU | 24.2 | 38.7 | 7.2 |

The whole sign-off of the sample-and-hold, `signoff run signoff/sample_hold.toml` with its faults, took 50 CPU-minutes on the reduced netlist (3,007 s user and 10 s system under `/usr/bin/time`, on commit 19c4528, 18 minutes of wall time beside a second sign-off run), against 231 CPU-minutes on the full extraction on commit 4c802bd, so the reduction saves about 180 core-minutes a CI run. The fresh-clone CI run of commit 4127ede took 19 minutes from clone to verdict on eight cores, which two other simulations shared, against 54 minutes for commit 67de8a7 on the full extraction.

The reduced netlist runs 3.5 times faster, well short of the 0.46 s a cycle that the cost table gives for the reduced library cells (Rechold architecture, section Build and CI). Two things hold it back. The dense meshes of resistors that VDD and VSS keep make each factorisation costly, and with both supplies shorted to their ports, in a diagnostic run of the 2-cycle deck, the factor time fell from 12.4 to 2.2 s of a 25 s transient while other runs shared the machine. The 212 device instances take most of the rest, about 10 s of it, because a device merges with another only when all four of its nodes coincide, and the bulk pins of a row's fingers split into groups as their wiring spreads.

### Figures that the extraction can't give

ota_ac reads the folding node's pole and each booster's load from an admittance at 5 GHz, at the node that the bench names. On the extraction that node is one piece of the net, and at 5 GHz the wiring's resistance hides most of the net's capacitance from it, so folding_pole_mhz reads about 7,700 MHz and booster_p_mhz about 6,400 MHz at tt, against 1,281 and 232 MHz on the schematic. These three figures hold no row, and they mean something on the schematic only.
