# Sizing of npath_gm

The band file now holds the band, the load, the bench and the margins. `kranpath size designs/npath_gm.toml` (and `kranpath build`, which calls it) sizes the block against the limits of `signoff/npath_gm.limits.toml` and writes the record `build/npath_gm/sizing.json`. The record holds every size, the predicted `gain_db` and `sel_db` at every corner and band point, `idd_ma` per corner, the predicted area, the common-mode loop's state and stability at every corner, and every predicted miss. The flow always writes its best design, also when it misses, and `kranpath size` then exits 1. A band file can still fix any device in an `[override.NAME]` table for a study, and `kranpath build --no-sizing` builds the topology's cells with those overrides as they are.

## What the flow sizes

| Role | Sized by the flow | Kept from the topology (`kranpath/topology.toml`) |
|---|---|---|
| input pair M1/M2 | finger count (20 to 30, 18 um fingers), and with it the current per side | length 0.13 um, the replica MR1 |
| cascode M3/M4 | finger width (10, 15 or 20 um), with the replica MC at the same width | six fingers, which is what the layout row draws |
| load R_D | length (11.3 to 14.5 um, 2 um rppd) | |
| C_IN | side (45 to 55 um) | C_P |
| switches | width (16 to 36 um, two fingers) | length 0.13 um |
| C_C, C_F | side (72 or 75 um for C_C, 64 to 75 um for C_F, one MIM tile each) | C_G |
| RAS | length, which sets the bleed's floor and so the range of the common-mode loop | |
| everything else | | reference, start-up, bias mirrors, bleed M5, common-mode loop |

The current of the pair follows its finger count at equal current per finger, because MR1 keeps its one finger. The search keeps the supply current of every corner under 6 mA over 1.1 (the band file's 10% margin) and the area under 100,000 um2 over 1.1.

## How it predicts

One sizing run takes operating points of the topology's reference at the five corners (ngspice, the pre-layout netlist with the layout's known wiring), searches the sizes on a model scaled from them, and then runs operating points of the best candidates themselves, up to three rounds. A round is a candidate or a step of RAS. It stops at 20 ngspice runs of operating points. On this machine the run of the band file's design took 46.6 CPU s, ngspice and the loop check included (the last row of the budget below).

The model is `kranpath.stage`. Each side of the stage is one output node. Its resistance is R_D in parallel with the bleed's and the cascode's output resistance and the common-mode sense resistor. Its capacitance is the 50 fF load, the drains of M3 and M5, and the wiring from the parasitic table. The node is driven by g_m of M1 through C_IN and the cascode and by g_m of the bleed through C_P. Each gate divider includes the gate's overlap capacitances, and the gate-drain overlaps count with the gain to their drain (Miller). The output is loaded through C_C by one bank, solved as a switched linear network (`equations.bank_load_switched_ohm`) with 2 C_F + C_G per path. R_SW is 1/g_ds of the switch that is on, plus the wiring from C_C's plate to the switch and from the switch to C_F. The switches are taken as on for a time that carries the same charge as the raised-cosine LO. That gap is read from the gm/ID table's g_ds along the LO, 0.042 to 0.044 of the period against 0.028 between 50% crossings. Gain and selectivity are read as the twotone bench reads them, by the quadratic fit over the three in-band tones.

The wiring comes from the per-net parasitic table of the last extraction, `data/parasitics/npath_gm.json` (`make parasitics`, here the extraction of attempt 1). What the table does not hold is taken as a fixed offset from the band file's `[extraction]` section: the mean of what the extraction of attempt 2 read under the model, -1.34 dB of gain and -0.54 dB of selectivity. The search scales a candidate from the reference's operating points. Transistors scale with their finger count at equal current per finger, and the cascode's g_m goes as the square root of its current times its width. The switches scale with their width, R_D with its length, and capacitors and C_C's Metal5 plate with their area (7.136 aF/um2 and 27.527 aF/um, the hand calculation of `tests/test_parasitics.py`). It estimates the margins of M1 and MB6 from the gm/ID table, because the cascode and its replica MC move V_DS of M1.

## Range of the common-mode loop

The loop senses the output common mode on MA1 and compares it with vref on MA2, which share the tail MAT, and MA5 mirrors MA1's current into vbp against the bleed master MA3 and RAS (`doc/loop.md`). The sense side MA1 must carry 0.25 to 0.9 of the tail current at every corner of a candidate's own operating points, or the candidate fails like one short of an operating-point margin. RAS's current follows VDD and temperature against what the bleed needs, so at one length the share spreads over about half of that window, lowest at ss_hot and highest at ff_cold. The flow therefore steps RAS in 1/RAS to put the least and the greatest share equally far inside the window, each with a fixed slope first and its own secant after that, and stops once every corner also keeps 0.03 from both ends. The extraction now moves the share by 0.05 at most, because the bleed master sees the bleeds' own supply (`doc/loop.md`). The run of the band file's design took RAS from the topology's 1.1 um at once:

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| MA1 / MAT, pre-layout | 0.688 | 0.294 | 0.618 | 0.855 | 0.438 |

