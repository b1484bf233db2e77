# phalatch

phalatch draws matched devices for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos and sg13_lv_pmos) the same way every time, and builds the StrongARM latch comparator of "An improved StrongARM latch comparator" from them. Each primitive places the kit's own PCells on a common pitch, wires them to Metal2 tracks and returns the cell, a SPICE netlist and its pins, so a block can be assembled and checked against a schematic written from the same sizes.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, xschem, ngspice and the `signoff` command. Every process we start gets `PDK=ihp-sg13g2`, whatever the shell has. A fresh clone is set up, put through the sign-off and tested with three commands, in this order:

```
make setup       # pip install -e .[test]: the package, pytest, matplotlib and docutils from PyPI
make signoff     # size and draw the 9T latch, then run signoff on it (VARIANT=11t for the 11T)
make test        # the tests
```

| Command | Needs | Time on 8 cores | Time on 2 cores |
|---|---|---|---|
| `make setup` | pip and PyPI | under a minute | under a minute |
| `make signoff` | `make setup` | about 20 minutes | not measured |
| `make test` | `make setup` | about 5.5 minutes | not measured |

`make signoff` runs the sizing search into `build/sizing/`, draws the latch into `build/strongarm_9t/` and runs `signoff run signoff/strongarm.toml` on it, with DRC, LVS, RC extraction, every bench at the seven locked corners and the planted faults. `JOBS` sets how many simulations the sign-off starts at once (signoff's `-j`) and defaults to the machine's cores, as in `make signoff JOBS=2`. `make signoff-prims` does the same for the primitives' sign-off cells. The 8-core times come from `.ci/run` on a clean clone of 2026-12-25 at commit 205934a (1206 s for the 9T's `make signoff`, about 90 s of it the sizing search and 814 s the planted faults, 325 s for `make test`; the whole job 2713 s). The 2-core time was 1064 s for the first mirrored 9T (a fresh clone's `make signoff JOBS=2` held to two cores with `taskset`) and has not been measured for the compact 9T, whose sign-off runs longer.

`signoff` is the project's sign-off tool, and the project cannot be signed off without it. It runs DRC, LVS and RC extraction and simulates the benches on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that the block is not signed off yet: everything that failed is listed in `signoff/pending`, which holds every figure not met and every part not built yet. `SIGNOFF FAIL` means something failed that is not listed.

Other targets (plain `make` lists them all):

```
make mc              # 500 mismatch samples of the offset at tt, with a histogram
make compare         # the 9T's gains over the 11T from both sign-off runs, into doc/
make phases          # amplification time, gain and tau of both latches at every corner, on the same runs
make all             # every layout and netlist, the primitives included
make check-geometry  # guard ring and dummies of every layout CI builds
make check-rules     # our own LU.b and wide-metal spacing on the same layouts
```

`make phases` exits non-zero while any decision cannot be split into its phases. On the runs of 2026-12-26 three cannot (the slower decision of the 9T at ff_hot and ff_cold and of the 11T at ff_hot, where A minus A' still has the wrong sign when amplification ends), and `doc/comparison.rst` gives those corners from the threshold-free part of the split.

## Schematics

The latch schematics are written from the sizing table into `xschem/strongarm_9t.sch` and `xschem/strongarm_11t.sch`. `xschem/xschemrc` sources the kit's rc file with `PDK=ihp-sg13g2` and adds our own folder, so from the project's root

```
xschem --rcfile xschem/xschemrc xschem/strongarm_9t.sch
```

opens a schematic, and `cd xschem && xschem strongarm_9t.sch` does the same, since xschem reads the `xschemrc` of the folder it starts in. Netlists go to `build/xschem/`. xschem wants an `.xschem` folder in HOME (`mkdir -p ~/.xschem`).

## Use

From the shell, in any folder:

```
phalatch prim pair --dev sg13_lv_nmos --w 2 --l 0.26 --nf 4 --pattern ABBA --dummies 1 -o build/pair.gds
phalatch prim xcouple --dev sg13_lv_pmos --w 1 --l 0.13 --pattern ABBA
phalatch prim ring --kind ptap --around build/pair.gds
phalatch prim pair --dev sg13_lv_nmos --w 6 --l 0.3 --nf 2 --pattern ADB --sources split
phalatch prim switch --dev sg13_lv_nmos --w 6 --l 0.13 --nf 4
phalatch prim ring --kind ntap --width 6 --height 4
phalatch block strongarm --variant 9t
phalatch block strongarm --variant 11t
```

Each `prim` command writes a GDS with its netlist and pins beside it under the same stem (`pair.gds`, `pair.spice` and `pair.pins.json`). `-o FILE.gds` names the GDS, and without it the files go into `build/prims/` (`--out` names another folder) under the name the command prints. The files are written under temporary names and renamed, so a refused or failed run leaves none. `--dev` takes the kit's device names, and `--device nmos` or `pmos` is kept as a short form. `ring --around FILE.gds` draws the ring 0.6 um clear of the top cell of that GDS and writes a new top cell, `<stem>_ring`, holding that cell and the ring. Its netlist and pins take in those beside the GDS when they are there. A missing, empty or garbled GDS is refused. The block command prints its sizing table and writes the layout, the xschem schematic and its netlist into `build/strongarm_9t/`.

From Python:

```python
from phalatch import prims

cell, netlist, pins = prims.diff_pair(w=2, l=0.26, nf=4, pattern="ABBA", dummies=1)
```

`dev` names the device of `diff_pair`, `cross_coupled` and `switch`, `"sg13_lv_nmos"` unless given, and takes `"sg13_lv_pmos"` or the short `"nmos"` and `"pmos"` too. A caller that draws several cells into one layout passes it as `layout=`.

`w` is each device's total width and `nf` its total number of fingers, in um and counts. A value the kit or the pattern cannot take is refused with a message that names the parameter, and nothing is drawn.

The pattern `ADB` draws the pair side by side as mirror images: A whole on the left, a dummy on the axis, B whole on the right, and a dummy at each outer end. In this form B may have its own width (`wb=`), `cross_coupled` takes `metal2="DA"` or `"DB"` for the gate net that crosses the axis on Metal2 (the other crosses on Metal3), and `diff_pair(..., crossed=True)` takes each gate across the axis to a pin under the other device. The latch uses this form for all three pairs.

| Primitive | Drawn |
|---|---|
| `diff_pair` | devices A and B in a common-centroid row (ABBA and the like) or side by side as mirror images (ADB), with dummies at both ends, sources common (S) or split (SA, SB), gates as pins GA and GB |
| `cross_coupled` | the same row with each gate wired to the other drain; in ADB the gates cross the axis as a twisted pair |
| `switch` | one multi-finger device, dummies optional |
| `transmission_gate` | an NMOS (gate EN) and a PMOS (gate ENB, in its own tied n-well) in parallel between A and Y; `phalatch prim switch --tg` |
| `mirror` | a reference and outputs in whole units with integer ratios (`ratios=(1, 2)`), interdigitated symmetrically, the reference's diode link drawn; `phalatch prim mirror` |
| `unit_array` | rows and columns of one unit with a gate pin each (G0, G1, ...), shared source and drain rails, a dummy border, gates in a centroid order; `phalatch prim array` |
| `guard_ring` | a closed ptap or ntap ring of tap, contacts and Metal1 round a box |
| `guard_ring_around` | a new top cell holding the top cell of a GDS file and a `guard_ring` round it |

## Layout style

Drain and source columns drop on Metal1 to Metal2 tracks beside the row, and the gates of each unit are joined by a poly bar and brought out to a track on the other side. Dummies have gate, source and drain tied to the body track. Both latches (`phalatch.blocks.compact`) are wired net by net in code: each A node runs on one Metal2 line under the PMOS row and one Metal3 riser over the drain of the pair below it (T5 in the 9T, T3 in the 11T), the INN half is drawn once in a cell of its own and placed as it is and mirrored, and CLK climbs on Metal4 to a strap over the n-well tie. The 11T's CT3 and CT4 stand lifted in the n-well beside T1 and T2, so that B climbs only through the row of T3 and T4. Both have their PMOS devices in one n-well tied along the top and a ptap ring round the whole cell.

## Layout checks

Extraction sees neither a guard ring nor a dummy, so a latch without them would pass DRC, LVS and every bench. `make check-geometry` reads every layout CI builds and prints one line for each finding with its place in um: the ring must be a closed loop of tap diffusion with contacts and Metal1 all round and hold every gate, every matched row must end in a dummy on both sides, and a mirrored pair must have its axis dummy. `make check-rules` runs our own measurement of the kit's LU.b and wide-metal spacing rules (`rules/`), which the kit's deck, and so the sign-off's DRC, does not fully check. Both are described in `doc/layout_checks.rst`, and both run in CI, where a finding fails the job. The planted faults no_guard_ring and no_dummies of `signoff/strongarm.toml` leave the ring or the dummies out of the latch. Both patched latches, 9T and 11T, pass DRC and LVS (runs of `signoff run --only drc,lvs` on patched copies), and the sign-off counts each as caught only when the geometry check, run on that latch alone (`make check-geometry GEOMETRY_LAYOUTS=...`), fails on it with its finding.

## Sizing

`make sizing` runs the search of `phalatch.sizing` on ngspice sweeps of the kit's devices (cached in `build/kit/`) and writes its choice to `build/sizing/strongarm_$(VARIANT).toml`. The committed copy in `phalatch/sizing/` is what the schematic and the layout read, and `signoff` checks that it equals a fresh search. The 9T's search runs a lumped transient model of the latch on the wiring of its adopted layout, `phalatch/sizing/wiring_9t.toml`, which `python3 -m phalatch.sizing.loop --variant 9t` writes after it has drawn, extracted and benched the search's choice until the choice repeats. The 11T's search (`phalatch.sizing.spice_search`) simulates every candidate with the project's decks on a netlist written as extraction writes the latch, with the couplings of `phalatch/sizing/wiring_11t.toml`, which the loop writes in the same way (`--variant 11t`); `make sizing VARIANT=11t` searches the neighbourhood of the adopted sizes, about two minutes on seven cores (`JOBS`). `phalatch block strongarm` prints the 9T model's figures at every corner: delay at 1 mV, the same with the tail's L doubled, energy, offset sigma by pair, reset residual and the memory it leaves at the input, and the metastable level of A and the outputs there. For the 11T it prints none, since its search simulates each figure; `make sizing VARIANT=11t` prints them.

## Benches

The decks in `benches/` are plain ngspice decks that `signoff` runs on the extracted netlist at every locked corner. `phalatch.benches` runs the same decks on any netlist at one corner, with the kit's models, for our own tests, and `phalatch.characterise.decisions` judges the waveforms they write.

| Deck | Figures |
|---|---|
| `trip.sp` | `offset_mv`, the systematic offset by bisection, no mismatch |
| `delay.sp` | `delay_ps` at +1 mV and -1 mV |
| `decide.sp` | `wrong`, `count` and `reset_residual_mv` over 34 decisions at 500 MHz |
| `energy.sp` | `energy_fj` per decision at 500 MHz |
| `leakage.sp` | `reset_na` with CLK low |
| `offset.sp` | `offset_mv` and `hysteresis_mv` by coarse and fine input ramps at 500 MHz |
| `vdiff.sp` | `delay_<n>mv_ps` and `energy_<n>mv_fj` from 1 to 100 mV |
| `vcm.sp` | `edp_vcm<v>_fj_ps` at 1 mV from 0.4 to 1.0 V common mode (energy at 250 MHz) |
| `feedthrough.sp` | `feedthrough_mv`, A and A' beyond the rails at the clock edges |
| `kickback.sp` | `kickback_mv`, the inputs' disturbance through 2 kOhm |
| `energy_split.sp` | the energy bench's stimulus with its branch currents, for `python3 -m phalatch.characterise.energy_split NETLIST --corner ff_hot`, which splits `energy_fj` by branch |

The sign-off also runs two checks of our own on the extracted netlist: `capmatch` (`phalatch.checks.capacitance`) compares every mirrored net's wiring with its twin's, and `wiring` (`phalatch.checks.wiring`) prints each internal net's wiring, device and total capacitance with its largest couplings, held against the floorplan's wiring budget by rows of our own.

## Status

Both latches are drawn as one half and that half's mirror image in the compact floorplan (`doc/strongarm.rst`), each with the sizes its own search chose on its own extracted wiring. Neither is signed off yet: `make signoff` (`signoff run signoff/strongarm.toml -D variant=9t`) and `make signoff VARIANT=11t` both end in SIGNOFF OPEN. In the 9T run of 2026-12-26 the 9T is clean in DRC and LVS after RC extraction, its systematic offset lies within 0.043 mV at every corner, and delay (658 ps at ss_cold, against 700 ps), decisions, offset sigma over 40 samples (4.01 mV) and mean, leakage and area (291.8 um2) are met; energy (441 fJ at ff_hot, against 120 fJ) is not, and is out of reach after the recorded attempts. In the 11T run of 2026-12-26 the 11T is clean in DRC and LVS, trips within 0.44 mV at every corner, and meets delay (640 ps at ss_cold), decisions, offset sigma (4.09 mV) and mean, leakage and area (286.7 um2); energy (216 fJ at ff_hot) is not met and is out of reach by charge alone. The delay figures hold with the inputs driven from ideal sources and CLK from an ideal pulse with 20 ps edges. At ss_cold both latches fail the 700 ps row when the inputs are driven through 1 kOhm or more, or when CLK comes from sg13g2_buf_1, and the 9T also fails it with CLK from sg13g2_buf_2. `signoff/pending` lists every unmet row with its figures. The comparison of the two latches is in `doc/comparison.rst`. The primitives' sign-off (`signoff/prims.toml`, 20 cells) ends in SIGNOFF PASS, so the primitives are signed off. The geometry check and both rule scripts find nothing on any layout CI builds (`make check-geometry` and `make check-rules` of 2026-12-25). The cross-quad pattern and the pass array are not built yet. The design review table is in `doc/design_review.rst`.

`signoff run signoff/prims.toml` signs off each primitive on its own in its guard ring: the six ADB pairs, the statement's command lines, the mirror, the array, the transmission gate, the switches and a fixed sweep to the edges of the parameter ranges. `make draw SEED=N COUNT=N` draws random parameters, builds each draw and runs DRC and LVS on it, and prints the survivors. It is a score we run with a new seed now and then, not part of CI.

`make test` leaves out the test cases that `signoff/pending` lists as misses (rows `phalatch:miss:...`), and `python3 -m pytest --listed-misses` runs only those. CI runs both, and fails when a listed miss starts to pass.
