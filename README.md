# maystable-gmcells

gmcells is a Python library of matched layout primitives for the IHP SG13G2 process, drawn with `klayout.db`. Each primitive is written as a GDS cell together with its SPICE and CDL netlists and a JSON file that names its matched device groups and its guard rings, so that the layout can be held to DRC, LVS, extraction, a centroid check and a ring check. The first block built from the primitives is gmr_amp, a differential Gm-R amplifier with a gain of 4 V/V.

## 1. Primitives

The library is built around five primitives, listed below. All five are available in this release.

| Primitive                                      | Class            | Status    |
|------------------------------------------------|------------------|-----------|
| Common-centroid differential pair, end dummies | `DiffPair`       | available |
| Ratioed current mirror                         | `Mirror`         | available |
| Interdigitated rppd unit-resistor array        | `ResistorArray`  | available |
| cap_cmim unit-capacitor array                  | `CapacitorArray` | available |
| Guard ring with substrate ties                 | `GuardRing`      | available |

`DiffPair` places two devices (A and B) in one row, or in two rows as a cross, from a pattern such as `ABBA` or `ABBA` over `BAAB`. Each letter is one unit of an even number of gates (two unless the cell says otherwise), so that its drain lies inside and the unit is symmetric. A dummy unit tied to the bulk is placed at each end of a row. The pair is drawn inside a guard ring of its own, whose Metal1 carries the bulk net. The dummies and the bulk tracks between and around the gate and drain tracks are tied to the ring's sides.

`Mirror` places a diode reference and legs of integer ratios to it (such as 1:4 or 1:1:2:4:8) in one row of the pair's units, with a dummy unit at each end. `interleave` builds the row from the number of units of each leg and mirrors it about its centre, with the reference next to the centre, so that every leg shares the reference's centroid. Only one leg can have an odd number of units, because one unit of it takes the centre, so a mirror with two legs of one unit is drawn with two units a step. Every leg shares the reference's source, which runs on a Metal2 band next to the row, and each leg has a drain track of its own beyond it. The band can be made of several merged tracks, which lowers the drop that the legs far from the port see against the reference. One leg may have a gate of its own, for a switch or a single device in the row, and it is left out of the matched set. The diode's gate track below the row meets its drain track on Metal3 left of the row. Where the source is the bulk net, the band is tied to the ring's sides and carries the port's label.

`ResistorArray` places rppd units of one width and length in a row from a pattern such as `ABBA` or `ABBAABBA`, in which each letter is one unit of a resistor. Every unit is drawn by the kit's PCell without bends. The units of a resistor are joined in series, in row order, or in parallel. A dummy unit with both ends tied to the ring is placed at each end of the row. Unit ends are joined on Metal2 tracks above and below the row, which Metal1 stubs and Via1 arrays reach from the unit pads. Each resistor has one track row on each side, and the resistor whose bottom row lies next to the units has its top row farthest from them. Every resistor therefore has the same stub length, the same number of contacts and vias and the same length of track. The ports of series resistors sit over the end dummies, and those of parallel resistors in the middle of the row. The array is drawn inside one p+ ring, whose net is the substrate terminal of every unit. The kit's KLayout LVS deck keeps the shorted dummies and compares them, while signoff's LVS drops them, so the CDL view lists every dummy.

`CapacitorArray` places equal square cap_cmim units (5 um by 5 um unless the cell says otherwise) from a pattern such as `AB` over `BA`, in which the units of each capacitor must have their centroid at the centre of the array. A ring of dummy units surrounds the pattern. A and B have top plate nets of their own and share one bottom plate net. Each top plate leaves through a TopMetal1 tab at one end of the plate, A to the right and B to the left, and a TopVia1 onto a Metal5 strap, which drops through Via4 onto a Metal4 track beside its column. Every track runs the whole height of the array down to the lowest Metal3 bus under the bottom row of dummies, and each top plate bus lies between two bottom plate buses. A pattern that swaps A and B under a mirror about the vertical axis, as both test cells do, therefore gives the two capacitors mirror images of one another's wiring. A Metal4 strap under each column joins the bottom plates to their buses. The dummies have both plates on the guard ring's net, and their Metal5 forms one frame that is stacked down to the ring's left and right sides. Because TopMetal1 needs 1.64 um of width and of space (TM1.a, TM1.b), a 5 um unit takes a pitch of 6.68 um by 8.44 um.