An NMOS sink in place of RAS, fed by a fold of MA2's current, held the share at 0.42 to 0.64 on the same netlist. It was drawn and extracted and then dropped, because vbp falls to 0.15 V at ss_hot and left the sink 86 mV into triode.

## Stability of the common-mode loop

Every candidate that the flow verifies also goes through the cmloop bench (`kranpath.cmloop`, the bench of the sign-off row `cm_pm_deg`) after its operating points. The bench runs on the same pre-layout netlist at every corner of the limits file, two .ac decks a corner and two corners at a time. A candidate fails when its phase margin lies under 50 degrees at any corner, or when its loop gain has no single unity-gain crossing there. It is then passed over like a candidate whose loop share leaves the window. The record keeps the figures of the worst LO state at every corner (`cm_loop`), the corner with the least margin and the corners that failed, and `kranpath size` prints them. The bench's runs are counted in `cmloop_runs`, apart from `ngspice_runs`.

The 50 degrees are the row's 45 and a guard of 5 degrees for the extraction. Before the guard was set, the bench ran on the extracted netlist of the CI of commit 8fc2bb4 (RBP of 2 um) and on the pre-layout netlist of the same sizes, each as it was and with RBPP and RBPN edited to 20 um:

| ff_cold | Pre-layout | Extracted | Lost in the extraction |
|---|---|---|---|
| RBP 2 um | 44.6 deg at 43.3 MHz | 34.3 deg at 34.2 MHz | 10.3 deg |
| RBP 20 um | 80.5 deg at 9.3 MHz | 77.7 deg at 7.9 MHz | 2.8 deg |

On the drawn layout with R_BP at 30 um the extraction took 2.5 to 4.5 degrees at the five corners (`doc/loop.md`). The check does not see the loop run out of range after extraction. That is the share window's task, and it holds because the pre-layout netlist now carries the bleeds' supply wiring.

A hand calculation holds the model's g_m and load product and its switch resistance (`tests/test_sizing.py`). The prediction report below compares the model with the extracted figures at every corner and band point.

## Attempts

Before the flow, the band file's sizes gave these figures after extraction (CI of commit d92c0fa): gain at 1.5 GHz 14.46 to 15.44 dB, selectivity 9.98 dB at ss_hot and 1.5 GHz, 3.94 mA at most, 74,271 um2.

A first probe of the lever study of the issue (pair, cascode and bleed 1.4 times, switches 24 um, R_D 18 um, C_F 90 um) was not a sizing attempt. It drove the bleed at its floor at every corner, and its outputs sat at 0.18 V on the schematic. With R_D at 18 um and only the switches and C_IN changed, the extraction read 12.65 / 10.34 dB at ss_hot and 1.5 GHz. The common-mode loop had run out of range there, the outputs sat at 0.35 V against 0.64 V before extraction, and M3 was in triode. That is why the loop check was added to the flow.

### Attempt 1: the flow as first built

Sizes: 22 fingers (396 um), R_D 14.5 um, C_IN 55 um, C_C and C_F 72 um, switches 32 um, RAS 2.82 um. The table of the reference layout, no offset, and the idd margin at 30%.

| f_LO 1.5 GHz | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain_db predicted / extracted | 14.75 / 14.12 | 14.68 / 14.15 | 14.51 / 14.08 | 15.48 / 14.82 | 14.51 / 13.92 |
| sel_db predicted / extracted | 12.98 / 12.44 | 11.80 / 11.34 | 12.42 / 11.97 | 14.07 / 13.53 | 12.97 / 12.47 |

The model read 0.42 to 0.68 dB high on gain and 0.45 to 0.54 dB high on selectivity, inside the 1 dB goal at every point. The area was 77,196 um2, with 4.21 mA at most. Selectivity rose by 1.36 dB at ss_hot against the band file's sizes, and gain at 1.5 GHz fell by 0.5 dB.

The attempt taught three things. First, the extraction moved the output common mode down by 80 to 210 mV (0.69 to 0.48 V at ss_hot), so the loop ran out of range at ss_hot again. Second, the floorplan draws C_IN only up to 55 um, and at 60 um its column shorts VDD to VSS. Third, the cascode row draws only six fingers, and eight or seven fail DRC. `band.py` now refuses both, and `tests/test_floorplan.py` keeps the 60 um C_IN as a listed miss.

### Attempt 2: a stronger common-mode loop and the full current budget

