# Rechold

Rechold is a library of parameterised layout primitives for the SkyWater SKY130 process (sky130A), written as Magic Tcl procedures, and a low-noise fully differential flip-around sample-and-hold built from them for the front ends of pipelined and SAR ADCs. Each primitive draws its layout and writes its SPICE subcircuit from one parameter dictionary, so the two views can't drift apart.

Every layout and netlist is built from source by `make`. The machine's `signoff` command judges what was built, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which is the one list of what is not met yet.

## Getting started

You need these tools on your PATH, with the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| Magic | drawing the layouts through the kit's device generators, GDS output, extraction |
| Netgen | layout-versus-schematic matching, run by `signoff` |
| ngspice | benches and the tests' own simulations, one thread a run |
| KLayout | the kit's DRC deck, run by `signoff` |
| tclsh 8.6 with tcllib | the library's parameter checks, bench post steps and tests |
| `signoff` | the project's sign-off |

Two commands cover the normal work.

```
make signoff     # build every cell and sign the library off
make test        # build, run the project's tests and both sign-off runs
make designtime  # the loop, ota_ac and ota_settle benches with the OTA's library cells extracted, outside CI
```

`make` alone builds every cell into `build/`: the layout as `build/mag/CELL/` and `build/gds/CELL.gds`, and the subcircuit as `build/spice/CELL.spice`. `make test` and `make signoff` also extract the OTA into `build/extracted/ota.spice` and reduce it into `build/reduced/ota.spice`, which the sign-off of the sample-and-hold simulates. `make` alone leaves them out, so that a fault planted in a primitive that the OTA uses can still build. `make lock` copies the locked specification from the shared folder into `signoff/` and compares it. CI never runs it.

## The primitives

| Primitive | What it draws | Ports |
|---|---|---|
| `diff_pair` | a matched pair in ABBA or ABAB rows, or two rows cross-coupled, with dummies at both ends of every row and a guard ring | DA DB GA GB S B |
| `cascode_mirror` | mirror and cascode rows with ratio 1:k by unit count, interdigitated about the centre, with dummies and a guard ring | IN OUT1 ... CASC S B, or with inner nodes and split gates IN OUT1 ... X0 X1 ... CASC0 CASC1 ... S B |
| `guard_ring` | a p-tap ring, or an n-well ring with n-taps, contacted on li and metal1 | D G S B of its probe device |
| `cap_array` | units of the kit's MIM capacitor in groups placed about the centre, with a dummy ring and a shield plate under the whole array, or for capacitors that need no matching without either | TOP and BOT of each group, SHIELD where there is a shield |
| `transmission_gate` | an nfet and a pfet switch, each row between dummies in its own guard ring, or an nfet alone | A B CLK CLKB VDD VSS, or A B CLK VSS |
| `bootstrap_switch` | the bootstrapped input switch S1 with its helpers, each well group in its own ring, under one capacitor array that holds Cb and the rail decoupling | IN OUT PHI VDD VSS |
| `shielded_route` | a wire along a path on one metal, with side shields on its own layer and plane shields on the layers below and above | ROUTE SHIELD, and AGGRESSOR END1 END2 on a sign-off cell |
| `assembly` | groups of other primitives and of plain rows, each in its own ring, in three tiers around two bus channels, with capacitor arrays over the bottom tier and the supplies on metal5 | the ports that its parameters name |

Each row places single kit devices drawn by the kit's own generators. Sources, drains and gates run to horizontal metal2 tracks above and below the row, nets with tracks in several places are joined by metal1 jumpers at the right-hand side, and the bulk tracks drop onto the ring. Every port is labelled on its metal2 track. A dummy has all four terminals on the bulk net, so LVS drops it. The source runs on a wide rail, because it carries the group's whole current. In a cascode mirror each cascode unit sits over its own mirror unit, and their inner node is a short strap between the rows, so that every unit sees the same wiring. A contacted tap strip runs between the rows, so that no device is farther than the latch-up rule allows from a tap.

A guard ring built as a cell of its own encloses one probe device, so that LVS can see that the ring taps the device's bulk. The pair and mirror draw their rings with the same procedure.

### Parameters

| Parameter | Primitives | Meaning | Default |
|---|---|---|---|
| device | all | nfet_01v8, nfet_01v8_lvt, pfet_01v8 or pfet_01v8_lvt | required |
| w, l | all | finger width and gate length in um | required |
| fingers | diff_pair | fingers on each side | required |
| unit_fingers | diff_pair, cascode_mirror | fingers in one placed unit | 1 |
| pattern | diff_pair | ABBA, ABAB or cross | ABBA |
| cascode_device, cascode_w, cascode_l | cascode_mirror | the cascode row's device | the mirror's |
| input_units, ratio, outputs | cascode_mirror | units on the input, output units for each input unit, and output count | 1, required, 1 |
| cascode_gates | cascode_mirror | shared for one CASC gate, split for a gate port on each branch | shared |
| inner_ports | cascode_mirror | 1 to make each branch's inner node a port, 0 to keep it inside | 0 |
| inner_stripes | cascode_mirror | outer to put the inner node on the cascodes' outer stripes, shared to put it on the stripes between their gates | outer |
| inner_width | cascode_mirror | width of the inner nodes' tracks in um, with inner_ports 1 | a plain track |
| mirror_gates | cascode_mirror | shared for one IN gate, split for the outputs' mirror gates on a port G of their own | shared |
| dummies | diff_pair, cascode_mirror | dummy devices at each row end | 1 |
| guard | diff_pair, cascode_mirror | auto, ptap, nwell or none | auto |
| type | guard_ring | ptap or nwell | required |
| ring_width, pitch | all | ring width and contact pitch in um | 0.34, 0.38 |
| rail_width | diff_pair, cascode_mirror | width of the source rail in um | 2.5 |

A bad parameter stops the build with an error that names it. Fingers shorter than 0.26 um are drawn one to a device, because the kit's generator alternates their gate contacts between the top and the bottom. Fingers are at most 20 um wide, so that the middle of every row stays within the latch-up distance of a tap. Wide devices are best drawn as few wide fingers, since every finger is a device in the extracted netlist.

### Junctions in the subcircuits

Every finger in a subcircuit carries the ad, as, pd and ps that its layout draws, so that a simulation of the subcircuit sees the same junctions as one of the extraction. The kit's generator draws each source and drain stripe 0.29 um long and as wide as the finger. A finger owns each stripe at the end of its device whole, with 2 (w + 0.29) um of edge, and half of each stripe that it shares with the next finger. These are also the figures that Magic's extraction gives each device. The hand-written devices of the sample-and-hold's schematics carry the kit's own estimate for one finger of their width, and every kit device line with m= carries mult= with the same count, because the kit's mismatch term reads mult and not m.

### Finger widths that Magic reads correctly

Magic's resistance extraction puts each device terminal at one point, halfway along the gate's edge. On a stripe with a gate on one side only, that point falls between two contact cuts when the stripe's licon row has an even number of cuts, and Magic then carries the finger's whole current through the diffusion to the cuts nearest the middle. A 20 um finger with 58 cuts reads about 205 ohms from its pin to its track, where the silicon has about 20. The row has floor((w - 0.29) / 0.34) + 1 cuts, so choose finger widths with an odd count for any device whose outer stripes carry signal, such as 4, 5.1, 10 or 19.6 um, and not 5, 9.5, 15 or 20 um. The width changes only what Magic reads, not the silicon.

### Cascode mirrors

A cascode mirror has an input branch and one branch for each output. Each branch stacks its cascodes on its mirror devices, and the node between them is the branch's inner node. By default every cascode shares the gate CASC and the inner nodes stay inside the cell. A gain-boosted stage drives each cascode gate from its own booster and needs the inner nodes, so `cascode_gates split` gives every branch its own gate port and `inner_ports 1` makes every branch's inner node a port. The input branch then serves as the bias replica, with CASC0 on its cascodes and its inner node X0 as the booster reference. Where something other than the replica drives the outputs' mirror gates, as the CMFB drives the OTA's sinks, `mirror_gates split` puts those gates on the port G and leaves IN on the input branch alone.