The CDL view writes every dummy as a cap_cmim with both plates on the ground net. The kit's KLayout LVS deck keeps these devices and combines them into one whose m is their number, so a view without them fails there. Signoff's LVS drops them as shorted devices.

`GuardRing` draws a closed ring around a clear box: p+ Activ in the substrate (`ptap1`) around NMOS devices, or n+ Activ in NWell (`ntap1`) around PMOS devices. Metal1 covers the whole ring, and contacts sit on its centre line at the contact pitch (0.34 um), with one on every corner. The box is grown until each side of the centre line is a whole number of pitches. The ring carries the kit's marker for a tap (a Substrate shape with the text `sub!`, or the NWell with the text `well`), so that the kit's KLayout LVS deck extracts the whole ring as one tap device. The netlists write that device with the ring's own area and perimeter, and the MOS bulks inside sit on its substrate or well net. Rings must neither touch nor overlap, because the deck extracts two such rings as one tap whose area and perimeter differ from those of the two rings.

## 2. Test cells

Every primitive is drawn at several sizes as test cells of its own, each inside one guard ring. The test cells of this release are given in the following table, with W per gate finger or per rppd unit. A unit of a pair or a mirror has two gates unless the table says otherwise.

| Cell              | Device       | Pattern                                  | W (um) | L (um) | Bulk |
|-------------------|--------------|------------------------------------------|--------|--------|------|
| `pair_n_abba`     | sg13_lv_nmos | ABBA                                     | 1.0    | 0.5    | VSS  |
| `pair_n_cross`    | sg13_lv_nmos | ABBA over BAAB                           | 1.0    | 0.5    | VSS  |
| `pair_n_short`    | sg13_lv_nmos | ABBAABBA, four gates a unit              | 0.5    | 0.13   | VSS  |
| `pair_p_abba`     | sg13_lv_pmos | ABBA                                     | 2.0    | 0.5    | VDD  |
| `mirror_n_1to4`   | sg13_lv_nmos | AARAA                                    | 0.8    | 0.5    | VSS  |
| `mirror_p_1to4`   | sg13_lv_pmos | AARAA                                    | 2.0    | 1.0    | VDD  |
| `mirror_p_trim`   | sg13_lv_pmos | ECEBECEAECEBECERRECEBECEAECEBECE         | 2.0    | 1.0    | VDD  |
| `mirror_n_switch` | sg13_lv_nmos | ARAS, four gates a unit                  | 0.5    | 0.13   | VSS  |
| `res_series2`     | rppd         | ABBA, units in series                    | 2.0    | 4.0    | VSS  |
| `res_series4`     | rppd         | ABBAABBA, units in series                | 2.0    | 4.0    | VSS  |
| `res_parallel2`   | rppd         | ABBA, units in parallel                  | 2.0    | 4.0    | VSS  |
| `cap_2x2`         | cap_cmim     | AB over BA                               | 5.0    | 5.0    | VSS  |
| `cap_4x4`         | cap_cmim     | ABAB, BABA, ABAB, BABA                   | 5.0    | 5.0    | VSS  |

The mirror patterns name the reference R, the legs A, B, C and E, and the switch S. `mirror_p_trim` is a reference of two units with legs of 2, 4, 8 and 16 units (a 1:1:2:4:8 mirror at two units a step) and a source band of three tracks. The resistor arrays use the rppd unit of the sizing study. Each row of a pair, mirror or resistor array ends in one dummy unit at each side, and each capacitor pattern is surrounded by a ring of dummy units (12 in `cap_2x2`, 20 in `cap_4x4`).

The ring test cells each hold one device with its own pins inside a ring, at two sizes of ring for each type.

| Cell           | Ring                 | Device                   | Clear box inside the ring |
|----------------|----------------------|--------------------------|---------------------------|
| `ring_p_small` | p+, `ptap1`          | sg13_lv_nmos, W 1, L 0.5 | the device and 0.6 um     |
| `ring_p_large` | p+, `ptap1`          | sg13_lv_nmos, W 1, L 0.5 | 20 um by 8 um             |
| `ring_n_small` | n+ in NWell, `ntap1` | sg13_lv_pmos, W 2, L 0.5 | the device and 0.6 um     |
| `ring_n_large` | n+ in NWell, `ntap1` | sg13_lv_pmos, W 2, L 0.5 | 20 um by 8 um             |

