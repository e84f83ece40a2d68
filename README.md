# jalon-chop

jalon-chop is a library of SKY130 layout primitives for Python 3.11 and later, drawn with `klayout.db`, each with its SPICE subcircuit and its own layout check. It also holds `chopamp`, the chopper-stabilised front end of a heat-pulse soil-moisture probe built from those primitives.

## 1 Set-up and use

Two commands do the whole set-up. Each creates the virtual environment `.venv` with the package and its test extra on first use.

| command | what it does |
|---|---|
| `make` | builds every example cell's GDS and subcircuit and the clock path cell chopclk into `build/gds/`, and the chopamp schematic into `build/chopamp/` |
| `make test` | runs the tests (pytest), or a part of them with `PYTEST_ARGS`, such as `PYTEST_ARGS="-m interpreter"` |

One cell can be drawn on its own, for example the example pair:

```
.venv/bin/jalon prim pair --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2
.venv/bin/jalon check build/pair.gds
```

A ratioed array such as the tail sinks takes `--ratio`, and `--fingers` then counts the fingers of one ratio part. The groups are placed as a palindrome of two-finger units, so every group's centroid lies at the row centre. The generator writes the ratio as the text `ratio 2:2:1` on the kit's text layer (83/44), and the check holds the finger counts to it.

```
.venv/bin/jalon prim pair --dev nfet_01v8 --w 2 --l 1 --fingers 2 --ratio 2:2:1 --name ratio221
```

A chopper quad has four switches in one line, S1 and S3 on the left and their mirror images S4 and S2 on the right. The out_n route is the mirror of the out_p route on the same layers, except in a small core at the axis where the two cross: there out_n's is the mirror with met1 and met2 exchanged, and each net runs under the other over the same length. Both nets carry the same length of each layer and the same vias, and extract to the same capacitance to ground and to each clock line (`doc/quad.rst`). The generator writes the text `quad` on the marker layer. `--half-dummies` adds a dummy switch of half the fingers, rounded up, at each end of every switch row.

```
.venv/bin/jalon prim quad --dev nfet_01v8 --w 1 --l 0.15 --half-dummies
```

A resistor array puts identical res_high_po units in one row, in the order of least centroid offset for the ratio, with dummy units at both ends, and connects each group in series or in parallel. A capacitor array puts identical cap_mim_m3_1 units on one met3 bottom plate, in a common-centroid grid with `--centroid` and inside a ring of tied dummy units with `--dummies`. Both are described, with the measurement of their extracted values against the kit, in `doc/passives.rst`.

```
.venv/bin/jalon prim resarray --dev res_high_po --units 11 --ratio 1:10
.venv/bin/jalon prim caparray --dev cap_mim_m3_1 --unit 10x10 --count 8 --centroid
```

A guard ring goes round the GDS of any cell, with the cell's subcircuit beside it. The ring is tap diffusion with licon, li, mcon and met1 all the way round, at the kit's least spacing from the enclosed shapes, and its net is a labelled port. A ptap ring shares the substrate with the cell's own ptap body, so it takes the body's port `b` and the port list stays the same. The generator writes `guard ring ptap` or `guard ring ntap` on the marker layer.

```
.venv/bin/jalon prim ring --kind ptap --around build/gds/pair.gds -o build/gds
.venv/bin/jalon check build/gds/pair.gds --ring pair
```

A logic cell is drawn from a transistor netlist. The generator puts the N devices in one row and the P devices in another, an N and a P device on one gate net in one poly column, and shares a diffusion strip between neighbours of one width that meet on one net. The channel between the rows holds one met2 track a net, joined to the strips by met1 verticals and to the gates by poly contacts, and a MOS capacitor's gate net keeps both neighbouring tracks free over its span. Rails run on met1 along the bottom (vss) and top (vdd), and every other port leaves on met3 at the top edge. A placement file gives the order of the devices and lines `match NET NET`, which run the shorter track of the two on to the length of the longer. `make clock` draws the clock path this way as `chopclk` (`doc/clock_layout.rst`).

```
.venv/bin/jalon prim logic --netlist design/chopamp/clock.spice --cell chopclk --order design/chopamp/clock.place -o build/gds
```

