# Layout of npath_gm

The block is drawn by `kranpath build` from the sizing record. KLayout places every SG13_dev PCell once (`kranpath/layout/pcells.py`, run as `klayout -zz -r`), and gdstk turns them into modules with strapped gates, source and drain rails and body ties (`modules.py`), places the modules and wires them (`floorplan.py`), and writes the GDS and the LEF abstract. Nothing is drawn by hand, so a new record gives a new layout.

## Floorplan

The path capacitors float between the same-phase nodes of the two banks, so the banks cannot sit on opposite sides of the core as they would with grounded capacitors. The four path capacitors sit in the corners of two rows, the coupling capacitors below them beside the gm core, and the eight switches in one row in the middle column, where every switch is about the same distance from its capacitor.

| Row | Left column | Centre column | Right column |
|---|---|---|---|
| top | CF0 | grounded path capacitors CG (3 by 3, centre free for the LO lines) | CF1 |
| banks | CF2 | the eight switches with R_X over the current-reuse capacitors CPP and CPN | CF3 |
| core | CCP | input pair between M3 and M4, then the bleeds with their master MA3, R_D, R_S and R_BP | CCN |
| bottom | CINP | resistors, NMOS bias row, PMOS mirror row, steering pair, vcas decoupling | CINN |

The N half is the mirror image of the P half about the centre line wherever the circuit has two halves. In the switch row the mirror image of S0P is S1N and that of S2P is S3N, because each switch must sit on the side of the path capacitor it reaches through a TopMetal1 trunk. The input pair is one interdigitated row (ABBA in finger pairs, a dummy pair at each end), the bleeds another (ABBA). A ptap guard ring encloses the core and another one the switch row.

Fingers are long (18 um in the input pair, 20 um in the cascodes and bleeds), with a body tie above and below each row to keep within the latch-up rules. Every replica that sets a current or a bias level (MR1 for M1, MC for M3) has the same finger width as the device it copies, because the threshold of sg13_lv_nmos moves by about 45 mV between 5 um and 30 um fingers.

### The frame follows the record

`floorplan.frame()` works out the columns and rows from the modules before anything is placed. It places the core and the banks once on a trial frame to measure them, and then sets:

| Frame | Set by |
|---|---|
| side columns | the wider of C_F and C_C |
| centre column | the widest of: C_P side by side (1 um from the centre line, 1.8 um from the channel), the C_G grid, the banks, the core with 22.04 um of lanes on its left and 25.03 um on its right (supply, bias and common-mode columns, the output feeds, the input feed), and the bias row beside the input capacitors |
| core row | the bias row's top plus 8.45 um of routes between the bias and the core |
| bank row | C_C plus 4.3 um, or the core's top plus 14 um of trunks, whichever is higher |
| lower C_F row | the bank row, lifted when C_F is too short to keep the switches, their LO trunks and their drain stacks under its tab |
| upper C_F row | the lower one plus 16.3 um of bank trunks |
| switch pitch | 4.7 um, or the switch module plus 1 um when that is wider |

The lanes and gaps are the ones the first drawn layout had, so the band file's record gets exactly that frame back (`tests/test_floorplan.py`). The test also builds the smallest record of the ranges that the sizing flow may use, C_F 50 um, 8 um switches and a 10-finger input pair (`tests/cases/layout/smallest.toml`), the largest, C_F 110 um, 40 um switches in four fingers and a 30-finger input pair (`largest.toml`), and C_F of 80 um (`tiled.toml`), and runs signoff's DRC and LVS on each. Other mixes of the three are not built.

A capacitor over the 5,625 um2 that one MIM device may have (MIM.g) is drawn as equal tiles 0.6 um apart under one Metal5 and one TopMetal1 plate, and netlisted as one instance per tile (README, "How a band is built"). A square C_F over 75 um is drawn as 2 by 2 tiles.

### How the box grows with C_F

C_F sets the side columns once it is wider than C_C (73.2 um with its Metal5), and the two C_F rows set the height. The box of the band file's record with C_F alone changed, built with `kranpath build` on 2026-12-23 at commit d92c0fa:

| C_F side | Tiles | Box (um) | Area (um2) |
|---|---|---|---|
| 50 um | 1 | 242.4 x 289.8 | 70,248 |
| 60 um | 1 | 242.4 x 294.4 | 71,363 |
| 72 um (band file) | 1 | 242.4 x 306.4 | 74,271 |
| 75 um | 1 | 248.4 x 311.7 | 77,426 |
| 80 um | 2 x 2 | 259.6 x 322.9 | 83,825 |
| 90 um | 2 x 2 | 279.6 x 342.9 | 95,875 |
| 100 um | 2 x 2 | 299.6 x 362.9 | 108,725 |
| 110 um | 2 x 2 | 319.6 x 382.9 | 122,375 |