The ports of the test cells are listed below. The ring test cells have `D`, `G` and `S` of their device, and `VSS` or `VDD` on the ring.

| Port             | Cells      | Connects                                                      |
|------------------|------------|---------------------------------------------------------------|
| `INP`, `INN`     | pairs      | gates of A and B                                              |
| `OUTN`, `OUTP`   | pairs      | drains of A and B                                             |
| `TAIL`           | pairs      | sources of A and B                                            |
| `IN`             | mirrors    | drain and gate of the reference R, and the drain of switch S  |
| `OUT`            | mirrors    | drain of leg A (1:4)                                          |
| `OUT1` to `OUT8` | mirrors    | drains of legs A, B, C and E of 1, 2, 4 and 8 ratio steps     |
| `PD`             | mirrors    | gate of switch S (`mirror_n_switch`)                          |
| `RA1`, `RA2`     | resistors  | ends of resistor A                                            |
| `RB1`, `RB2`     | resistors  | ends of resistor B                                            |
| `CA`, `CB`       | capacitors | top plates of A and B                                         |
| `BOT`            | capacitors | bottom plates of A and B                                      |
| `VSS`            | all        | substrate ring, NMOS bulk and sources of NMOS mirrors, dummies |
| `VDD`            | all        | well ring, PMOS bulk and sources of PMOS mirrors, dummies     |

Each cell script in `cells/` is run by `klayout -zz -r` and writes the files listed here, with `CELL` standing for the cell name.

| File                     | Contents                                       |
|--------------------------|------------------------------------------------|
| `build/gds/CELL.gds`     | layout                                         |
| `build/spice/CELL.spice` | SPICE netlist                                  |
| `build/cdl/CELL.cdl`     | CDL netlist, the LVS schematic                 |
| `build/json/CELL.json`   | matched groups and rings for the layout checks |

The SPICE and CDL views are written from one device list. The CDL view writes each device as the kit's KLayout LVS deck reads it (MOS as M cards, rppd as R cards with `$SUB` and `$[rppd]`, cap_cmim as C cards, taps as R cards with A and P), and the SPICE view calls the kit's ngspice subcircuits with the same nets and parameters, which `tests/test_views.py` compares card by card. Dummies are written as drawn. The kit's deck keeps shorted dummies and combines them into one device whose m is their number, so a view without them fails there, while signoff's LVS drops them.

## 3. Matching benches

The matching rows of `signoff/gmcells.limits.toml` are measured on the extracted test cells by the benches of `cells/benches/`. The mirror and resistor cells are extracted with wire resistance (`parasitics = "rc"`), so that the drops in their wiring count. Device mismatch is not simulated, so each figure is what the layout adds to a perfectly matched set of devices.

| Bench        | Cells                              | Figure and how it is taken                                                                                     |
|--------------|------------------------------------|-----------------------------------------------------------------------------------------------------------------|
| `pair`       | pairs                              | capacitance of each gate and drain net at 10 MHz, each net in a copy of its own; imbalance in % of the mean   |
| `mirror`     | `mirror_n_1to4`, `mirror_p_1to4`   | 100 (IOUT / 4 IIN - 1), with 40 uA (NMOS) or 4 uA (PMOS) into IN and OUT held at V(IN) by a controlled source |
| `resistors`  | resistor arrays                    | 100 (RA / RB - 1), both resistors driven from the same two nodes 0.1 V apart, port to port                      |
| `capacitors` | capacitor arrays                   | 100 (CA / CB - 1), each top plate at 10 MHz in a copy of its own with every other net at AC ground             |

The input currents of the mirror bench give each unit the current density of the bias core of the sizing study's best candidate, and leave each diode at least 0.29 V above its saturation voltage at every corner. The bench also prints the legs of `mirror_p_trim` on a line that no row judges.

The whole `signoff run signoff/gmcells.toml` of this release gave the figures below, the worst of the three corners (tt, ff and ss of `signoff/gmcells.limits.toml`) for each cell.