The check reads the GDS alone, from `jalon/check/`, one module a rule family: `extraction` (devices and nets), `rows` (transistor rows), `passives`, `ring`, `quad`, `logic`, `markers` and `nets`, with `check_gds` as the entry. Nets take their names from the port labels. Each rule below reports a finding that begins with the word in the last column, and `jalon check` exits 1 on any finding.

| rule | limit | finding |
|---|---|---|
| two port labels on one net | none | `short:` |
| every vertex of every drawn shape on the 5 nm grid | exact | `grid:` |
| every net of a matched group (its source, gates and drains) and every tap's net carries a port label | none | `open:` |
| one port label on two or more nets, unless every piece taps the substrate | none | `open:` |
| a dummy gate at each end of every transistor row, equal counts at both ends, W, L and pitch of the active fingers, gate tied off | 5 nm | `dummies:` |
| a gate tied to its own source or drain away from the row ends | none | `tied:` |
| finger counts of the matched groups on one source, equal or in the marked ratio | exact | `counts:`, `ratio:` |
| W and L of every matched finger, and of every resistor or capacitor unit | 5 nm | `size:` |
| centroids of the matched groups, and of the capacitor groups under `centroid`, in x and in y | 5 nm | `centroid:` |
| centroid of each resistor group from its row's centre, beyond the least offset that one row allows for that group; counts with no common-centroid order | 5 nm | `centroid:` |
| resistor dummies at both row ends, capacitor dummy ring complete and tied | none | `dummies:`, `tied:` |
| group ends on labelled nets, resistor groups one series chain or one parallel set as marked | none | `open:`, `connect:` |
| under the `quad` marker, exactly four switches, every switch terminal on a port net | none | `quad:`, `open:` |
| the four switches of a quad alike in finger count, W and L | 5 nm | `switch:` |
| each net of a quad pair against the mirror of its twin, segment by segment, met1 and met2 exchanged where the crossing exchanges them, and in total length per layer, via count per cut layer and clock crossings | 5 nm | `crossing:` |
| under the `logic` marker, a gate contact on every gate of a marked logic chain | none | `floats:` |
| a ring asked by `guard ring ptap`, `guard ring ntap` or `--ring CELL`: its tap diffusion one shape with one hole and its li and met1 over that diffusion likewise | none | `ring open:` |
| every gate, resistor body and capm of the asked ring's cell inside its hole | none | `ring missing:` |

The 5 nm limit is one grid step, and a difference of exactly that passes. A group's least offset is its own parity bound where one order of the row puts every group on its own bound, and otherwise the least largest offset of the row, where the groups trade the centre (1:1:1 or 1:1:3). Each rule has a case just past its limit and one at it, and `tests/test_check_mutations.py` applies twelve one-line changes of the check to a copy and shows each caught. A layout with no gate, resistor, capacitor, asked ring or quad marker is an error, as is an unreadable file or marker, and `jalon check` then exits 2. A closed tap alone runs no rule. A cell of logic gates carries the text `logic` on the marker layer and, for each diffusion chain of logic gates, a box on that layer equal to the bounding box of the chain's merged diffusion to within one database unit. The gates of a marked chain are held to the port rules and to a gate contact, and join no row, matched group or quad, while every other gate of the cell is judged as usual. A box without the text, the text without a box, a box on no diffusion and, beside the text, any other shape than a box on that layer are errors. Without the text, shapes other than boxes on that layer are taken for the kit's own drawings, such as its arrows, and are not read. The generators refuse, with one line naming the rule, every option that can only give a cell their check rejects: pattern AB, whose centroids lie one unit apart, zero dummies, a gate length of an odd number of grid steps, whose edges would fall off the grid, and resistor ratios with no common-centroid order in one row.

`jalon sensor` prints the junction signal for one percent of soil water, computed from Table I of the reference paper on the soil-moisture interface by the method of section 1 of the plan, beside the paper's 22 uV.