The eight records also went through signoff's DRC and LVS once, outside the tests. C_F of 80 um broke TM1.b by 0.02 um where a landing of the grounded path capacitors met the upper bank trunk, which the tiles place differently; the landing now stays inside its trunk, and `tiled.toml` holds that size in the test.

Under 60 um the C_G grid and the banks hold the rows up, so the box shrinks by less than C_F. From 60 um it gains 1 um of height for every um of C_F, and once C_F is wider than C_C it gains 2 um of width and 2 um of height for every um. The area row (100,000 um2) therefore holds up to C_F of about 93 um with the other sizes of the band file, and is missed at 100 um (108,725 um2). The side columns stack the input capacitor, C_C and both C_F rows, while the centre column has about 80 um of height to spare at C_F 100 um. Moving the input capacitors into the centre saves the 58 um of the bottom row, but two of them side by side take 94 um, so the centre would need about 16 um more width, and its own stack of input capacitors, bias, core, banks and C_G grid comes to about 330 um. That estimate (from the module heights, not built) still puts C_F 100 um at about 104,000 um2. The miss is on `signoff/pending` as `kranpath:layout:area_cf100`, for the sizing flow, which must keep C_F under about 93 um or trade it against C_C and C_IN.

## Wiring

Low-frequency nets keep one scheme: module ports are Metal2 rails, verticals run on Metal3 and trunks on Metal4. Between rows each net has its own trunk and every vertical its own column, and the build stops if two columns of different nets come closer than their half widths and 0.3 um.

The nets that carry signal current are drawn differently, because Magic extracts 9 ohm for every single Via1 to Via4 cut. Those paths land on via arrays, the long runs are on the thick metals, and TopMetal2, which nothing else in the block uses, takes the input feed:

| Path | Drawn as | Extracted before (commit fa692b9) | Now (commit d92c0fa) |
|---|---|---|---|
| INP pin to the bottom plate of C_P | 3 um TopMetal2 from a stack beside the tab of C_IN, up the side channel, to a stack under the tab of C_P | 106.4 ohm | 3.5 ohm |
| top plate of C_IN to the M1 gates | 3 um TopMetal1 from the plate's corner, across under the core row and up between M3 and the input row, a stack onto the end of the gate rail with two Via2 | 73.9 ohm | 14.0 ohm |
| top plate of C_P to the M5 gates | the plate's TopMetal1 strap down to just over the core's trunks, a 0.7 um Metal3 drop with two Via2 on the rail | 34.3 ohm | 14.6 ohm |
| M1 drains to M3 sources (c1p) | 0.7 um drops with Via2 arrays from the drain rail, a 0.8 um Metal4 trunk, one 0.9 um drop to the source rail of M3 | 18.3 ohm | 7.4 ohm |
| core output to the C_C tab (pin OUTP to M3 drain, M5 drain, R_D) | a 1 um Metal4 trunk and a 2 um Metal5 run down the side channel onto the tab, 0.7 and 0.9 um drops | 40.4, 44.9, 52.1 ohm | 10.3, 13.1, 16.5 ohm |
| C_C top plate to a switch (xp) | TopMetal1 strap and 6 um column in the side channel, a Metal4 to TopMetal1 bus under the switches | 2.4 ohm | 2.3 ohm |
| switch to a path capacitor plate, or its tab | drain rail widened to 3.9 um, full via stack to TopMetal1, 3 um TopMetal1 vertical, 4 um TopMetal1 or Metal5 trunk | 4.1 to 5.6 ohm | 4.1 to 5.6 ohm |

The trunks of the bank nodes lie in the 16 um gap between the two C_F rows: two TopMetal1 levels for the plates and four Metal5 levels for the tabs. The grounded path capacitors carry about 4% of the path current at 80 MHz, so they are reached on thin Metal4 and Metal3 under the upper capacitors.

Three changes cut coupling that counts twice in a differential stage. The dummies' gate track of the input row runs between the two gate rails, the channel trunks of gp and gn lie apart, and R_G of the N side mirrors that of the P side, so that gn no longer crosses the bias row. Together they take the coupling between gp and gn from 16.6 fF to 2.6 fF. In the core channel the two sides' cascode and output trunks are 0.9 um apart, and on the narrow cascodes the output columns and the cascode-node columns lie on either side of the vcas column.

