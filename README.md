# kranpath

kranpath turns a band file into an N-path-loaded differential gm stage on IHP SG13G2: a SPICE netlist, bench decks, a layout assembled from the kit's SG13_dev PCells, a LEF abstract, and later a Verilog-A model and a datasheet. The first block is `npath_gm`, a pseudo-differential cascode gm stage whose outputs each drive a four-phase N-path bank through a coupling capacitor. The default band covers f_LO from 0.7 to 1.5 GHz (`designs/npath_gm.toml`).

## Setting up

Two commands, from a fresh clone, with `PDK_ROOT` set to the folder that holds `ihp-sg13g2`:

```
make        # builds the default band and runs signoff on it
make test   # runs the tests
```

Both create `.venv` and install the pinned Python packages into it on first use. On this machine (8 cores) `.ci/run` on a clean clone of commit 7dde6cf took 1,600 s on 2026-12-23, most of it in `signoff run`, whose 23 twotone runs took 3,654,865 Newton iterations (6,935 CPU s with eight at a time), and in `make test` (506 s). At the 1.077 ms an iteration measured with one run alone (doc/starting_point.md) the twotone runs are 3,936 CPU s, about 33 minutes on 2 cores, and the whole CI would take about 47 minutes there (worked out, not run on 2 cores). `make test` takes seven to nine minutes, about two of them in the floorplan tests and one in the sizing tests. CI runs `.ci/run`, which does the same from source and prints the open items.

The `kranpath` command is installed in the virtual environment. Call it as `.venv/bin/kranpath`, or activate the environment first (`. .venv/bin/activate`). The Makefile puts `.venv/bin` on its own PATH, so its targets need neither.

| Target | Does |
|---|---|
| `make` (`all`) | `build`, then `signoff` |
| `make size` | `kranpath size designs/$(BAND).toml`: the sizing flow alone, its record in `build/$(BAND)/sizing.json`, exit 1 on a predicted miss |
| `make build` | `kranpath build designs/$(BAND).toml` into `build/$(BAND)/`, sizing first |
| `make signoff` | `signoff run signoff/$(BAND).toml` on what was last built |
| `make prediction` | the sizing flow's predictions against the last sign-off run, written to `doc/prediction.md` |
| `make test` | the pytest tests |
| `make gmid` | sweeps the gm/ID tables of `data/gmid/` again, outside CI (under 2 s wall on 8 cores) |
| `make loadcheck` | prints the article's load check and the bank's three forms (`doc/equations.md`) |
| `make bankcheck` | both bank models against transients of one bank alone, outside CI (28 points, about 9 CPU minutes) |
| `make accuracy` | the twotone bench against a finer run (a quarter of the step cap, twice the settle time, default tolerances) on the extracted block, outside CI (about 25 minutes on 8 cores) |
| `make startupbranch` | the startup bench with a test resistor that makes the reference's zero state stable (61.4 kohm from p1 to VDD, also without MS1, and 52.7 kohm from n1 to VSS) on the last extraction at every corner and both ramps, written to `doc/startup.md`, outside CI (40 runs, under a minute with two at a time) |
| `make lef` | copies the last built LEF over the committed one in `lef/` |
| `make pending` | prints `signoff/pending` |
| `make setup` | makes `.venv` and installs the package with its test extras |
| `make kit` | stops with a message when `PDK_ROOT` or the kit is missing |
| `make clean` | removes `build/` |

`BAND` defaults to `npath_gm`. Every target that simulates or draws depends on `kit`, and nothing falls back to a fixed kit path.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, every bench against the locked specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| ngspice 45 | benches and operating points, one thread per run |
| KLayout | places the SG13_dev PCells (`klayout -zz -r`) |
| Magic, netgen | called by `signoff` |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (models, PCells, rule decks) |
| patch | applies the deliberate test bugs of `tests/faults/` to copies in the tests (`.ci/run` installs it from Debian when it is missing) |

Python packages, pinned in `pyproject.toml`: numpy, Jinja2, gdstk and pytest. All four are served by the package index and none was replaced.