| Port | Connects | Present |
|---|---|---|
| IN | the mirror gates and the input branch's cascode drains | always |
| G | the output branches' mirror gates | with mirror_gates split |
| OUT1 ... OUTn | the cascode drains of each output | always |
| X0, X1 ... Xn | the inner node of the input branch and of each output | with inner_ports 1 |
| CASC | every cascode gate | with cascode_gates shared |
| CASC0, CASC1 ... CASCn | the cascode gates of the input branch and of each output | with cascode_gates split |
| S | the mirror sources, on the wide rail | always |
| B | the bulk, the ring and every dummy | always |

The ports come in the order of the table. An inner node that is a port runs on a metal2 track of its own above the mirror row and another below the cascode row, and a metal1 jumper at the right-hand side joins the two. Each inner node therefore carries two tracks the length of the cell. `inner_width` widens both tracks and the jumper, and the jumper then meets each track through a via array. Every wide track pushes the two rows apart, and the middle of each row must stay within 15 um of the ring or the tap strip. With three inner nodes and 19.6 um cascode fingers, 1.0 um tracks keep fold_ota and sink_ota clean in Magic's DRC, while 1.5 um tracks broke LU.3 and LU.2. The OTA's folding nodes run on 1.0 um tracks. In fold_ota's extraction every pin of X1 then sits 32 to 55 ohms from the port, about 20 ohms of it in the pin's own licon row and via, where plain metal2 tracks added 1 to 98 ohms of track.

With `inner_stripes shared` each cascode unit puts the inner node on the stripes between its gates, which neighbouring fingers share, and the drain on the outer stripes. The folding node then carries half the junction that it would on the outer stripes, and the output carries the rest, where it adds to a load that is large anyway. A shared stripe needs an even unit_fingers. In the extraction of fold_ota and sink_ota by `signoff extract signoff/primitives.toml`, the wiring capacitances on X1 and X2 sum to 289 and 295 fF in fold_ota and to 144 and 148 fF in sink_ota, the coupling to the devices' own stripes included.

### Capacitor arrays

A capacitor array places one kit unit (sky130_fd_pr__cap_mim_m3_1) at every position of its map. The map gives each position a letter, either a group or the dummy, and its rows are listed top row first. The build checks the map before it draws. Each group must have the count you asked for, its centroid must lie within half a pitch of the array's centre in both directions, and the outer ring of the width you give must hold dummies only. A map that fails stops the build with an error that names the group.

| Port | Connects | Use it for |
|---|---|---|
| TOPx | the top plates (capm) of group x | the summing node, because the top plate has the smaller parasitic |
| BOTx | the bottom plates (metal3) of group x | the driven side |
| SHIELD | both plates of every dummy, the shield plate and the shield tracks | a quiet ground |

Each unit's top plate runs up and its bottom plate runs down, through a metal4 stub and a via, to metal3 tracks in the channels between the rows. A shield track lies on each side of every top-plate track. The top-plate tracks leave on the side of their group, alternate groups taking the left and the right, and a metal4 spine on each side gathers each net. A shield plate on metal1 (or metal2) lies under the whole array, so that nothing routed under it couples into the bottom plates.

| Parameter | Meaning | Default |
|---|---|---|
| w, l | capm size of one unit in um, 2 to 30 | required |
| rows, columns | size of the array in units, with the ring | required |
| map | one string of letters a row | required |
| groups | each group's letter with its unit count, two groups or more | required |
| dummy | the dummies' letter | D |
| ring | width of the dummy ring in units, 0 for none | 1 |
| spacing | capm to capm within a row, in um, at least 3.0 | 3.0 |
| shield | met1, met2 or none | met1 |
| track_width | width of the tracks, stubs and spines in um | 0.4 |

For capacitors that need no matching, such as a bootstrap capacitor or a rail's decoupling, set ring 0 and shield none. The array then has no dummies, no shield plate and no shield tracks, a single group is enough, and the build skips the centroid check. A map with a dummy in it, or a ring with shield none, stops the build, because such a dummy would have nothing to tie to. Each spine then stands farther out from the units, so that a caller can drop it through metal3 beside them clear of capm.11.

Neighbouring units in a row can't sit closer than 3.0 um. Each unit has a bottom plate of its own that reaches 1.66 um past capm to its contact, and capm.11 keeps unrelated metal3 1.34 um from capm. The kit's spacing for capm that shares a plate (capm.2a, 0.84 um) is therefore always met.

The subcircuit has one kit device for each unit, dummies included, with both plates of a dummy on SHIELD. signoff's LVS counts every unit on both sides, then drops each dummy as a shorted device and merges the units of a group in parallel before it compares. It can't therefore tell a dummy tied to SHIELD from one left floating. Magic's extraction also puts a wiring capacitor between the two plates of each group, 133 fF on each cs_array group in `signoff run signoff/primitives.toml`, or about 33 fF a unit. That is about what metal4 over metal3 under the top plate gives, and it comes on top of the kit's own MIM model, so the extracted group reads about 4% above the kit's capacitance. The two groups carry the same amount, and the ratio doesn't move.

### Transmission gates

A transmission gate draws its nfet row in a p-tap ring and its pfet row in an n-well ring, side by side, each row between dummies. Each half is a cell of its own, drawn by the same row procedure as the pair and the mirror, and the top cell joins them. A and B leave each half on wide metal2 tracks through the left side of its ring, drop on metal3 and meet on metal4 under both halves. CLK leaves the nfet half to the left and CLKB the pfet half to the right, both on metal2. The nfet form (`form nfet`) is the nfet half alone, with A and B labelled on metal2 left of the ring.

| Port | Use it for |
|---|---|
| A, B | the two switched terminals |
| CLK | the nfet gate, high to close the switch |
| CLKB | the pfet gate, low to close the switch |
| VDD, VSS | the n-well ring and the p-tap ring |

| Parameter | Meaning | Default |
|---|---|---|
| form | gate for both halves, nfet for the nfet alone | gate |
| n_device, n_w, n_l, n_fingers | the nfet side | nfet_01v8_lvt, required, 0.15, required |
| p_device, p_w, p_l, p_fingers | the pfet side | pfet_01v8_lvt, 0, 0.35, 0 |
| dummies | dummy devices at each row end | 1 |
| ring_width, pitch | ring width and contact pitch in um | 0.34, 0.38 |
| rail_width | width of the A and B tracks in um | 1.0 |

Keep switch fingers at widths whose licon rows have an odd count of cuts, as the section on finger widths explains. The 10 um fingers of tg_s4 have 29.

### Bootstrapped switches

The bootstrapped switch S1 is an nfet_01v8 from IN to OUT whose gate G is lifted by the bootstrap capacitor Cb while PHI is high. During hold, Cb charges through a diode-connected pfet_01v8_lvt with its bottom plate CB pulled to VSS. In steady clocking it reaches about VDD less that device's threshold. While PHI stays low it goes on charging toward VDD, because the diode still conducts below its threshold. When PHI rises, a pfet joins Cb's top plate CT to G, and G turns on the nfets that carry CB to IN, so G settles about Cb's voltage above IN. S1's bulk follows IN while the switch is on and is tied to VSS while it is off.

| Port | Use it for |
|---|---|
| IN | the analog input |
| OUT | the bottom plate of Cs |
| PHI | the delayed sampling phase, high while the switch tracks |
| VDD, VSS | the supplies, and VDD also ties every deep n-well |

Every timing edge inside the cell comes from PHI. An inverter makes PB from PHI and a second one makes P from PB. When PHI falls, PB pulls CB to VSS first, which takes G down by IN through Cb. G then discharges to VSS through a cascode whose gate sits at VH, from its inner node Y. Y is pulled down by D, the NOR of PHI and P, so it is released only after P has fallen, and G has begun to fall before Y does. While the cascode conducts, Y sits near VH less a threshold, so no cascode size would keep G to Y under 1.8 V if Y were pulled down while G was still boosted. When PHI rises, D falls at once and pulls Y up to VH, so Y never floats.