The output of each side is the bottom plate of its coupling capacitor, and the top plate faces the bank. The bottom plate holds 48 fF to the substrate at either node, and the two nodes are one at RF, so which plate faces the output moves nothing. The supplies come up from the bottom edge on Metal3 columns of up to 9 um (3 um and as much on the inner side as the bias modules beside them leave) with a Metal5 strap over each, stitched to the pin's Metal4 pad and to the core trunk on via arrays, to a Metal4 trunk of up to 5 um under the input pair (VSS, as wide as the gap's trunks below it allow) and a 2 um one over the bleeds (VDD). Every supply trunk of the channels lands on its column through a via array across the column's width, and the mirror row takes VDD on six fat drops from a 2 um trunk. The bleeds' source rail reaches the VDD trunk through one Metal3 strap between the columns that cross it, on Via2 and Via3 arrays, and their master MA3 stands beside the bleed row with its source rail on the bleeds' rail, so that both see one source voltage (`doc/loop.md`). The source of the input bias diode MR1 is taken from the core ground under the input pair, not from the bias row, because the core current drops about 8 mV on the way down and M1 would lose that much of V_GS.

R_B keeps 124.6 ohm of resistor heads and Metal2 bars between its three pieces (41.4, 34.4 and 48.8 ohm) and some more on the way to VSS; the heads are what the kit's rsil and rppd ends extract to, and wider pieces would only trade heads for more junctions. The record makes up for them instead. RBS is drawn 10 um (140 ohm) short, so that R_B with its heads and wiring is the record's. The built block, extracted, draws 4.58 mA at tt (`doc/startup.md`). The band file's `[wiring]` section gives the 140 ohm to the pre-layout netlist (README), so that the operating-point checks see the extracted block's current.

## Parasitics by net

`make parasitics` totals the extracted capacitance and series resistance per schematic net; `doc/parasitics.md` holds the table of the layout of `doc/loop.md`, written with `--markdown` alone, and `data/parasitics/npath_gm.json` still gives the flow the table of its first attempt. A supply with more terminal groups than the pairs can list is given from its pin to each group, which is where the bleeds' supply wiring of the band file comes from. The nets that carry signal of the band file's record before the sizing flow, at commit fa692b9 and at commit d92c0fa:

| Net | C to ground (fF) | Coupling (fF) | Largest partner (fF) | Before: C to ground, coupling, largest partner (fF) |
|---|---|---|---|---|
| INP | 48.7 | 12.6 | gp 4.6 | 44.3, 16.6, gp 4.4 |
| gp | 36.8 | 14.4 | INP 4.6 | 24.2, 27.6, gn 16.6 |
| gpp | 5.3 | 18.1 | gpn 4.6 | 5.4, 18.5, xp 4.3 |
| c1p | 47.0 | 40.2 | c1n 18.5 | 46.4, 42.2, OUTP 19.5 |
| OUTP | 52.9 | 46.2 | c1p 14.6 | 52.9, 55.2, c1p 19.5 |
| xp | 23.1 | 37.9 | OUTP 10.3 | 25.3, 37.5, OUTP 8.7 |
| vcas | 17.4 | 71.6 | VDD 18.7 | 17.3, 70.4, VDD 18.6 |
| bp0, bn0 | 17.7, 58.0 | 34.6, 57.6 | bn0, bp0 17.8 | unchanged |
| bp2, bn2 | 21.7, 70.3 | 38.0, 44.8 | bn2 15.7, bn0 16.5 | unchanged |

The 52.9 fF on OUTP is almost all the bottom plate of C_C. The kit's Metal5 capacitance to the substrate (7.136 aF/um2 and 27.527 aF/um in the Magic tech file) gives 47.7 fF for its 73.2 by 75.7 um, and `tests/test_parasitics.py` holds the extracted figure to that hand figure. It goes only with a smaller C_C. Most of the 47 fF of c1p to ground is the Metal1 over the drains of the 40 input fingers.

## Loss split by cause