We looked at pygmid, the Python port of the gm/ID starter kit on the package index, before writing our lookup. Its Lookup class reads MATLAB .mat files or the .pkl files of its own characterisation script, which drives Spectre rather than ngspice. It depends on scipy, matplotlib, psf_utils and tqdm, and a bias outside its data comes back as NaN with a printed warning. We keep our own lookup in `kranpath/gmid.py`, which reads the plain-text tables with numpy alone and refuses any request outside them. This was read from pygmid's description on the package index and from its stored source, and pygmid was not installed.

## How a band is built

`kranpath build designs/npath_gm.toml` reads the band file and sizes the block against the limits of `signoff/npath_gm.limits.toml` (`kranpath.sizing`, `doc/sizing.md`). It then writes the sizing record (`build/npath_gm/sizing.json`) and renders the schematic. It runs ngspice operating points of the schematic at the corners of the limits file for the twotone bench's first Newton guesses, renders the bench decks with Jinja2, places the PCells, assembles the block with gdstk and writes the LEF. The band file holds the band, the load, the bench, the sizing flow's margins and what the layout adds (`[wiring]`, `[extraction]`). It carries no device sizes and no limits. The cells that the flow does not size are the topology's (`kranpath/topology.toml`), and `[override.NAME]` tables fix any device for a study. A build whose sizing predicts a miss still builds its best design, prints the misses and exits 0, because the sign-off judges the extracted block. `kranpath size` exits 1 instead, and 2 when it cannot size at all. `kranpath build --no-sizing` builds the topology's cells with the band file's overrides as they are.

The sizing flow stops with a message and leaves `build/` as it was when the limits file is missing or garbled, when the band's points are not those of the limits file, or when a corner lies outside the gm/ID tables (a supply over 1.32 V, a corner without a table). It also stops when no candidate keeps the current within its limit less the margin. `python -m kranpath.prediction RECORD VALUES` compares the record's predictions with `build/signoff/npath_gm/spec/values.csv` after `signoff run`, and exits 1 when a gain or selectivity differs by more than 2 dB. CI prints it after the sign-off.

The band file is checked before anything is written. Each of these stops the build with exit 1 and a one-line message naming the key:

- a missing or unknown section or key, a number without its unit or with the wrong one
- an LO range outside 0.1 to 5 GHz, a band point outside the range, or a band point given twice
- a frequency that is not a whole number of cycles in the window
- a `[device]` section (sizes come from the sizing flow or from `[override.NAME]`), an override that is not one of the schematic's roles, or a kind that does not fit its role (M1 must be nmos, RD rppd)
- a size under the kit's minimum (gate length 0.13 um, cmim 1.14 um, rppd and rsil 0.5 um, rhigh 0.5 um wide and 0.96 um long), a MOS finger under the 0.26 um that the layout can contact, a size off the kit's grid, a cmim side that does not split into tiles on the 5 nm grid
- a size over the largest that the kit's PCell parameters take: gate length 10 um, 100 fingers, a MOS wider than 100 fingers of 10 um, a resistor or cmim side of 1 mm (a MOS finger over 10 um is still taken, see `signoff/pending`)
- a finger count that the interdigitated rows of the layout cannot draw (the input pair takes any even count, drawn as finger pairs in an ABBA row with a dummy pair at each end, and the cascode row draws six fingers), or a C_IN over 55 um a side, where the floorplan shorts VDD to VSS
- a positive offset in `[extraction]`
- a negative resistance in `[wiring]`
- a load, window, settle, lookback or blocker offset of zero or less, or a settle or lookback that is not a count of bank time constants (`"2 tau"`)
- tone offsets that are not three distinct non-zero offsets inside the blocker offset, or a tone on the image of another
- a folder or a file that is not UTF-8 text

A cmim larger than one MIM device may be (5,625 um2, rule MIM.g) is split into equal tiles in parallel, ceil(w / 75 um) columns by ceil(l / 75 um) rows. The sizing record keeps w and l of the whole capacitor, which is what C_F is worked out from, and adds `tiles`, `tile_w` and `tile_l`. The schematic repeats the instance once per tile, so a 110 um by 110 um C_F becomes `XCF0_0` to `XCF0_3` with w=55u and l=55u each, and the layout places the tiles 0.6 um apart (MIM.b) under one Metal5 and one TopMetal1 plate. A side of 110.005 um stops the build, because its 55.0025 um tiles would be off the grid.