| Row                      | Limit      | Cell              | Worst figure | Corner |
|--------------------------|------------|-------------------|--------------|--------|
| `mirror_ratio_error`     | +-1.0 %    | `mirror_n_1to4`   | -0.045 %     | ff     |
| `mirror_ratio_error`     | +-1.0 %    | `mirror_p_1to4`   | -0.010 %     | ff     |
| `resistor_ratio_error`   | +-0.5 %    | `res_series2`     | -1.0e-6 %    | ff     |
| `resistor_ratio_error`   | +-0.5 %    | `res_series4`     | -5.0e-7 %    | ff     |
| `resistor_ratio_error`   | +-0.5 %    | `res_parallel2`   | +0.127 %     | ff     |
| `capacitor_ratio_error`  | +-1.0 %    | `cap_2x2`         | -0.0032 %    | ff     |
| `capacitor_ratio_error`  | +-1.0 %    | `cap_4x4`         | -0.0010 %    | ff     |

Parallel resistor units are fed from the middle of their tracks, so a unit far from the middle sees more track than a near one, and the common centroid does not cancel this. In `res_parallel2` resistor A extracts 0.32 ohm above B, while the series cells agree within 1e-6 %. Magic's resistance extraction places the contacts of each rppd head between the pad and the device, at 15 ohm a contact cut (2.5 ohm a head for a unit 2 um wide). The kit's model takes most of this off the head resistance when it is called with postsim=1, as the extracted netlist does, and both resistors of an array have the same number of heads.

The same run's extraction puts 6.9 fF between `CA` and `CB` of `cap_2x2` and 37.9 fF in `cap_4x4`, which counts once on each side and leaves the ratio alone. A probe with a bottom plate shield between the two tracks of each gap cut the first to 1.9 fF, but added about 9 fF from each top plate to `BOT` and 3.4 fF from `BOT` to `VSS`, so the shield was left out. The legs of `mirror_p_trim` read -0.08 to -0.12 %, most of it the drop along the source band of a row 32 units long, which grows with the square of the row's length.

## 4. Layout checks

Extraction can see neither whether two devices share a centroid nor whether a ring is closed, because a ring and a single tap tie the substrate alike. Two checks of the written GDS stand in for it. `make verify` runs the centroid check on every cell with matched groups and the ring check on every cell, and the tests do the same.

### 4.1 Centroid check

The centroid check compares the area-weighted centroids of matched groups. A group is declared in the cell's JSON by its device type and terminal nets, and it holds every device of the written GDS that the check finds on those nets, as the table shows.

| Type           | Terminals | Shape weighed            | Members                                                                                  |
|----------------|-----------|--------------------------|------------------------------------------------------------------------------------------|
| `nmos`, `pmos` | G, D, S   | gate (Activ and GatPoly) | gates on net G whose two sides are on D and S, in either order                           |
| `rppd`         | A, B      | body (PolyRes)           | units of the series and parallel network that joins A and B through unlabelled nets only |
| `cmim`         | T, B      | MIM                      | units whose top plate (through Vmim) is on T and bottom plate (Metal5) on B              |

A unit whose network touches a third labelled net belongs to no resistor group, and neither does a unit with both ends on one net, such as a dummy. The check is run as follows.

```
python3 -m gmcells.verify centroid build/gds/pair_n_abba.gds build/json/pair_n_abba.json
```

A matched set passes when the centroids of its groups agree within 5 nm in x and in y. The exit code carries the result, as the table shows.

| Exit code | Output begins with                          | Meaning                                             |
|-----------|---------------------------------------------|-----------------------------------------------------|
| 0         | `centroid pass`                             | every matched set shares one centroid               |
| 1         | `centroid mismatch`, `centroid no device`   | two groups differ by more than 5 nm in x or y, or a declared group has no device |
| 2         | `centroid error`                            | a file could not be read or the check could not run |

### 4.2 Ring check

The ring check takes each ring that the cell declares and requires its Activ (p+ or n+ as its type asks), its implant and its Metal1 each to merge into exactly one polygon with exactly one hole. For an n+ ring the implant test is a band free of pSD, and the ring must lie inside NWell. A p+ ring must not overlap NWell. Contacts must cover the ring's centre line with no gap longer than the contact pitch (0.34 um, Cnt.a plus Cnt.b). Every NMOS gate outside NWell must lie inside the hole of a closed p+ ring, and every PMOS gate inside the hole of a closed n+ ring. It is run as follows.

