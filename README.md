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
```

`make` alone builds every cell into `build/`: the layout as `build/mag/CELL/` and `build/gds/CELL.gds`, and the subcircuit as `build/spice/CELL.spice`. `make lock` copies the locked specification from the shared folder into `signoff/` and compares it. CI never runs it.

## The primitives

| Primitive | What it draws | Ports |
|---|---|---|
| `diff_pair` | a matched pair in ABBA or ABAB rows, or two rows cross-coupled, with dummies at both ends of every row and a guard ring | DA DB GA GB S B |
| `cascode_mirror` | mirror and cascode rows with ratio 1:k by unit count, interdigitated about the centre, with dummies and a guard ring | IN OUT1 ... CASC S B |
| `guard_ring` | a p-tap ring, or an n-well ring with n-taps, contacted on li and metal1 | D G S B of its probe device |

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
| dummies | diff_pair, cascode_mirror | dummy devices at each row end | 1 |
| guard | diff_pair, cascode_mirror | auto, ptap, nwell or none | auto |
| type | guard_ring | ptap or nwell | required |
| ring_width, pitch | all | ring width and contact pitch in um | 0.34, 0.38 |
| rail_width | diff_pair, cascode_mirror | width of the source rail in um | 2.5 |

A bad parameter stops the build with an error that names it. Fingers shorter than 0.26 um are drawn one to a device, because the kit's generator alternates their gate contacts between the top and the bottom. Fingers are at most 20 um wide, so that the middle of every row stays within the latch-up distance of a tap. Wide devices are best drawn as few wide fingers, since every finger is a device in the extracted netlist.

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

`signoff/primitives.toml` lists every primitive cell, and each must be clean in DRC, LVS and extraction at the three locked corners. The library adds its own characterisation rows there, each measured by a short bench in `benches/` on the extracted cells.

| Row | Bench | Figure | Limit |
|---|---|---|---|
| mirror_fold_ratio | mirror_fold_ratio | worst output current against ratio times the input | at most 1% |
| mirror_sink_ratio | mirror_sink_ratio | the same for the sink mirror | at most 1% |
| pair_offset | pair_offset | input offset of the OTA pair, 30 mismatch samples | within 3 mV at 3 sigma, a stretch row |

`signoff/sample_hold.toml` holds the sample-and-hold's specification, with every row written from the start. Rows without a bench or a layout yet stand in `signoff/pending`, each with its reason.

## Sizing

`make sizing` recomputes the design equations of the sample-and-hold for 10 bits at 1.8 V and 50 MS/s, from `sizing/params.tcl` and one-device ngspice runs of every OTA device at each corner of the specification. It prints one table, with the paper's figures beside ours as a comparison only, and refreshes `doc/sizing.md`, which is generated and committed with its generator. The runs go to `build/sizing/` and take a few seconds. `make test` runs the script again, and the sign-off of the sample-and-hold fails if the committed page differs from the new one.

| Figure | How the script gets it |
|---|---|
| kT/C bound | 12 kT 2^(2N) / V_FS^2 at 300 K and 398 K |
| beta and the gain asked | Cs / (Cs + Cin + Cp), and 2^(N+1) / beta |
| noise factor F | gamma_in + (gamma_source gm_source + gamma_sink gm_sink) / gm_in, with each gamma from .noise |
| total noise | 2kT / (beta Cs) sampled, 2kT F / (beta CLeff) from the OTA, and 4kT R4 for both flip switches over pi/2 times the closed-loop bandwidth |
| settling | slewing at half the tail current a side, then linear settling to 0.05%, against 9 ns less the delay from CLK to S4 |
| current | twice the folding source plus boosters, CMFB, bias and clock, against 4 mA |
| halved cascode | the gain drop from the nfet cascode's gm/gds at L and L/2, against the worst gain margin |

Settling counts from CLK's falling edge through half of VDD at the port. The MIM corners scale Cs and Cd by the kit's own area capacitance at each corner.

## Tests

`tclsh tests/run.tcl` runs the project's own tests. They cover every parameter check just past its limit, the subcircuit writer against hand-written files in `tests/cases/`, the unit interleaving, each figure that a bench post step computes, and each kind of sizing figure, compared with a hand calculation. The offset bench is run once with a planted 2 mV offset to show that it reads both the size and the sign. The runner ends with a line that counts what passed and failed. A case known to fail stays in and is printed as a listed miss.

## Folders

| Folder | Contents |
|---|---|
| lib/ | the primitive procedures and their helpers, a Tcl package |
| cells/ | one script a built cell, with its parameters |
| benches/ | ngspice decks and their Tcl post steps |
| sizing/ | the sizing script and its parameters |
| doc/ | the generated sizing page and the design review table |
| signoff/ | configurations, the locked limit copies and the pending list |
| tests/ | the runner, its own inputs in cases/ and files taken from elsewhere in fixtures/ |