The loop's mirror into vbp (MA5) became three times MA4, a new role at MA4's finger width. That gives the loop three times the authority over the bleed, so that one RAS holds it in range at every corner. The loop's target fell from 0.66 to 0.58 VDD (RV1 from 11.5 to 16 um), which gives the bleed the V_SD that its 50 mV margin needs at ss_hot. The idd margin went to 10%, the grid to 30 fingers and 75 um capacitors, and the parasitic table to that of attempt 1's extraction. Sizes: 28 fingers (504 um), R_D 14.5 um, C_IN 55 um, C_C and C_F 75 um, switches 32 um, RAS 1.19 um.

| f_LO 1.5 GHz | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain_db predicted / extracted | 16.06 / 14.91 | 15.85 / 14.69 | 15.76 / 14.89 | 16.75 / 15.69 | 15.63 / 14.40 |
| sel_db predicted / extracted | 13.28 / 12.58 | 11.98 / 11.29 | 12.68 / 12.10 | 14.34 / 13.72 | 13.06 / 12.30 |

Selectivity now held at every corner and band point but ss_hot at 1.5 GHz. Gain at 1.5 GHz held at ff_cold only, and it missed at tt by 0.09 dB. The model's gain error grew to 1.06 to 1.47 dB, over the 1 dB goal. The supply current was 4.95 mA at most, and the area 83,113 um2. The common-mode loop had no unity-gain crossing at ss_hot, where its loop gain peaked at -0.04 dB.

The extraction again moved the common mode down, by 56 mV at tt and 118 mV at ss_hot. Pairs of the VDD net from the extraction (`kranpath.parasitics` with the supply limit lifted) show why. The bleeds' sources are 18.1 ohm from the VDD pin and the bleed master MA3's source 54.6 ohm, while MA3 carries only tens of microamperes. The bleeds' 3 mA then take about 54 mV of V_SG that MA3 does not lose. A pre-layout netlist with 18 ohm in series with the bleeds' sources lands within 3 to 26 mV of the extracted common mode, against 56 to 118 mV without it. The band file can add that resistor (`[wiring] bleed_vdd`). With it in place, no RAS holds the loop in range at every corner (the shares ran from 0.30 to 0.97), so it is not set. Taking MA3's source from the core supply over the bleeds did not move the extracted common mode (0.694 against 0.692 V at tt). The drop lies between that trunk and the bleeds' source terminals.

### Attempt 3: banks DC-coupled to a low output common mode

This attempt took the coupling capacitor's plate and the separate bank node off the switched node. It used a complementary stage (PMOS pair and cascode from VDD, R_D and an NMOS bleed to VSS) with the switches on the outputs at 0.25 to 0.3 V. The change was estimated from the stage model of attempt 2 (`python -m kranpath.dcbank build/npath_gm/sizing.json`) and reviewed before any layout (`doc/design_review.rst`, review of attempt 3). At ss_hot and 1.5 GHz:

| Bank | Cascode drain | Switches | gain_db | sel_db |
|---|---|---|---|---|
| today's, attempt 2 as built | | 32 um | 15.85 | 11.98 |
| DC-coupled at 0.25 V, R_SW x2.32 | x1 | 64 um | 15.13 | 12.26 |
| DC-coupled at 0.25 V, R_SW x2.32 | x2.4 | 64 um | 13.90 | 11.34 |
| DC-coupled at 0.3 V, R_SW x3.08 | x1 | 96 um | 13.81 | 11.78 |

The LO still swings from 0 V to VDD. A switch whose source sits at the common mode has V_GS = VDD - V_CM and V_SB = V_CM, which costs 2.3 times the on-resistance at 0.25 V and 3.1 times at 0.3 V (ss_hot). The review added the two effects that the estimate left out, the NMOS bleed's output conductance at 0.25 V and the PMOS pair's gate capacitance through C_IN, and found about 14.2 / 10.6 dB at best. The change was not laid out, so it has no extracted figures. The review's proposals inside today's architecture were a narrower cascode, a compact bank-node bus and lower series resistance from the switches to C_F, worth about +0.8 dB of selectivity together in the model. The narrower cascode went into the search, and the other two are floorplan work that is not done.

### Attempt 4 and the design the band file now gives

After the three attempts the flow took the review's two findings on the model: the bank node's series resistance in R_SW, and the couplings across C_C and to the other output. The search also got the cascode's finger width, the margin estimates and the extraction offsets of attempt 2. Sizes: 26 fingers (468 um), cascode 20 um fingers, R_D 14.5 um, C_IN 55 um, C_C and C_F 72 um, switches 32 um, RAS 1.45 um.

| f_LO 1.5 GHz | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain_db predicted / extracted | 14.81 / 14.85 | 14.59 / 14.60 | 14.44 / 14.76 | 15.43 / 15.57 | 14.38 / 14.34 |
| sel_db predicted / extracted | 12.54 / 12.45 | 11.28 / 11.17 | 11.92 / 11.94 | 13.53 / 13.54 | 12.37 / 12.25 |