```
python3 -m gmcells.verify ring build/gds/pair_p_abba.gds build/json/pair_p_abba.json
```

Each failure is printed on a line of its own that names the ring, or the unguarded gate by its centre in um.

| Exit code | Output begins with   | Meaning                                                        |
|-----------|----------------------|----------------------------------------------------------------|
| 0         | `ring pass`          | every ring is closed and every gate is guarded                 |
| 1         | `ring open`          | a layer of a ring is not one polygon with one hole             |
| 1         | `ring contact gap`   | the centre line has a stretch without contacts over the pitch  |
| 1         | `ring well`          | an n+ ring leaves NWell, or a p+ ring overlaps it              |
| 1         | `ring overlap`       | two rings touch or overlap                                     |
| 1         | `ring unguarded`     | a gate lies in no hole of a ring of its type                   |
| 2         | `ring error`         | a file could not be read or the check could not run            |

The open_ring fault of `signoff/gmcells.toml` applies `tests/faults/open_ring.patch` to a copy, which leaves out the top side of every ring. DRC and signoff's LVS stay clean, and `make verify` must then fail with `ring open`.

## 5. Requirements

The library and its flow need the tools below on PATH, except the PDK, which must be installed under `$PDK_ROOT`.

| Tool       | Version | Used for                                         |
|------------|---------|--------------------------------------------------|
| KLayout    | 0.30    | drawing the test cells, the kit's LVS deck       |
| xschem     | 3.4     | the gmr_amp schematic and its netlists           |
| IHP SG13G2 |         | PDK in `$PDK_ROOT/ihp-sg13g2`                    |
| Python     | 3.11    | the `gmcells` package, with the `klayout` module |
| ngspice    | 45      | benches, with `PDK=ihp-sg13g2`                   |
| Magic      | 8.3     | extraction                                       |
| Netgen     | 1.5     | LVS                                              |
| `signoff`  |         | judging DRC, LVS, extraction, benches and faults |

Note that the machine's `PDK` variable can name another kit (sky130A), and the kit's `.spiceinit` finds its models through `$PDK_ROOT/$PDK`. `PDK` must therefore be set to `ihp-sg13g2` for every ngspice run.

`signoff` judges what the project has built and builds nothing. Its last line is the verdict, read as follows.

| Last line         | Exit code | Meaning                                         |
|-------------------|-----------|-------------------------------------------------|
| `SIGNOFF PASS`    | 0         | every check passed, and only this is signed off |
| `SIGNOFF OPEN`    | 0         | all that fails is listed in `signoff/pending`   |
| `SIGNOFF PARTIAL` | 0         | checks were left out by `--only` or `--early`   |
| `SIGNOFF FAIL`    | 1         | a check failed that is not pending              |
| `SIGNOFF ERROR`   | 2         | the configuration could not be read             |

## 6. Operation

Two commands cover the project on a fresh clone. Both must be run from the repository root with `PDK_ROOT` set.

```
make all signoff
bash .ci/run
```

`make all signoff` is the main job. It builds every layout and netlist and then runs `signoff` on `signoff/gmcells.toml` and `signoff/gmr_amp.toml`. The build needs only KLayout, xschem and the PDK, so no Python environment has to be set up for it. xschem is given a folder `$HOME/.xschem` of its own if there is none. The fault runs of `signoff` call `make verify`, which uses the machine's `python3` with its `klayout` module. Make stops after the first signoff run that exits non-zero.

`bash .ci/run` is the test command, and CI runs it as it is. It installs any missing Debian package it uses (`make`, `coreutils`), and stops with a message when a tool that no registry provides is missing. It then creates `build/venv` from `$PYTHON_EXE` with the system site packages, so that the machine's `klayout` module is used, and installs the package with its `test` extra. The steps that follow are listed in the table.