The optional `[wiring]` section gives the wiring of the layout that pre-layout runs add to the schematic. `rb` is the resistor heads and wiring that the extraction puts in series with R_B (140 ohm, from the parasitic table of the extracted block). `bleed_vdd` is the supply wiring from the VDD pin to the bleeds' source rail (5.1 ohm, pin VDD to M5.s in `kranpath.parasitics`), which the bleeds and their master MA3 share in the pre-layout netlist as they do in the layout (`doc/loop.md`). The record draws RBS the 140 ohm short, so that the extracted block draws the designed current, and the pre-layout netlist (`netlist.schematic(rec, wiring=True)`, `build/npath_gm/npath_gm_wiring.spice`) puts the 140 ohm back as an ideal resistor. The operating-point checks and the twotone bench's first guesses run on that netlist. The LVS netlist `build/npath_gm/npath_gm.spice` has no ideal element.

Everything is written to a scratch folder first and moved into place at the end, so a failure or a SIGTERM leaves `build/` as it was and no KLayout process behind. `--no-layout` writes the netlists and decks only, and removes an earlier layout of the band from its build folder, which the build then says.

| Path | Holds |
|---|---|
| `kranpath/` | the package: band files, the sizing flow and its stage model, netlists, post steps, operating-point checks, layout, LEF |
| `kranpath/topology.toml` | the topology's cells, which the sizing flow starts from and keeps where it sizes nothing |
| `data/parasitics/` | the per-net parasitic table that the sizing flow reads, generated by `make parasitics` from an extraction |
| `kranpath/templates/` | Jinja2 templates of the cell and the benches |
| `designs/` | band files |
| `data/gmid/` | gm/ID tables, with the sweep deck that made them |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `lef/` | the committed LEF abstract, held equal to the rebuilt one |
| `doc/` | design notes and the review table |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `faults/` for the deliberate test bugs |

## Equations and gm/ID tables

The equations of the N-path LNA article and two models of one bank are plain functions in `kranpath/equations.py`: the harmonic-sum model of the plan, and a switched-network solution that keeps the capacitors' ripple and the gaps between LO phases. `doc/equations.md` holds them against the article's load check, an exact solution and ngspice transients of a bank alone, with the commands that made each number.

`python -m kranpath.preamp FOLDER` sizes the complementary pre-amplifier of the article's Section III.A for a 50 ohm match at tt from operating points (`--size`, or the sizes kept in the module), and compares its input impedance from an .ac run with equations (12) and (13). It is not laid out in this release.

