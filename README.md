# kranpath

kranpath turns a band file into an N-path-loaded differential gm stage on IHP SG13G2: a SPICE netlist, bench decks, a layout assembled from the kit's SG13_dev PCells, a LEF abstract, and later a Verilog-A model and a datasheet. The first block is `npath_gm`, a pseudo-differential cascode gm stage whose outputs each drive a four-phase N-path bank through a coupling capacitor. The default band covers f_LO from 0.7 to 1.5 GHz (`designs/npath_gm.toml`).

## Setting up

Two commands, from a fresh clone:

```
make        # builds the default band and runs signoff on it
make test   # runs the tests
```

Both create `.venv` and install the pinned Python packages into it on first use. CI runs `.ci/run`, which does the same from source and prints the open items.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, every bench against the locked specification. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. |
| ngspice 45 | benches and operating points, one thread per run |
| KLayout | places the SG13_dev PCells (`klayout -zz -r`) |
| Magic, netgen | called by `signoff` |
| IHP SG13G2 kit | `$PDK_ROOT/ihp-sg13g2` (models, PCells, rule decks) |

Python packages, pinned in `pyproject.toml`: numpy, Jinja2, gdstk and pytest. All four are served by the package index and none was replaced. The gm/ID lookup (pygmid or a lookup of our own) is chosen with the tables, which do not exist yet.

## How a band is built

`kranpath build designs/npath_gm.toml` reads the band file, writes the sizing record (`build/npath_gm/sizing.json`), renders the schematic and the bench decks with Jinja2, places the PCells and assembles the block with gdstk, and writes the LEF. The sizes in the band file are starting values until the sizing flow exists. Everything is written to a scratch folder first, so a band file with a missing key, a wrong unit or an LO range outside 0.1 to 5 GHz stops with a message naming the key and leaves `build/` as it was.

| Path | Holds |
|---|---|
| `kranpath/` | the package: band files, netlists, post steps, operating-point checks, layout, LEF |
| `kranpath/templates/` | Jinja2 templates of the cell and the benches |
| `designs/` | band files |
| `signoff/` | the sign-off configuration, the locked limits and `pending` |
| `lef/` | the committed LEF abstract, held equal to the rebuilt one |
| `doc/` | design notes and the review table |
| `tests/` | pytest tests, `cases/` for inputs the project writes |

## Layout

The floorplan, the wiring of the bank paths on the thick metals and the pins are described in `doc/layout.md`. The starting sizes and how they were reached are in `doc/starting_point.md`, and the review findings with what covers them in `doc/design_review.rst`.

## Benches

| Bench | Figures | Method |
|---|---|---|
| twotone | `gain_db`, `sel_db`, `idd_ma` | transient from the operating point with three in-band tones and a blocker at f_LO + 80 MHz, solver steps of at most T/24 and 20 ps, the solver's points resampled onto a 10 ps grid by cubic interpolation, coherent DFT of a 400 ns window in `kranpath.measure`, gain at f_LO from a quadratic fit of 1/\|A_V\|^2 |
| startup | `start_us` | VDD ramped from 0 V with every node discharged, fast and slow, the time until the supply current stays within 10% of its operating point |

The twotone post step fails a run whose tone amplitudes change by more than 0.05 dB between the last window and the one 200 ns earlier.

## Open items

`signoff/pending` is the one list of what is not met or not built. CI prints it at the end of every run.