A kit inverter driving a lightly loaded clock port overshoots the rail for a moment. Every device that takes PHI therefore sits in a well on one of the cell's own rails, VH and VL, and has its source there, so no pair that PHI touches reaches a full rail. The cell carries no port capacitor. A divider of three transistors sets the rails, two MIM units decouple each rail to VSS, and a row of 6/1 nfets adds gate capacitance between VH and VL. At tt the project's tests read VH at 1.621 V and VL at 0.213 V in the cell's own operating point, with 65.4 uA from VDD. Each clock edge draws its charge from the rails, and the divider has to return it within the cycle. With the first divider, at 24 uA, boot_ron read 1,871 ohm at ss_cold on the extracted cell, with VH down to 1.36 V and VL up to 0.36 V in the track phase.

Each group of devices that shares a well is drawn by the row procedure in a cell of its own. The four isolated p-wells, for VL, CB, Y and S1 with its bulk switch, stand in one row inside one deep n-well, each with its p-tap ring on its own net. The substrate nfets and the pfets on VDD, VH and CT stand in a second row above it. The nets leave each group on metal2 risers to metal1 buses in one channel between the rows. Cb and the rail decoupling are one cap_array with ring 0 and shield none, two rows of units laid over both rows of groups, and each of its spines drops onto its bus where no riser stands. The helpers use 1.8 um fingers, whose licon rows have an odd count of cuts, as the section on finger widths explains.

| Parameter | Meaning | Default |
|---|---|---|
| switch_w, switch_l, switch_fingers | S1's finger width, length and count | 10, 0.15, 4 |
| cap_unit | MIM unit of Cb and the rail decoupling, in um | 10.6 |
| cb_units | Cb's units, an even count from 2 to 16, two to a column | 4 |
| rail_units | decoupling units on each of VH and VL, 1 to 8 | 2 |
| dummies, ring_width, pitch | as for the other primitives | 1, 0.34, 0.38 |

#### Figures at the five corners