With the offsets the predictions held within 0.35 dB of gain and 0.15 dB of selectivity at every corner and band point. The design came out 0.12 dB under attempt 2 on selectivity at ss_hot, and it missed at ss_cold as well (11.94 dB). The common-mode loop crossed unity at every corner (31.9 to 121.1 degrees), with ff_cold under the 45 degrees of its row. The twotone runs took 3,553,567 Newton iterations.

The search had verified only one candidate in attempt 4, because stepping RAS from the topology's 4 um took all three rounds. With the topology's RAS at the 1.45 um that attempt 4 found, the first round held the loop in range and the flow verified two candidates. The band file now gives 28 fingers (504 um), cascode 20 um fingers, R_D 13 um, C_IN 55 um, C_C and C_F 75 um, switches 32 um and RAS 1.45 um. The clean-clone CI of commit 8fc2bb4 built it and read:

| f_LO 1.5 GHz | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gain_db predicted / extracted | 15.07 / 14.95 | 14.83 / 14.60 | 14.71 / 14.88 | 15.72 / 15.69 | 14.64 / 14.44 |
| sel_db predicted / extracted | 12.75 / 12.62 | 11.45 / 11.24 | 12.13 / 12.10 | 13.76 / 13.73 | 12.50 / 12.33 |

Every corner and band point lies within 0.24 dB of gain and 0.21 dB of selectivity of the prediction (`doc/prediction.md`). Of the five corners of the limits file, selectivity misses at ss_hot and 1.5 GHz only; at 1.5 GHz it also fails at four crossings of the specification's ranges that CI does not run (`npath_gm:spec:sel_db` on `signoff/pending`), and gain at 1.5 GHz misses at tt, ss_hot, ss_cold and ff_hot. The block draws 4.93 mA at most (ss_hot) and fills 83,113 um2. Eight mismatch samples at tt and 1.5 GHz read 14.61 to 15.25 dB of gain and 12.55 to 12.71 dB of selectivity. The common-mode loop has 34.3 degrees at ff_cold and no unity-gain crossing at ss_hot, where its gain peaks at -4.3 dB.

## The rows still unmet

Two rows are still unmet after the attempts. Selectivity at ss_hot and 1.5 GHz was 11.34 dB in attempt 1, 11.29 dB in attempt 2, 11.17 dB in attempt 4, 11.24 dB for the band file's design before the bias work of `doc/loop.md` and 11.26 dB after it, against 12 dB. Gain at 1.5 GHz was 14.40 to 14.91 dB at tt, ss_hot, ss_cold and ff_hot in attempt 2 and 14.41 to 14.96 dB now, against 15 dB. Selectivity at ss_hot does not rise with current, and larger path capacitors add little (C_F from 72 to 90 um: +0.13 dB on the schematic). Wider switches trade gain for selectivity. We first called both rows out of reach, but no analysis has given a bound under the limit, and the review after sizing names floorplan levers that were not tried (the switched node's capacitance, the path straps, C_IN and C_F past the floorplan's edges). The bleeds' supply drop, the other lever named here before, is now cut (`doc/loop.md`) and moved neither row by more than 0.1 dB. The rows stay on `signoff/pending` as unmet, with the figures.

## Budget of a sizing run

| Run | ngspice runs | cmloop runs | CPU s (ngspice included) | Candidates screened | Rounds |
|---|---|---|---|---|---|
| attempt 1 | 15 | 0 | 14.3 | 108 | 1 |
| attempt 2 | 20 | 0 | 32.6 | 540 | 3 |
| attempt 4 | 20 | 0 | 31.3 | 378 | 3 |
| the band file, before the loop check | 15 | 0 | 35.7 | 486 | 2 |
| the band file, with the loop check | 15 | 20 | 45.1 | 486 | 2 |
| the band file now | 10 | 10 | 46.6 | 486 | 1 |

The row with the loop check is one `kranpath size designs/npath_gm.toml` into a scratch folder on 2026-12-23, with RBP at 20 um. Its pre-layout loop had 80.5 (ff_cold) to 93.8 degrees (ss_hot), crossing unity at 5.9 to 10.4 MHz. The last row is the build of the sign-off run in `doc/loop.md`, with RBP at 30 um, 5.1 ohm of bleed supply wiring and RAS at 1.1 um. Its first candidate held every check in one round, with 89.7 (ss_cold) to 98.3 degrees (ss_hot) and unity gain at 3.5 to 6.1 MHz, while the sign-off run loaded all eight cores. The tables, the models and the parasitic table are loaded once. The limit is 20 ngspice runs of operating points and 2 minutes on one core. The loop check adds ten short .ac runs for every verified candidate, 30 at most, outside that count.