| Step    | Command                                    | Passes when                                   |
|---------|--------------------------------------------|-----------------------------------------------|
| Build   | `make all PYTHON=build/venv/bin/python`    | exit code 0                                   |
| Tests   | `build/venv/bin/python -m pytest -q tests` | exit code 0 (no tests collected is a failure) |
| Benches | `signoff sim signoff/gmr_amp.toml BENCH --schematic --corner tt --at temp=27 --at vdd=1.2 --samples 0`, once for each row bench | its line holds figures; its time is printed |
| Signoff | `signoff run signoff/gmcells.toml`         | exit code 0 and a last line of PASS or OPEN   |
| Signoff | `signoff run signoff/gmr_amp.toml`         | exit code 0 and a last line of PASS or OPEN   |

The tests run the kit's KLayout LVS deck on every test cell against its CDL view, because signoff's LVS uses Magic and Netgen. DRC is left to signoff, which runs the kit's KLayout DRC deck, so the project runs no DRC of its own.

The whole script runs under one budget of 3300 s (`CI_BUDGET`), which fits in the 60 minutes that CI has, and no step inside it has a time-out of its own. A run that passes its budget is stopped and fails CI. Each signoff run's output is kept in `build/ci/NAME.signoff.log`, and the open items of `signoff/pending` are printed at the end. A signoff run that crashes or ends on any other line fails CI.

## 7. Sizing study

The sizing study (`gmcells.sizing`) decides, before any schematic exists, whether one set of sizes of gmr_amp meets every feasibility condition of the architecture plan at its worst corner. It sweeps single devices, measures the kit's mismatch by seeded Monte Carlo, and simulates the bias core, its mirrors and the squarer together at the five corners of `signoff/gmr_amp.limits.toml`, at -20, 27 and 100 C and at 1.08, 1.2 and 1.32 V, for every candidate of its search. Its report is `doc/sizing.rst`, which is generated and committed with its generator.

The study circuit gates the squarer as architecture 3.4 describes. A drain switch (sg13_lv_nmos, L 0.13 um) sits between each load and its squarer device, and its gate is held 0.9 VDD above its source by a behavioural source in place of the bootstrap capacitor. Every follower leg has a PMOS cascode whose gate PC is set by a PMOS diode on a copy of the core's diode current. Each candidate is calibrated to a gain of 4 at code 8 at tt, 27 C and 1.2 V, and to the grid's VOV0 at ff_rwcs, -20 C and 1.2 V.

Every condition is taken at its worst corner, temperature and supply, except the squarer-on condition, VOV0 >= 0.20 V at ff_rwcs and -20 C. The supply current averages a full-scale operating point with the switches closed and one with them open. The squarer device's headroom is taken from its own drain to X, and the follower source and its cascode each have a headroom row. When no candidate meets every condition, the pick is the candidate that fails the fewest, and of those the one whose failing relative margins add up to the least. The report gives the pick's failing conditions, its VOV0 at ff_rwcs, -20 C and at ss_rbcs, 100 C, and the worst drop of its drain switch.

| Command               | Runs                                           | Writes                              |
|-----------------------|------------------------------------------------|-------------------------------------|
| `make sizing`         | the whole search and both architectures        | `doc/sizing.rst`                    |
| `make sizing-reduced` | one candidate of each architecture, 20 seeds   | `build/sizing-reduced/sizing.rst`   |

Both use every core unless `SIZING_WORKERS` says otherwise, each ngspice run with one thread. The tests run the reduced form.

## 8. gmr_amp on the schematic

The first attempt of gmr_amp is the schematic `blocks/gmr_amp/gmr_amp.sch`, drawn in xschem with the kit's `sg13g2_pr` symbols. It holds the flipped-voltage-follower squarer with its drains gated by CLK through bootstrapped NMOS switches, rppd loads to VDD, the constant-gm core with its start-up branch, the cascoded PMOS follower sources with the 4-bit trim, and the feed-forward capacitors from CLK to the shunt gates. Every device is a kit device. The circuit, its sizes and every figure are given in `doc/attempts.rst` section 1.

`make block` writes two netlists with xschem and the kit's `xschemrc`: `build/gmr_amp/gmr_amp.spice` for simulation and `build/gmr_amp/gmr_amp.cdl` in LVS form. The ports are listed below.

| Port           | Direction | Description                           |
|----------------|-----------|---------------------------------------|
| VDD, VSS       | supply    | 1.2 V and ground                      |
| INP, INN       | input     | differential input                    |
| OUTP, OUTN     | output    | differential output                   |
| CLK            | input     | amplify while high                    |
| TRIM3 to TRIM0 | input     | trim code, TRIM3 the most significant |