The chopamp schematic is `design/chopamp/chopamp.spice`, a template whose sizes come from `design/chopamp/sizes.toml`. `make chopamp` fills it, writes each finger as its own device line, and appends the clock path of `design/chopamp/clock.spice`. The static testbenches are `benches/noise.sp`, `benches/loop.sp`, `benches/psrr.sp` and `benches/startup.sp`. The chopped testbenches are `benches/chop.sp` (gain at a 22 uV and a 1 mV step, supply current) and `benches/offset.sp` (residual offset over each sample's own gain, 40 mismatch samples at each of tt, ss_hot, ff_cold and ff_hot). The locked rows offset and gain_mismatch name no corners, and `signoff` runs the samples of such a row at tt alone, so the project rows offset_corners and gain_mismatch_corners hold the same limits at every corner. Each window of both benches spans one chop period, two clk periods, and its average is the integral of the output over the window divided by its length, because `meas avg` does not interpolate at the window's ends. Each window starts 12.5 us after the start or the step before it, the settling that the study in `doc/chopped.rst` found enough. Both benches count the ph1 edges inside their windows, so that a stopped clock fails its row. Both hold the divider output phase through `.ic` while the operating point is found, because the divider's latches have two stable states there. `benches/lfnoise.sp` runs the static spectra of both chopper phases, and its post script `benches/lfnoise.py` folds the chopped sources to baseband for the stretch row lf_noise (`doc/noise_study.rst`). Every deck runs ngspice's KLU solver except `benches/noise.sp`, whose noise figures KLU leaves empty. `signoff sim signoff/chopamp.toml BENCH --schematic` runs one bench at every corner. The chopped figures are in `doc/chopped.rst`. The studies behind the sizes are in `design/chopamp/study/` and their records in `doc/`.

`jalon size chopamp` sizes the block. It draws trial sizes for the design variables of `design/chopamp/space.toml` with Optuna's seeded TPE sampler, fills the schematic with each trial's sizes, and runs `benches/size_trial.sp` at the four corners, at the conditions of the locked rows that have their own, and at the crossings of the space file, one ngspice thread a condition, side by side on the usable cores. The objective is the worst input noise at 20 kHz. Every row that these runs give, the static gain, the DC loop gain, the phase margin of the first-stage common-mode loop, the saturation margin of the listed devices, the switch criteria, sigma(k), the first-stage offset and the area estimate are constraints. Trials run one after another, so a seed gives one study. `--pareto` then runs pymoo's NSGA-II on noise, current and area with the same trial count.

```
.venv/bin/jalon size chopamp --seed 7 --trials 200 [--pareto]
```

The command writes `build/size/chopamp/`: `trials.csv` with every trial's sizes, figures per condition and feasibility with its reason, `best_sizes.toml` with the feasible trial of least noise, `noise.png` with the noise of every trial, and with `--pareto` the front as `pareto.csv` and `pareto.png`. Copying `best_sizes.toml` to `design/chopamp/sizes.toml` makes it the design. The method, the checks of its figures, the two studies at seed 7 and the point that the design takes from the second are in `doc/sizing.rst`.

## 2 Tools the project needs

The project needs the machine's `signoff` command, with Magic, Netgen, KLayout, ngspice and the sky130A kit under `PDK_ROOT`. `signoff run signoff/prims.toml` signs off the example cells, `signoff run signoff/chopclk.toml` the clock path cell with its clock duty bench after extraction, and `signoff run signoff/chopamp.toml` the block, which has no layout yet and is held to its rows on the schematic. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure stands in `signoff/pending`.

`.ci/run` runs the set-up, the build, the tests and every sign-off configuration, then prints `signoff/pending`. It runs the whole suite in `.venv` with the default `python3`. It then runs the tests that depend on the interpreter (install, import, the command line and the GDS reader, marked `interpreter`) in `.venv-debian` with the machine's Debian `/usr/bin/python3`, installing that Python's venv and pip with apt-get when they are missing.

## 3 Layout

| path | contents |
|---|---|
| `jalon/` | package: `tech.py` (layers and rules), `draw.py`, `gds.py` (the one GDS reader), `prim/` (one module a primitive, shared ratio helpers in `ratio.py`), `check/` (the rule families), `spice.py`, `blocks/`, `cli.py` |
| `benches/` | ngspice decks, and `passives.py`, the measurement of the passive arrays against the kit |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/fixtures/` files taken from elsewhere, `tests/faults/` patches |
| `doc/` | datasheets and the design review table |