You get these from `signoff sim signoff/primitives.toml boot_stress boot_ron boot_turn_off --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, once with `--schematic` for the subcircuit and once without for the extracted cell, on the committed boot_s1.

| Figure | Netlist | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| boot_ron, ohm | subcircuit | 26.3 | 29.3 | 35.5 | 18.8 | 33.1 | at most 160 |
| | extracted | 39.5 | 46.6 | 50.2 | 30.4 | 46.2 | |
| boot_stress, V | subcircuit | 1.748 | 1.736 | 1.785 | 1.702 | 1.755 | at most 1.8 |
| | extracted | 1.752 | 1.744 | 1.789 | 1.709 | 1.760 | |
| steady margin, mV | subcircuit | 178.8 | 182.7 | 134.0 | 197.5 | 163.9 | at least 50 |
| | extracted | 196.5 | 189.8 | 152.0 | 206.0 | 181.8 | |
| boost at IN 0.5 V, V | subcircuit | 1.361 | 1.299 | 1.386 | 1.348 | 1.455 | |
| | extracted | 1.245 | 1.154 | 1.260 | 1.245 | 1.333 | |
| boost at IN 1.3 V, V | subcircuit | 1.342 | 1.244 | 1.367 | 1.332 | 1.430 | |
| | extracted | 1.194 | 1.102 | 1.212 | 1.189 | 1.263 | |
| turn-off delay, ns | subcircuit | 0.251 | 0.301 | 0.286 | 0.233 | 0.238 | at most 0.4, not met |
| | extracted | 1.006 | 1.436 | 1.010 | 1.049 | 0.817 | |
| input charge at each hold edge, fC | subcircuit | 446 | 510 | 408 | 493 | 443 | |
| | extracted | 1,123 | 1,420 | 922 | 1,410 | 996 | |
| input current peak, mA | subcircuit | 2.58 | 2.44 | 2.09 | 3.01 | 2.74 | |
| | extracted | 1.51 | 1.30 | 1.27 | 1.76 | 1.70 | |

The boost is G less IN 0.2 ns before PHI falls, at IN 0.5 V and 1.3 V, from boot_stress. The steady margin is the least margin under 1.8 V of any pair in the steady state before each clock edge. The turn-off delay runs from PHI falling through 0.9 V at the port until S1's conductance is a hundredth of its value at the end of track, the worst of IN at 0.5, 0.9 and 1.3 V.

In boot_stress the worst pair on both netlists is PB to VSS at ss_hot, 1.785 V on the subcircuit and 1.789 V on the extracted cell, when PHI rises and its edge couples onto PB while PB is still at VH. boot_stress reads from the second clock cycle on, so these figures hold in steady clocking only. The first cycle after PHI has stayed low for about a microsecond or longer, after power-up or a pause of the clock, fails the 1.8 V limit on the subcircuit, and after a long hold on the extracted cell too, because the next boost starts from Cb's higher charge and takes pairs of the pfet that joins CT to G and of the nfet that pulls its gate to CB over 1.8 V. The least steady margin is on VH to VSS at ss_hot. On the extracted cell the wiring slows the edges and lowers the boost by 0.11 to 0.17 V, which raises Ron by 40 to 62%.

The input current is the charge that the source gives while PB pulls CB down and the nfets that hold CB at IN are still on, from 0.2 ns before each falling edge of PHI to 3 ns after it. It does not enter the sample, because S2 has already opened and frozen the charge on Cs. The driver must settle it before the next track phase ends, as it settles the 2.4 pC of a full-scale step on 3 pF each sample, so budget about 1.4 pC a side at each hold edge for the driver.

The turn-off delay meets its 0.4 ns on the subcircuit but not on the extracted cell. S1's conductance reaches a hundredth only when D has released Y and the cascode has pulled G down, and on the extracted cell the stages from PHI to G take three to five times as long. Six changes were tried. Helper fingers of 1.8 um in place of 2 um gave 1.65 ns at tt and 1.24 ns at ss_cold. Stronger track-start helpers with the VH to VL gate capacitance gave 1.57 and 3.81 ns. A divider of 2.7 times the current gave 1.00 and 1.43 ns, and is the one drawn (1.01 and 1.44 ns once the bench's clock stage carried its junctions). A single pfet for D's pull-up gave 0.89 and 1.65 ns, with boot_stress at 1.796 V on the subcircuit. A second, early pull-down on Y from PB gave 0.74 ns at both corners but took boot_stress to 1.837 V at ss_cold on the subcircuit, and a weak one did not help. Taking CB in place of P into the NOR took boot_stress to 1.983 V on the subcircuit, on CB to VH. The row therefore stands in the pending list, and its bench in signoff/primitives.toml runs only with `signoff sim`, because `signoff run` leaves out a bench that no row uses.

Where the time goes was probed at ss_cold with IN at 0.5 V, on copies of the netlist that signoff extracted on 92b4abe, edited and run in ngspice outside the repository. Each figure runs from PHI falling through 0.9 V until G is 0.3 V above IN, which takes 1.51 ns on the extracted cell and 0.33 ns on the subcircuit. On the way PB passes 0.9 V after 200 ps on the extracted cell against 55 ps on the subcircuit, P after 413 against 97 ps, D after 1,093 against 189 ps and Y after 1,263 against 220 ps. The capacitance does it, not the resistance. With every resistor shorted the time is 1.30 ns, and with every capacitor removed it is 0.39 ns. Halving the capacitance of every logic net gives 0.85 ns, moving the couplings of PB to P, P to D and PB to PHI onto VSS gives 1.07 ns, and 450 fF more on VH, whose charge PB draws down by 180 mV, gives 1.38 ns. No placement alone brings the cell under 0.4 ns, since the subcircuit leaves about 70 ps for all of the wiring. Meeting the row takes a faster release chain on the subcircuit first, with the larger devices and clock load that it brings.

### Assemblies

An assembly builds a cell of many groups, such as the OTA, from a dictionary of parts. Each part is a library primitive with its parameters and a map from its ports to the assembly's nets, which may add rows of its own, a list of rows for the row engine, or a set of nfet switches drawn as transmission_gate's nfet form. The parts stand in three tiers, bottom, middle and top, named left to right. Every net that two parts or plates share gets a metal1 bus in the channel beside its users, and a net with users on both sides of the middle tier gets a bus in each channel, joined by a metal3 column. The top tier slides sideways until none of its risers meets one from the middle tier, and the middle and top tiers line their centre parts up over the bottom tier's.

| Parameter | Meaning | Default |
|---|---|---|
| parts | each part's name and its specification | required |
| tiers | three lists of part names, bottom first | required |
| centre | the part of each tier that stands on the vertical axis | none |
| arrays | capacitor arrays, each a cap_array cell with its plates' nets | none |
| ports | the cell's ports, in order | required |
| outputs | nets taken out on metal3 at the right edge | none |
| strapped | nets whose tracks in parts that stand over one another are joined by metal3 straps | none |
| bus_widths | bus widths in um by net | VDD and VSS 0.6 |

A row of a plain part is a device, a length and its entries, each entry a finger width, gate, source, drain, finger count and repeat count. One row holds one finger width. A part that names a rail wider than 1.25 um on VDD or VSS gets the metal4 strap and the spines' via4s that the OTA's layout section describes.

### Shielded routes

A shielded route draws its wire along a path of points on one metal. Every segment runs along an axis. The side shields run at the given spacing on both sides on the same layer, the plane shields cover the wire and the side shields on the layers below and above, and vias stitch the side shields to both planes every 4 um. The shields stop at both ends of the path, where the wire leaves. A route with `shielded 0` is the same wire without any shield.

| Parameter | Meaning | Default |
|---|---|---|
| path | x y pairs in um, two points or more | required |
| layer | met1, met2, met3 or met4 for a shielded route, any metal for a bare one | required |
| width, spacing | the wire's width and its distance to the side shields, in um | 0.4, 0.4 |
| shield_width | width of the side shields in um, at least 0.5 (1.6 on met4) | 0.5 |
| shielded | 1 for side and plane shields, 0 for none | 1 |
| ends | mim for a unit at each end, open for none | mim |
| end_size | capm size of the end units in um | 4 |
| aggressor, aggressor_width | a point of the path where a line two levels up crosses it, and that line's width | none, 0.4 |

LVS refuses a schematic with no device, so a route built as a cell of its own joins the top plates of two MIM units, one at each end. Their bottom plates are the ports END1 and END2. The crossing line of a sign-off cell is the port AGGRESSOR.

### Building a primitive at your own parameters

Write a cell script in `cells/` that names the primitive and its parameters, then run `make`.

```
# cells/pair_mine.tcl
set primitive diff_pair
set params {
    device nfet_01v8
    w 2
    l 0.5
    fingers 8
    unit_fingers 2
    pattern ABBA
}
```

`make build/gds/pair_mine.gds` builds that cell alone. To sign it off, add it to the cell list in `signoff/primitives.toml`.

## Sign-off

`signoff/primitives.toml` lists every primitive cell, and each must be clean in DRC, LVS and extraction and meet its rows at the five locked corners. The library adds its own characterisation rows there, each measured by a short bench in `benches/` on the extracted cells. The capacitor arrays and routes have no transistor, so they are extracted without wire resistance.

| Cell | Primitive | Parameters | Size |
|---|---|---|---|
| pair_ota | diff_pair | the OTA's input pair, nfet_01v8_lvt 20 x 4/0.15 a side, ABBA | 53.1 by 12.7 um |
| fold_ota | cascode_mirror | the OTA's folding sources, pfet_01v8 units of 2 x 10/0.5 under 2 x 19.6/0.3 cascodes, 1:22 into two outputs, split cascode gates, inner nodes as ports on the cascodes' shared stripes and 1.0 um tracks | 133.1 by 49.9 um |
| sink_ota | cascode_mirror | the OTA's sinks, nfet_01v8 units of 2 x 5.1/1 under 2 x 19.6/0.3 cascodes, 1:12 into two outputs, split cascode and mirror gates, inner nodes as ports on the cascodes' shared stripes and 1.0 um tracks | 94.5 by 45.1 um |
| cs_array | cap_array | two groups of four 19.175 um units, 3.0 pF each, checkerboard, dummy ring, metal1 shield | 6 by 4 units |
| cd_array | cap_array | two groups of two 10.9 um units, 0.49 pF each, joined anti-parallel one level up for Cd | 4 by 4 units |
| cap_small | cap_array | two groups of two 5 um units | 4 by 4 units |
| route_sum | shielded_route | 60 um of metal2, 0.4 um wide, planes on metal1 and metal3, a metal4 line crossing | |
| route_wide | shielded_route | 55 um of metal3, 0.8 um wide, planes on metal2 and metal4, a metal5 line crossing | |
| route_bare | shielded_route | route_sum without shields, for comparison | |
| tg_s4 | transmission_gate | S4, nfet_01v8_lvt 8 x 10/0.15 and pfet_01v8_lvt 16 x 10/0.35 | 39.4 by 20.1 um |
| tg_s3 | transmission_gate | S3, nfet_01v8_lvt 2 x 10/0.15 and pfet_01v8_lvt 4 x 10/0.35 | 24.4 by 20.1 um |
| sw_s2 | transmission_gate | S2, nfet_01v8_lvt 6 x 10/0.15 alone | 15.4 by 16.6 um |
| boot_s1 | bootstrap_switch | S1, 8 x 5.1/0.15, Cb of four 10.6 um units (0.93 pF) | 72.3 by 47.7 um |
| boot_small | bootstrap_switch | 2 x 5/0.15, Cb of two 9.5 um units (0.38 pF) | 72.3 by 47.6 um |

| Row | Bench | Figure | Limit |
|---|---|---|---|
| mirror_fold_ratio | mirror_fold_ratio | worst output current against ratio times the input | at most 1% |
| mirror_sink_ratio | mirror_sink_ratio | the same for the sink mirror | at most 1% |
| pair_offset | pair_offset | input offset of the OTA pair, 30 mismatch samples | within 3 mV at 3 sigma, a stretch row |
| cap_ratio_error | cs_capacitance | the two Cs groups, top plate to own bottom plate, against their mean | at most 0.1% |
| cap_top_parasitic | cs_capacitance | each Cs top plate to every net but its own bottom plate | at most 75 fF |
| route_coupling | route_coupling | a metal4 line crossing route_sum | at most 0.065 fF |
| route_parasitic | route_coupling | route_sum's wire to its shields | at most 25 fF |
| route_wide_coupling | route_wide_coupling | a metal5 line crossing route_wide | at most 0.065 fF |
| tg_s4_ron | tg_s4_ron | worst on-resistance of S4 from 0.5 V to 1.3 V | at most 100 ohm |
| tg_s3_ron | tg_s3_ron | worst on-resistance of S3 from 0.5 V to 1.3 V | at most 400 ohm |
| sw_s2_ron | sw_s2_ron | on-resistance of S2 at VCM, the only level it sees | at most 100 ohm |
| boot_ron | boot_ron | worst S1 resistance from 0.5 V to 1.3 V in a clocked run | at most 160 ohm |
| boot_stress | boot_stress | largest terminal-pair voltage of any device or MIM unit over a clocked run, from the second clock cycle on | at most 1.8 V |
| boot_steady_margin | boot_stress | least margin under 1.8 V of any pair in the steady state before each clock edge | at least 50 mV |

The Ron benches hold A at each level, push 100 uA into B and divide the rise of B by that current. The 260 ohm sampling budget for Ron1 + Ron2 is split as 100 ohm for S2 and 160 ohm for the bootstrapped input switch. boot_ron does the same in a clocked run, with IN one level higher on each sample and the current flowing only while PHI is high, and reads each level at the end of its track phase. The boot benches drive PHI through two kit inverters, as the clock generator's last stage will, each transistor with the kit's junction estimate for one finger of its width. In boot_stress, IN holds each end of its range through the opening of S1 and steps 5 ns after PHI falls, alternating between 0.5 V and 1.3 V, and OUT holds 3 pF, so every sample starts from the previous one. Its post step takes the terminal pairs of every device and MIM unit in the subcircuit, prints the worst pair and its margin under VDD at every clock edge, the least margin of any pair in the steady state before each edge that follows one, and the worst pair from 15 ns on. The clock starts 1 ns into the run, so the post step never reads the first cycle. boot_turn_off holds OUT of one cell 10 mV above IN and OUT of a second cell 10 mV below, and takes S1's conductance from the difference of their currents, so that the clock feedthrough cancels. `make sizing` takes the worst measured Ron of S1 and S2 from these rows (`r_s1` and `r_s2` in `sizing/params.tcl`).

The summing node may carry 150 fF besides the input pair's gate, and the sizing page counts exactly that. The rows split it as 75 fF for the Cs top plate, 25 fF for the route, and 50 fF left for S2's drain, the input pair's Miller capacitance and the OTA's own wiring. A 1.8 V clock edge coupled onto 3 pF must stay under a quarter LSB, 0.39 mV at 10 bits and 1.6 V, so one clock line may couple at most 0.65 fF into the summing node, and each crossing gets a tenth of that. The route_coupling bench prints the bare route's coupling beside the shielded one.

Two faults are planted in a copy. `tests/faults/mim_spacing_cut.patch` moves the capacitor array's units 2.3 um closer, under capm.2a, and the sign-off expects DRC to fail on cs_array. `tests/faults/bootstrap_plate_open.patch` joins Cb's top plates to a net of their own in both views, and the sign-off expects boot_ron to fail.
`signoff/sample_hold.toml` holds the sample-and-hold's specification, with every row written from the start. Rows without a bench or a layout yet stand in `signoff/pending`, each with its reason.

## The OTA

The OTA is a fully differential folded cascode with an nfet_01v8_lvt input pair, pfet folding sources and cascodes, and nfet cascodes and sinks, whose four cascodes are each driven by a booster of their own. Its schematic is hand-written in `netlist/ota.spice`. The input pair and both cascode mirrors are the library's cells pair_ota, fold_ota and sink_ota, and everything else is kit devices. No ideal element is in the cell. `cells/ota.tcl` draws the layout from the library, and `signoff run signoff/sample_hold.toml` judges every OTA row on its R-C extraction.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | the summing nodes, near VCM |
| OUTP, OUTN | output | each swings from 0.5 V to 1.3 V |
| CMSP, CMSN | input | the CMFB's sense inputs, tied to OUTP and OUTN one level up |
| CMFB | inout | the CMFB's control node on the sinks' gates, a port so that a bench can reach it |
| VCM | input | 0.9 V, the refresh capacitors' reference |
| PHI1, PHI2 | input | sample and hold phases; PHI2 refreshes Cr and PHI1 puts it across Cc |
| IBIAS | input | 20 uA drawn into the cell from VDD |
| VDD, VSS | supply | 1.8 V and ground |

| Part | Devices | Bias |
|---|---|---|
| input pair | pair_ota, 20 x 4/0.15 a side | 0.5 mA a side |
| tail | nfet_01v8 53 x 10/0.4 | about 1.0 mA, mirrored from 20 uA |
| folding sources | fold_ota, pfet_01v8 44 x 10/0.5 a side, gate VBP | 1.25 mA a side |
| pfet cascodes | fold_ota, pfet_01v8 44 x 19.6/0.3 a side | 0.75 mA a side |
| nfet cascodes | sink_ota, nfet_01v8 24 x 19.6/0.3 a side | 0.75 mA a side |
| sinks | sink_ota, nfet_01v8 24 x 5.1/1 a side, gate CMFB | 0.75 mA a side |
| nfet cascode boosters | pfet_01v8 pair of 8 x 10/0.3 a side, nfet mirror load | 119 uA each at tt |
| pfet cascode boosters | folded cascode, nfet_01v8 pair of 2 x 10/0.3 a side, pfet_01v8 20/0.3 cascodes, nfet_01v8 2 x 2/0.5 mirror load | 140 uA tail, 196 uA each from VDD at tt |
| clamps | nfet_01v8_lvt 1/0.5 from VDD on each nfet cascode gate, pfet_01v8_lvt 1/0.5 to VSS on each pfet cascode gate, each on the side that would cut its cascode off | off in normal operation |
| CMFB | Cc of 0.2 pF from each sense input to CMFB, Cr of 0.2 pF a side, nfet_01v8_lvt 1/0.15 switches | none |

The input branches of fold_ota and sink_ota are the bias replicas. Each carries its mirror's unit current through one unit and one cascode, with the mirror gate tied to the cascode drain. That sets VBP for the folding sources and VBN, the sink bias that the refresh capacitors are charged against, and the replica's inner node is the reference VREFP or VREFN that the boosters hold the sources' and sinks' drains at. The replica cascodes' gates come from a stack of ten nfet_01v8 5.1/0.3 devices and a stack of eight pfet_01v8 9.4/0.3 devices, each at 20 uA with one gate. A stack behaves like one long device whose threshold is that of the 0.3 um cascodes, so the references sit near each device's Vdsat plus 60 to 70 mV at every corner, where a single narrow diode moved by 50 mV between ss_hot and ff_hot. The pfet cascodes' boosters are folded cascodes because an nfet pair at VREFP can't pull a pfet_01v8 cascode gate down to the 0.43 V that it needs at ss_cold.

The pfet cascodes' boosters set the hold loop's margin. Each drives about 1.5 pF of cascode gate from a high-impedance output, so above the booster's unity-gain frequency the gate follows the folding node through Cgs and the cascode's transconductance falls. The booster's folded branch therefore has a single 20/0.3 cascode and a 2/0.5 mirror load, which keep its own poles well above the loop's crossover, and its input pair is 2 x 10/0.3, which puts little capacitance on the folding node. A larger pair lowers the noise factor and costs margin, and a capacitor on the booster's output raises the margin but leaves a slow settling tail. The page "The hold loop with its parasitics" in doc/ gives the runs behind these choices.

The common-mode feedback is switched-capacitor. Cc couples each output to CMFB, which drives both halves' sinks, so the CMFB's own noise stays common-mode. In the static benches the control node has no DC path, so a bench servo holds it through 1 TOhm at the refresh's own steady state, V(out CM) - V(CMFB) = V(VCM) - V(VBN), with a gain of 10^6 because the switches' junctions carry as much gmin as the servo's path. The servo never forces the output common mode to VCM.

### Layout

The cell ota is an assembly, a primitive that stands row-engine groups in three tiers around two channels of metal1 buses. The bottom tier holds the sinks with the nfet cascodes' boosters beside them, the middle tier the input pair with the tail and the bias, and the top tier the folding sources with the pfet cascodes' boosters. sink_ota, pair_ota and fold_ota stand one above the other on the cell's vertical axis, and each side's booster stands on its own side of them, in mirrored order. The bias groups and the CMFB stand at the left end, and the outputs leave on metal3 at the right edge.

| Tier | Groups, left to right | Drawn from |
|---|---|---|
| top | bias_p, stack_p, vp_source, vp_pair, fold, vn_pair, vn_source | row engine, diff_pair with rows added, cascode_mirror (fold_ota) |
| middle | bias_n, tail, pair | row engine, diff_pair (pair_ota) |
| bottom | stack_n, cmfb_switch, up_pair, up_load, sink, un_load, un_pair | row engine, transmission_gate's nfet form, diff_pair with rows added, cascode_mirror (sink_ota) |
| over the bottom tier | cmfb_caps, Cc and Cr | cap_array, 2 x 2 units of 10/10 um without dummies |

Each group stands in its own guard ring, and its tracks leave it on metal2 risers to the channel beside it. A net with users on both sides of the middle tier has a bus in each channel, and a metal3 column joins the two. A library cell keeps its own geometry, except that its nets take the OTA's names. Where a cell's bulk falls on the same net as its source rail, as in fold_ota and sink_ota, the bulk keeps a name of its own inside the assembly, so that the row engine draws the ring and the gate-side track as narrow as in the library, and the two meet on the channel's bus.

The supplies do not run through the channels alone. Every wide VDD or VSS rail of a group carries a metal4 strap with via stacks every 3 um, and metal5 spines over the whole cell, alternately VDD and VSS, drop a via4 onto every strap of their net. The VDD spines hang from a metal5 bar above the cell and the VSS spines from a bar below, which carry the two ports. With the supplies fed only through the channels, an operating point of the first extracted layout at tt sagged to 1.663 V at the far folding sources and rose to 71 mV on the tail. With straps on the folding sources' and sinks' rails and spines 24 um apart, the same point read 1.781 V and 19.6 mV at worst, and with a 2.5 um rail and its strap on every group that carries current and spines 12 um apart, as drawn now, 1.792 V and 8.4 mV.

Each output carries the branch current from the pfet cascodes to the nfet cascodes, so six metal3 straps an output join sink_ota's output track straight to fold_ota's over the pair. Each folding node carries the pair's drain current into the fold cascodes' sources, so six metal3 straps a node join the pair's drain track to fold_ota's inner track in the same way. Each strap lands on a track through a via2 midway between two of the track's via1s, because Magic keeps one contact a plane. The supplies' via stacks keep clear of a strap only over the height that it spans. The buses of the outputs and of the folding nodes are 2.0 um wide.

The schematic stays hand-written. A device that the layout draws as several fingers on shared stripes carries each finger's average share of the drawn diffusion in `netlist/ota.spice`, so that the schematic and the extraction close on the same junctions. LVS drops the groups' shorted dummies. The subcircuit that the build writes to `build/spice/ota.spice` lists every finger with its own junctions and is not used by sign-off.

### Reduced extraction

signoff simulates the OTA on `build/reduced/ota.spice`, which `make test` and `make signoff` write from signoff's own R-C extraction of the cell with `tclsh reduce/reduce.tcl build/extracted/ota.spice build/reduced/ota.spice`. Magic leaves a node at every finger terminal and puts tens of thousands of resistors on the supplies, and a clocked run of that netlist takes about 25 s a cycle against about 7 s on the reduction (the page on the hold loop with its parasitics gives the runs). The reduction keeps every device, port and capacitor and rewrites each net's wiring as a few resistors between groups of pins. It runs in about a minute.

| Step | What it does |
|---|---|
| nets | joins nodes through resistors into nets, each of which must hold a node named for the net, its port |
| groups | gathers a net's pins by the device's model and size, the terminal's role, with drain and source alike, and the nets of the device's other terminals, and splits a group where its pins' resistances to the port spread by more than 10 ohms |
| capacitor nodes | keeps a node that carries only capacitors if its capacitance times its resistance to the nearest kept node is 1 ps or more, and otherwise moves its capacitors to that node |
| projection | merges the nodes under each group's pins, and groups that share a node, into one node, eliminates every other node exactly, and puts each group on a node of its own behind a series resistor that brings its resistance to the port up to the one with equal current in each pin |
| shorts | joins a merged node or a group to the port when it lies under 1 ohm from it |
| drops | drops, weakest first, each resistor that carries under 1% of the current driven across it, while no node's resistance to its port rises by 1% or more over the exact network's |
| devices | merges the devices whose four nodes then coincide, with m= and mult= set to the count and the diffusion geometry averaged |

A resistor never joins two nets, all of Magic's capacitance stays, and every port keeps its name. The rise limit in the last step matters on the supplies. Their straps make a mesh of many parallel paths that each carry under 1%, and dropping all of those in one pass raised one VSS node's resistance to its port by 46%. Each series resistor gives its group the right resistance to the port, which suits current that leaves through the port, as on the supplies, but not current that passes between groups of one net, as on the folding nodes, where the reduced netlist reads the drop too large. The program prints the sizes before and after, the capacitance kept and the largest rise of a resistance to its port. It stops on a line that it can't read, on a value that is not a number, on a subcircuit without its `.ends` and on wiring that reaches no node named for its net.

In the sign-off, lvs compares the OTA's layout with its schematic, and pex reads the wiring from the reduced netlist and matches it to the schematic. The fault cascode_l_halved therefore rebuilds the reduced netlist from its own layout, while ota_output_short rebuilds only the layout, which lvs judges.

### Benches

The static benches hold the OTA in unity DC feedback through 1 GH chokes, with the CMFB servo. In ota_op and loop, DC sources in the chokes move each output by 0 and by plus and minus 0.4 V. ota_ac reads the gain at the quiescent output only, and ota_dc moves each output by only plus and minus 20 mV around it, so the ota_gain and ota_gain_perturbation figures hold at the quiescent output, and no bench reads the gain at the ends of the swing. The clock ports sit in the hold phase.

| Bench | What it does | Figures |
|---|---|---|
| ota_ac | open-loop AC with 1 pF on each output and 1 pF across them; admittances at 5 GHz for the folding node's pole and each booster's load | dc_gain_db, ugf_mhz, second_pole_mhz (where the phase reaches -135 degrees), folding_pole_mhz, booster_p_mhz and booster_n_mhz (input gm over the load on the booster's output, from the post step) |
| ota_dc | two operating points with each output moved by plus and minus 20 mV, at reltol 1e-7 | dc_gain_db |
| ota_op | operating points at the quiescent output and at both ends of the swing, .noise at 50 MHz, the input current at 10 MHz, and the VDD current in its log | min_sat_margin_mv, cm_error_mv, noise_factor, input_capacitance_ff |
| loop | the hold-phase network of kit devices, Tian probes at both outputs and in the CMFB sense path, AC at the quiescent output and at both ends of the swing, a second differential probe at the OTA gates at the quiescent output, and the sense-path probe once more in the sample phase | phase_margin_deg, cm_phase_margin_deg (the worse of both phases), loop_ugf_mhz, loop_gate_pm_deg |
| ota_startup | the same network clocked at 50 MHz with S2, S3 and S4 switching, 30 cycles from each rail with Cc and Cr empty | cm_settle_ns, cm_settle_high_ns, cm_settle_low_ns, cm_final_high_mv, cm_final_low_mv |
| ota_settle | the same network with a full-scale input of each polarity sampled from the reset state and a hold stretched to 100 ns | settle_ns, error_7ns_pct, slew_v_per_ns, gap_ps |

Until the sampling network is drawn, the loop bench holds S4 as kit lvt devices at tg_s4's size, Cs as four 19.175 um MIM units a side, Cd as cd_array's two anti-parallel halves, S1, S2 and S3 off in the hold phase, 83 fF on each summing node and 60 fF on each Cs bottom plate for the extracted plate and route parasitics, and 1 pF on each output. The loop and ota_ac decks solve with ngspice's default solver. They ran with KLU, which gave the same margin and crossover to the printed digit in a check at ff_cold on the schematic, until KLU's operating point failed at ss_cold in ota_ac on one reduced extraction in CI, with gmin and source stepping, where the default solver converged and read 94.05 dB. Magic's extraction of the same layout differs a little from run to run (38,243 and 38,263 resistors on two runs), so each CI run reduces a slightly different netlist. ngspice refuses .noise under KLU, so ota_op keeps the default solver too, while the transient decks keep KLU.

ota_op's post step, `benches/ota_op.tcl`, reads ngspice's device tables. The saturation margin is |Vds| - Vdsat over every device of the cell except those that carry under 1 nA, which are the CMFB switches, the mirrors' dummies and the clamps (at ff_hot the clamps leak up to 5 nA and are counted), and the two cascode gate reference stacks, whose lower devices sit in triode by design. The post step finds the stacks and the input pair by their nets in `cells.spice`, the DUT netlist that signoff writes into the run folder, so that the check holds on a flat extracted netlist whose devices are renumbered. It flattens the netlist from the `ota` subcircuit down and gives each kit device the name that ngspice's tables cut to 21 characters. A stack device is one with its drain or source on an inner net of a stack, N1 to N9 or P1 to P7, which takes in each stack's top device as well. A pair device is one with its gate on INP or INN and its source or drain on TAIL. A piece of an rc-extracted net, NET__..., counts as NET. The post step stops when cells.spice is missing or has no `ota`, when no device is on the stacks' nets or on the pair's, when a table names a device that is not in the netlist, and when a cut name could stand for two devices. Vds is taken by its size, because an extracted device may name its drain and source the other way. The noise factor is the input-referred differential noise density at 50 MHz times one side's gm over 8kT, with one side's gm taken as half the pair's.

ota_ac's post step, `benches/ota_ac.tcl`, sources ota_op's and divides each booster's input gm by the load that the deck records at 5 GHz. It finds the input devices in `cells.spice` by their nets and sums their gm from the deck's table of the operating point, so that a device split into fingers counts whole. The pfet cascode's booster takes the devices with the gate on FP and the source on VP_T (XVP_S), and the nfet cascode's those with the gate on XP and the source on UP_T (XUP_S), either end taken as the source. It prints tenths of a MHz, because ngspice writes the table and the record to six significant digits. It stops on a missing or garbled table or record, on a booster with no input device in the netlist or one missing from the table, and on a load that is not a positive capacitance.

No row reads ota_startup, so `signoff run` leaves it out and you run it with `signoff sim signoff/sample_hold.toml ota_startup`, which takes the reduced OTA at about 7 s a cycle, or with `--schematic` in about a minute a corner. Its post step, `benches/ota_startup.tcl`, reads the output CM 0.5 ns before each hold phase ends, because the switches' kicks in the gaps and the sample phase move it by more than the 10 mV band.

ota_settle runs the step that the hold loop must settle in each cycle. Each input sits at one end of the range, 0.9 V plus or minus 0.4 V, so the differential output steps by 0.8 V from the reset state, once for each polarity. The CMFB servo sets the operating point and a bench switch opens it at 1 ns, before the first clock edge. PHI1E opens S2, PHI1 opens S1 and S3 150 ps later, and PHI2 closes S4 200 ps after that, each through a clock stage like ota_startup's. S1 is a kit transmission gate of nfet_01v8_lvt 6 x 10/0.15 and pfet_01v8_lvt 12 x 10/0.35, and each side has two replicas of it on the same gates, one held 10 mV above the input and one 10 mV below, so that the difference of their currents gives S1's conductance with the clock feedthrough cancelled. The deck solves with KLU at reltol 1e-5, which keeps the error control well inside the band.

The post step, `benches/ota_settle.tcl`, takes the time from PHI2 rising through 0.9 V at S4's nfet gate until the differential output last leaves 0.05% of its value at the end of the hold, and the error 7.0 ns after that edge, each for the worse polarity. It also prints the lesser slew rate, read between 30% and 70% of the step, and gap_ps, the time from S1's conductance falling to a hundredth of its value 0.2 ns before PHI1 falls to S4's edge. A gap under 100 ps stops the post step, so the row fails, because an input source still connected through S1 would do most of the settling. A record whose output is still outside its band 1 ns before the end also stops it. The row ota_settle holds the time at 7.0 ns or less. It leaves 1 ns of the 9 ns for CLK to S4 and 1 ns for the parasitics of the sampling network and the block, and it never stands in for the specification's settling row.

The loop bench's post step, `benches/loop_figures.tcl`, takes each probe's two AC runs, forms T = D / (1 - D) with D = 2 (iv vi - vv ii) + vv + ii from the mode's half difference or half sum, and prints the least margin and least crossover of the three output points. A second pair of probes sits between each summing node and its OTA gate, and the post step prints the margin that they read at the quiescent output as loop_gate_pm_deg, with its difference from the output probe at the same point. A loop has one return ratio, so the two probes must agree. A voltage source that breaks the loop at the gates drives the OTA's gate capacitance from an ideal source instead, and in the fresh-clone CI run of `signoff run signoff/sample_hold.toml` such a break read 2.8 to 3.5 degrees more than the output probe, so the bench probes the gates rather than breaking them.

The same bench also probes the sense path in the sample phase. There S4 is off, S3 shorts the outputs, S2 holds each summing node at VCM, S1 connects each Cs bottom plate to a 0.9 V bench source, and PHI1 is high and PHI2 low, so Cr sits across Cc. The bench holds S3 as kit lvt devices at tg_s3's size and S1 as nfet_01v8 4 x 10/0.15, with S1's gate VDD above its input, and both sit off in the hold phase. Bench sources drive every switch gate and the OTA's PHI1 and PHI2, and the control block sets them with `alter` after a reset, runs op and then the common-mode probe. cm_phase_margin_deg is the least of the three hold-phase points and the sample phase, and the post step prints a log line for each case and the least of each phase. Every kit device line with m also carries mult with the same count, because the kit's mismatch term reads mult and not m, and each transistor carries the kit's junction estimate for one finger of its width.

The schematic run of `make designtime` read these figures. At the quiescent output the two differential probes agreed within 0.005 degree at every corner, and the sample phase set the common-mode margin at every corner.

| Corner | phase_margin_deg | loop_gate_pm_deg | CM margin in hold | CM margin in sample |
|---|---|---|---|---|
| tt | 68.8 | 68.8 | 112.2 | 71.8 |
| ss_cold | 68.3 | 68.3 | 113.9 | 72.3 |
| ss_hot | 71.3 | 71.3 | 113.4 | 71.5 |
| ff_cold | 66.9 | 67.3 | 111.6 | 74.0 |
| ff_hot | 69.5 | 69.5 | 112.4 | 75.1 |

### Results

These figures come from `signoff run signoff/sample_hold.toml --only spec` on the layout of commit b4a25ca, on the OTA's reduced extraction, and from `signoff sim signoff/sample_hold.toml ota_ac ota_dc loop ota_op ota_settle --schematic` on the same commit, with each finger's junctions, each at its worst corner. The full extraction's column comes from the sign-off run on commit 4c802bd, on the layout before the folding-node straps and the bias changes of the page on the hold loop with its parasitics.

| Row | Reduced extraction | Limit | Schematic with junctions | Full extraction, earlier layout |
|---|---|---|---|---|
| ota_gain | 87.9 dB at ff_hot | at least 70 dB | 88.2 dB at ff_hot | 89.1 dB at ff_hot |
| ota_gain_perturbation | 87.9 dB at ff_hot, within 0.002 dB of ota_gain at every corner | at least 70 dB | 88.2 dB at ff_hot | 89.1 dB at ff_hot |
| phase_margin | 58.2 degrees at ff_cold | at least 55 degrees | 67.8 degrees at ff_cold | 55.6 degrees at ff_cold |
| sat_margin | 50.65 mV at ff_cold | at least 50 mV | 54.99 mV at ss_hot | 37.8 mV at ss_hot, not met |
| cm_error | 6.9 mV at ff_hot | at most 10 mV | 4.8 mV at ss_cold | 8.7 mV at ff_hot |
| cm_phase_margin | 71.8 degrees at ss_cold | at least 45 degrees | 71.4 degrees at ss_hot | 72.1 degrees at ss_cold |
| ota_settle | 11.52 ns at ff_hot, not met | at most 7.0 ns | 7.12 ns at ss_hot, not met | 12.45 ns at tt, not met |

On the reduced extraction the OTA draws 3.24 to 3.37 mA in ota_op, 3.37 mA at ss_hot, its noise factor is 6.40 to 7.06, 7.06 at ff_hot, and its input capacitance 126.5 to 132.1 fF. On the schematic it draws 3.29 to 3.40 mA with a noise factor of 5.16 to 5.92. The reduction read the folding sources' saturation margin 3.3 to 3.5 mV lower than the full extraction at tt on the earlier layout, and the output CM error 1 mV higher at ff_hot. The page "The hold loop with its parasitics" in doc/ gives what the layout moved and why, and the reduction's comparison with the full extraction.

`signoff sim signoff/sample_hold.toml ota_startup --schematic` brings the output CM within 10 mV to stay by 358.7 ns at worst (ss_cold, from the bottom rail) and by 178.7 to 238.7 ns at the other corners, against the 400 ns that the sample_hold cell's startup row will ask. These times start from the rail states that the bench sets with .ic, the outputs, CMFB and both plates of each Cr at one rail. A start from a supply ramp, which is the power-up that you see, takes longer, and the project has not run one. Cr is as large as Cc for that. With Cr / Cc = 0.25 the CM had not settled after 30 cycles at tt, ss_cold or ff_hot. Part of the reason, seen in a diagnostic run at ss_cold, is that the refresh switches, nfet_01v8_lvt devices, pass no more than about 1.06 V from an output near the top rail, so each refresh moves CMFB only a little.

`tests/faults/cascode_l_halved.patch` draws both cascode mirrors' cascodes at 0.15 um and expects ota_gain on the extracted OTA to fail. A one-finger unit has no stripe between gates, so the patch also puts the folding nodes back on the outer stripes. On the reduced extraction the gain only falls from 87.8 to 75.4 dB at ff_hot in the sign-off run on commit d93a108, as on the full one, because the boosters hold most of it, so the fault stays a listed miss in `signoff/pending`. `tests/faults/ota_output_short.patch` joins OUTP to INN on metal4 in the layout, and lvs catches it.

## Sizing

`make sizing` recomputes the design equations of the sample-and-hold for 10 bits at 1.8 V and 50 MS/s, from `sizing/params.tcl` and one-device ngspice runs of every OTA device at each corner of the specification. It prints one table, with the paper's figures beside ours as a comparison only, and refreshes `doc/sizing.md`, which is generated and committed with its generator. The runs go to `build/sizing/` and take a few seconds. `make test` runs the script again, and the sign-off of the sample-and-hold fails if the committed page differs from the new one.

| Figure | How the script gets it |
|---|---|
| kT/C bound | 12 kT 2^(2N) / V_FS^2 at 300 K and 398 K |
| beta and the gain asked | Cs / (Cs + Cin + Cp), and 2^(N+1) / beta |
| noise factor F | gamma_in + (gamma_source gm_source + gamma_sink gm_sink) / gm_in, with each gamma from .noise |
| total noise | 2kT / (beta Cs) sampled, 2kT F / (beta CLeff) from the OTA, and 4kT R4 for both flip switches over pi/2 times the closed-loop bandwidth |
| settling | slewing at half the tail current a side, then linear settling to 0.05% through a two-pole loop with the loop bench's measured crossover and margin, against 9 ns less the delay from CLK to S4, with the one-pole figure beside it |
| current | twice the folding source plus boosters, CMFB, bias and clock, against 4 mA |
| halved cascode | the gain drop from the nfet cascode's gm/gds at L and L/2, against the worst gain margin |

Settling counts from CLK's falling edge through half of VDD at the port. The MIM corners scale Cs and Cd by the kit's own area capacitance at each corner.

The `measured` entry of `sizing/params.tcl` holds the noise factor, the input capacitance and the VDD current that the ota_op bench reads on the OTA at each corner. Where it is given, the noise terms use the measured F, beta uses the measured input capacitance, and the page prints the F of the one-device runs beside it and a second current row, the OTA's worst measured current plus the clock's planned 0.4 mA. The entry also holds the loop's crossover (`loop_crossover`, MHz) and phase margin (`loop_margin`, degrees) at each corner, taken from the extracted run of `make designtime`, so that the page settles the loop with the margins that the layout will leave. Its `ota_settle` holds the full-scale settling time in ns that the same run reads at each corner, and the page prints it beside both models with each model's ratio to it, or no run where a corner has none. `designtime_run` names the run that these entries come from. The settling row treats the hold loop as two poles with that crossover and margin and counts until the step's error last leaves the 0.05% band, ringing included. Copy new values in by hand after an OTA change and run `make sizing` again.

The two-pole model misses the boosters' slow doublet, so it reads short. `tclsh tests/cases/settle_step.tcl RUN OUT` steps the loop bench's network by 10 mV on a loop run's cells and prints the transient's settling beside both models. On the schematic cells of `make designtime` at tt the step settles in 4.44 ns, the two-pole model gives 3.30 ns and one pole 4.91 ns.

## Tests

`tclsh tests/run.tcl` runs the project's own tests. They cover every parameter check just past its limit, the subcircuit writer against files in `tests/cases/`, the unit interleaving, each figure that a bench post step computes, and each kind of sizing figure, compared with a hand calculation. The offset bench is run once with a planted 2 mV offset to show that it reads both the size and the sign, and the S4 bench is run once at 0.9 V on the schematic against the fingers' own operating point, 1/gds in series with each model's source and drain sheet resistance. The turn-off bench is run once on a stand-in switch, tests/cases/turn_off_known.spice, whose conductance falls from 10 mS 0.3 ns after PHI falls through 0.9 V, by a matched delay line, and the bench must read 0.3 ns within 10 ps and 10 mS on each sample. The ota_op cases read the post step's DUT netlist from `tests/fixtures/ota_op_cells.spice`, a copy of the one signoff wrote for ota_op at tt, and from `tests/cases/ota_op_flat.spice`, a small hand-written flat OTA with renumbered devices, rc pieces and tables of its own. The ota_ac cases work both booster figures out by hand from `tests/cases/ota_ac_cells.spice`, a small OTA with each booster's input devices and their neighbours, and read the same figures from `tests/cases/ota_ac_flat.spice`, where the inputs are renumbered and split into fingers. One reads ngspice's own table, `tests/fixtures/ota_ac_gm.txt`, on ota_op's copied netlist and holds it to the deck's figures at tt. `tclsh tests/extracted.tcl` runs after the primitives' sign-off and reads its tt runs. It compares the extracted unit capacitance of cs_array with the kit's area and perimeter coefficients, and the bare route's coupling with the kit's overlap and fringe capacitances. The junction cases compare a fold_ota cascode finger's and a pair_ota finger's ad, as, pd and ps with the stripes read back from the built layout. The mismatch cases run one nfet_01v8_lvt 4/0.15 with m=20 mult=20, with m=20 alone and as 20 separate fingers over 48 fixed seeds, and pass when mult brings the spread to the separate fingers' within sampling error. The design-time cases feed `sizing/designtime.tcl` runs written in `tests/cases/`. One sizing case works out the full-scale settling at tt by hand, from XT's current in a copy of ota_op's device table, the sizing page's CLeff and the loop's measured crossover and margin, and holds it to ota_settle's transient. Since the measured entries come from the OTA's whole extraction it reads 8.41 ns against 12.45 ns, 0.68 of the transient, and it is a listed miss. The sizing, design-time and settling cases are in `tests/sizing.tcl`, which `tests/run.tcl` runs after the turn-off bench. The settling cases write the ota_settle bench's two records from chosen clock edges, S1's opening and an output that slews and then settles exponentially, and compare the post step's figures with the records' own formula. Two of them write the records at the bench's 10 ps time step, with the exit from the band and S1's opening between samples, and hold the post step to the crossing between them, which it would otherwise read up to a step in the passing direction. The reduction cases reduce small netlists in `tests/cases/reduce/` and hold the result to values worked out by hand: a series chain and a parallel pair merged exactly, a finger behind 1 megohm, each threshold just under and just over, weak paths that may not all go, two nets coupled only by capacitors, three fingers merged with m, mult and their mean diffusion, the total capacitance, a capacitor node between two fingers in both orders, and missing or garbled netlists. One case passes current between two groups interleaved on a strap and holds the drop to the full network's within 1%. The reduced netlist reads 8.75 ohms against 0.375, and the case is a listed miss. The comparison cases write loop records with a known gain or phase error and start-up records with known values at the end of each hold. `make test` runs both. Each runner ends with a line that counts what passed and failed. A case known to fail stays in and is printed as a listed miss.

## Folders

| Folder | Contents |
|---|---|
| lib/ | the primitive procedures and their helpers, a Tcl package |
| netlist/ | the hand-written schematics of the sample-and-hold's cells |
| cells/ | one script a built cell, with its parameters |
| benches/ | ngspice decks and their Tcl post steps |
| sizing/ | the sizing script, its parameters and the design-time margin and settling table |
| doc/ | the generated sizing page, the hold loop with its parasitics and the design review table |
| signoff/ | configurations, the locked limit copies and the pending list |
| reduce/ | the reduction of an extracted netlist and its comparison with the full extraction |
| tests/ | the runner, its own inputs in cases/ and files taken from elsewhere in fixtures/ |