`make losssplit` adds lumped equivalents of the extracted wiring to the schematic, one cause at a time: each terminal group of a net gets a resistor to the net's centre, fitted to the extracted series resistances, and the net's capacitance to ground and its coupling sit at the centre. The twotone bench then runs at 1.5 GHz. Runs of 2026-12-23, each on its own extraction and schematic: before on commit fa692b9 (RBS at 70 um), now on commit d92c0fa (RBS at 60 um, the LVS netlist, which runs at 4.04 mA because the 140 ohm of R_B's wiring is missing from it):

| Cause | Nets | Before: gain, tt (dB) | Before: selectivity, ss_hot (dB) | Now: gain, tt (dB) | Now: selectivity, ss_hot (dB) |
|---|---|---|---|---|---|
| none (schematic) | | 17.80 | 12.34 | 18.48 | 12.35 |
| output node | OUTP, OUTN | -1.50 | -2.24 | -1.43 | -1.14 |
| bank node | xp, xn | -0.98 | -0.92 | -0.92 | -0.88 |
| input feed | INP, INN, gp, gn, gpp, gpn | -1.81 | -0.73 | -0.47 | -0.24 |
| R_B heads and wiring | sb, sb2, between the RBS pieces | -0.61 | +0.01 | -0.63 | 0.00 |
| cascode node | c1p, c1n | -0.71 | -0.02 | -0.39 | -0.05 |
| vcas feed | vcas | -0.18 | -0.11 | -0.19 | -0.12 |
| bank paths | bp0 to bp3, bn0 to bn3 | -0.36 | -0.65 | -0.36 | -0.66 |
| all causes together | | -5.15 (12.65) | -3.75 (8.60) | -3.50 (14.98) | -2.44 (9.91) |
| extracted | | -5.58 (12.22) | -2.52 (9.83) | -3.65 (14.82) | -2.36 (9.98) |

Now all causes together read within 0.16 dB of the extracted gain and 0.07 dB of its selectivity, which is the check on the lumped model. Before they read 0.43 dB over the gain and 1.23 dB under the selectivity, because the output node had 40 to 71 ohm between its terminals, which a star of resistors models badly. The input feed now costs 0.47 dB of gain against 1.81 dB, the cascode node 0.39 dB against 0.71 dB, and the vcas feed 0.19 dB. What is left does not go in the layout:

- The R_B row is what the heads and wiring cost against a schematic that runs 13% hot because RBS is drawn short. In the extracted block the heads and wiring take the place of the missing 10 um of RBS.
- The output and bank nodes are one switched node, and most of their capacitance is the bottom plate of C_C (47.7 fF from the kit's plate capacitance), the switch diffusion and the Metal1 over it, and the bus and column of the bank. The sizing flow can take C_C and the switches smaller.
- The input feed keeps 0.47 dB. Runs with one part of it at a time lost 0.08 and 0.07 dB to the 14 ohm from C_IN to the M1 gates and the 14.6 ohm from C_P to the M5 gates (one Via2 column at the end of each gate rail), 0.07 dB to the 36.8 fF of gp to ground, and 0.10 and 0.13 dB to the coupling of gp and gpp. The largest of those couplings are gpp to gpn (4.6 fF, which counts twice), gpp to the bank node xp (3.1 fF, across M5 from gate to drain) and gp to c1p (4.2 fF, across M1). A gate rail fed from both ends, more room between the plates of CPP and CPN and between the xp column and CPP would each buy a few hundredths of a dB.
- The cascode node keeps 0.39 dB. A run with the cascode node's resistance alone lost 0.23 dB, so about that much is the 7.4 ohm between the input drains and the cascode sources, which carries the 1.56 mA of M1 and takes 12 mV of its 110 mV of V_DS margin at tt, and the rest is the Metal1 over 40 drain fingers.
- The bank paths keep 4 to 6 ohm between a switch and its capacitor, most of it inside the switch (one Via1 column and one Metal1 stripe per drain).

## Pins

| Pin | Layer | Where |
|---|---|---|
| INP, INN | Metal5 | bottom plates of the input capacitors, bottom edge |
| OUTP, OUTN | Metal5 | bottom-plate tabs of the coupling capacitors, which are the output nodes |
| LO0 to LO3 | Metal3 | top edge, on the centre line (LO2, LO0, LO1, LO3 from the left) |
| VDD, VSS | Metal3 | bottom edge, on the supply columns |

## Views and checks

`build/npath_gm/npath_gm.gds` is never committed. `lef/npath_gm.lef` is committed and must equal the one just built (`make lef` copies it). DRC, LVS, extraction and the LEF check are those of `signoff run signoff/npath_gm.toml`; `tests/test_floorplan.py` runs its DRC and LVS on the smallest and largest records too.