The sizing flow reads its transistor figures from the gm/ID tables in `data/gmid/`, one text file per device and corner (for example `sg13_lv_nmos_ss_hot.txt`). Each file holds a 10 um, two-finger reference device swept in batch ngspice at the lengths sizing uses (nmos 0.13, 0.2, 0.5 and 1 um, pmos 0.13, 0.2, 0.3, 0.5 and 1 um). V_GS runs from 0 to 1.32 V in 10 mV steps, at V_DS of 0.05, 0.25 and 0.8 V and V_SB of 0, 0.2 and 0.4 V (magnitudes for the pmos). Each point gives I_D/W, g_m/I_D, g_ds/W, C_gg/W, C_dd/W, V_th and V_Dsat from the PSP operating point. C_gg and C_dd are totals at the pins (intrinsic, overlap, junction, and the Miller share of the kit's internal gate resistance), and matched an .ac run of the same device within 0.05% at the two bias points that `tests/test_gmid.py` checks. `make gmid` (`python -m kranpath.gmid sweep`) sweeps all ten files again, three ngspice runs at a time; on this 8-core machine the ten sweeps took 1.5 s wall and 2.7 s of ngspice CPU in all on 2026-12-22, and the files come to 3.1 MB. `make test` sweeps one slice again and compares it with the committed table, and checks the tables' model digest against the installed kit. `kranpath.gmid.load(device, corner)` interpolates any figure between grid points (I_D/W and g_ds/W on a log scale).

## Layout

The floorplan, the wiring of the RF paths, the extracted parasitics and their cost by cause, and the pins are described in `doc/layout.md`. The frame of the floorplan is derived from the modules' outlines and the record's sizes, so the box grows and shrinks with C_F, the switches and the input pair. `tests/test_floorplan.py` builds four records, the band file's, the smallest of the ranges the sizing flow may use (C_F 50 um, 8 um switches, a 10-finger input pair), the largest (C_F 110 um, 40 um switches, 30 fingers) and C_F of 80 um, the first size drawn as tiles, and runs `signoff run --only drc,lvs` on each in a scratch copy of the sign-off files. These tests are marked slow, take about a minute and a half together, and `make test` runs them.

`make parasitics` writes `doc/parasitics.md` from the last extraction (`python -m kranpath.parasitics EXTRACTED SCHEMATIC`): capacitance to ground and coupling per schematic net, and the series resistance between the terminal groups of each net, each group shorted over its fingers. `--json` writes the same figures for the sizing flow. `make losssplit` (outside CI, 20 twotone runs, about 4 minutes on 8 cores) adds lumped equivalents of the extracted wiring to the schematic one cause at a time and runs the twotone bench at 1.5 GHz, at tt for the gain and at ss_hot for the selectivity (`kranpath.losssplit`). The starting sizes and how they were reached are in `doc/starting_point.md`, and the review findings with what covers them in `doc/design_review.rst`.

## Benches

| Bench | Figures | Method |
|---|---|---|
| twotone | `gain_db`, `sel_db`, `idd_ma` | transient from the operating point with three in-band tones and a blocker at f_LO + 80 MHz, LO of four 25% phases (edges T/40 from 10 to 90%, high 0.222 T above VDD/2, a gap of 0.028 T between the 50% crossings of adjacent phases, none rising before its neighbour is under 0.25 VDD; table below), solver steps of at most 1/66.67 of the LO period and never over 15 ps (10 ps at 1.5 GHz, 13.6 ps at 1.1 GHz, 15 ps at 0.7 GHz) with KLU, abstol 1 nA and a pivot tolerance of 0.1 (`.options klu abstol=1e-9 pivrel=0.1`), Newton started from the schematic's operating point of the run's corner (`.nodeset` on every internal net, from `kranpath.opcheck.guesses` in the build; table below), the solver's points resampled onto a 10 ps grid by cubic interpolation, coherent DFT of a 400 ns window in `kranpath.measure`, gain at f_LO from a quadratic fit of 1/\|A_V\|^2 |
| startup | `start_us` | VDD ramped from 0 V with every node discharged, in 10 ns and in 10 us, the time until the supply current stays within 10% of its operating point, with the default sparse solver and no first guess, so that its operating point can find a dead state |
| cmloop | `cm_pm_deg`, `cm_loop_db`, `cm_ugf_mhz`, `cm_out_v`, `cm_share` | `.ac` run of the output common-mode loop, cut at the vbp heads of R_BP in a copy of the extracted netlist, loop gain from Middlebrook's double injection, with the LO held low and with LO0 held at VDD, the state with the smaller phase margin reported; from the same deck's operating point the output common mode and MA1's share of the tail MAT, its fingers found by the nets on their terminals (`kranpath.cmloop`) |
| opmargin | `op_margin_mv` | operating point of the extracted netlist with the LO low, every finger mapped to its schematic device by model, length and terminal nets, the least V_DS over V_Dsat of the devices that `kranpath.opcheck` judges (`kranpath.opmargin`) |

The twotone LO is four 25% phases with raised-cosine edges, each phase centred a quarter period after the one before, LO0 at t = 0:

| LO | As a fraction of the period T | At 0.7 GHz | At 1.5 GHz |
|---|---|---|---|
| edge, 10 to 90% | 1/40 | 35.7 ps | 16.7 ps |
| edge, 0 to 100% | 0.0423 | 60.5 ps | 28.2 ps |
| high time, above VDD/2 | 0.2218 | 316.8 ps | 147.8 ps |
| gap between the 50% crossings of adjacent phases | 0.0282 | 40.3 ps | 18.8 ps |

A phase starts to rise only when the one before has fallen to 0.25 VDD, so two adjacent switches never conduct together. `tests/test_lo.py` runs the LO alone in ngspice and checks this, the high time, the edge and the phase order, and runs the record's switch at each corner with 0.25 VDD on its gate and 50 mV across it: it draws 3 nA (ss_cold) to 4.2 uA (ff_hot), under the 12.3 uA of 100 nA per square that the test takes as the switch's threshold.

The settle time and the lookback of the settling check come from the record: `bank_tau_s` is the envelope bound 4 R_D (2 C_F + C_G) of one side from the typical sheet values of the kit (94.9 ns for the topology's cells, 118.1 ns for the sized band), and the band file gives settle and lookback in units of it (`settle = "1.5 tau"`, `lookback = "0.5 tau"`, so 178 ns and 60 ns for the sized band, a 638 ns run). The post step fails a run whose tone amplitudes change by more than 0.05 dB between the last window and the one a lookback earlier. The measured envelope time constants of the block are 15 to 30 ns, well inside the bound, because the stage's output resistance shunts R_D. At ff_cold and 0.7 GHz the tone amplitudes still ring for about 150 ns after the tones start, so one bound (95 ns) failed the settling check there (0.062 dB).

KLU finds the twotone operating point only from a first guess. The build runs the schematic's operating point in the bench's DC state (LO0 high) at every corner of the limits file, and the deck picks the guess of its corner with `.if` on what it can see: the supply `vdd` and the kit's rppd sheet resistance `rsh_rppd`, which the res section of the corner sets. Corners that share both get the mean of their operating points:

| Guess | Corners | Selected by |
|---|---|---|
| 1 | ss_hot, ss_cold | vdd 1.08 V, rsh_rppd 234 (res bcs) |
| 2 | ff_hot | vdd 1.08 V, rsh_rppd 286 (res wcs) |
| 3 | ff_cold | vdd 1.32 V, rsh_rppd 286 |
| 4 | tt, and any corner the deck does not know | `.else` |

`make accuracy` runs the twotone bench on the extracted block at tt (0.7, 1.1 and 1.5 GHz), ff_cold (0.7 GHz) and ss_cold (1.5 GHz) twice: as chosen, and finer, with a quarter of the step cap, twice the settle time and ngspice's default tolerances (with the bench's pivot tolerance of 0.1, which is not a tolerance on the result). It fails when gain_db or sel_db differs by more than 0.03 dB (`kranpath.accuracy`); its last result is in `doc/starting_point.md`. It is not part of CI: the ten runs take 2 to 10 CPU minutes each.

`.venv/bin/python -m kranpath.runtime build/signoff/npath_gm/spec/twotone` prints the cost table of the twotone runs of the last sign-off run: for each run the CPU seconds, the accepted and rejected time points, the Newton iterations (operating point included), the circuit equations, the devices and transistors, and whether its operating point needed gmin or source stepping, all read from the `rusage all` and `inventory` lines and the notes that ngspice writes into each run log. A run log without one of these lines, or with a garbled or repeated one, fails with the run folder named. CI prints the table for the twotone and the startup runs, fails when a twotone operating point needed stepping (`--direct-op`), and holds the band's Newton iterations to the budget (`--budget-iterations`, exit status 3) unless `kranpath:bench:cpu_budget` stands on `signoff/pending`. The budget is counted in iterations because CPU seconds move with the load on the machine.

`python -m kranpath.cmshift PRELAYOUT EXTRACTED` runs the operating point of both netlists at every corner and fails (exit 1) when their output common modes differ by more than 20 mV at any corner, naming the worst; an input it cannot run or read fails with exit 2. CI runs it on the pre-layout netlist of the build and signoff's extraction, and holds it unless `kranpath:bias:cm_shift` stands on `signoff/pending`.

The startup post step fails a run whose operating point or settled current lies under half the designed supply current (the sizing flow's predicted current at tt, `idd_design_a` in the record), because a block whose operating point is itself the dead state would otherwise match it. The cmloop bench fails a corner where the loop gain never crosses unity.

The operating points of the schematic at the corners, with every transistor's margin above V_Dsat and the reference current against tt, come from the commands below. Given a band file, it sizes the band first.

```
.venv/bin/python -m kranpath.opcheck designs/npath_gm.toml              # every corner
.venv/bin/python -m kranpath.opcheck build/npath_gm/npath_gm.spice --corner ss_hot
```

It fails a transistor with less than 50 mV above V_Dsat (V_DS keeps its sign, so a reversed device fails) and a reference more than 20% away from tt.

## Open items

`signoff/pending` is the one list of what is not met or not built. CI prints it at the end of every run.