The benches in `blocks/gmr_amp/benches/` are plain ngspice decks that `signoff/gmr_amp.toml` runs at every corner and condition of the specification. Until the layout exists, signoff holds each row on the schematic. Each bench first searches the trim code at 27 C and 1.2 V (`search.inc`: four binary steps, then the kept code against its upper neighbour), and then returns to the run's temperature and supply. A gain is the slope of the best-fit line through a staircase of 21 input levels from -100 to +100 mV under one long CLK-high phase (`staircase.inc`), because the bootstrapped switches need a clock edge and a DC sweep cannot charge them. The first level is read 20.95 ns after CLK rises, past the 20 ns at which the settling bench takes an output as settled, and each later level is held 2 ns and read 50 ps before its end.

| Bench       | Prints                                                                 | Row              |
|-------------|------------------------------------------------------------------------|------------------|
| `trim`      | `trim_code`, `gain_vv` at 27 C and 1.2 V                               | gain_after_trim  |
| `drift`     | `gain_vv` and `drift_pct` at the run's temperature and supply          | gain_drift       |
| `linearity` | `deviation_pct`, and `switch_drop_mv` of the OUTN switch at +100 mV    | linearity        |
| `supply`    | `idd_avg_ua` over 10 periods of a 100 MHz CLK, input toggling          | supply_current   |
| `settling`  | `t_settle_ns` of two single edges and ten 100 MHz edges, and the excursions of PB and X | settling |
| `offset`    | `vos_mv`, the input at which the best-fit line crosses zero            | offset           |
| `startup`   | `t_start_ns` after a 1 us supply ramp from 0 V, checked against IB     | startup          |
| `headroom`  | VDS - VDSsat of the signal path at +100 mV, VOV0 at 0 mV               | none, on demand  |

The headroom and start-up benches read devices by their schematic names, so they run only on the schematic; the headroom bench has no row and runs with `signoff sim signoff/gmr_amp.toml headroom --schematic`. The settling bench takes the settled value of each input from its single edge, 20 ns after CLK rises, and reports a whole CLK-high phase (4.99 ns) when the output never enters the 0.4 % band in it. The start-up bench prints a start-up time of 10^6 ns, past any limit, when the current that the ramp settles to differs from the running point's IB by more than 1 % or IB lies outside a factor of 2 of its design value.

The tests run the row benches on a behavioural amplifier (`tests/cases/gmr_amp_ideal.sp`) against hand values, among them the settling of one time constant, require the linearity bench to read a straight line from an output that recovers from the CLK edge through a 2 ns pole, which a copy of the benches with the first level read 3.95 ns after the edge (`tests/faults/early_staircase.patch`) misreads, compare the trim search on the schematic at tt with all 16 codes stepped in one run, hold the offset's sigma over 12 seeds to the study's Pelgrom sum within a factor of 2, fail the start-up bench on a copy of the netlist without its start-up device, and hold the sizing study's gain and temperature coefficients at tt to the schematic within 10 % (`tests/test_gmr_amp_study.py`).

## 9. Repository layout

The repository is organised as follows. Everything under `build/` is generated.

| Folder            | Contents                                                       |
|-------------------|----------------------------------------------------------------|
| `gmcells/`        | primitives, PDK access, routing and netlists                   |
| `gmcells/verify/` | layout checks run on written GDS (`python3 -m gmcells.verify`) |
| `gmcells/sizing/` | sizing study of gmr_amp (`python3 -m gmcells.sizing`)          |
| `cells/`          | test cell scripts, one per cell                                |
| `cells/benches/`  | ngspice benches run by `signoff` on the extracted cells        |
| `blocks/gmr_amp/` | gmr_amp schematic and its benches                              |
| `signoff/`        | `signoff` configurations, limits and the pending list          |
| `tests/`          | pytest cases                                                   |
| `tests/cases/`    | test inputs: small-layout generators, a behavioural gmr_amp    |
| `tests/fixtures/` | fixed input files of the tests                                 |
| `tests/faults/`   | patches that plant a known fault for `signoff` to catch        |
| `doc/`            | design documents                                               |
