# Starting point of npath_gm

This note records the starting sizes, which are now the topology's cells in `kranpath/topology.toml` (the sizing flow of `doc/sizing.md` sizes the core and the banks from them, and attempt 2 changed MA5, RV1 and the loop's target). They were worked out from the first-order design of the plan and then moved with operating points at the five corners (`.venv/bin/python -m kranpath.opcheck designs/npath_gm.toml`) and schematic twotone runs (`signoff sim signoff/npath_gm.toml twotone --schematic`). No figure below rests on the harmonic-sum model of the bank, which came later (`doc/equations.md`). This note records the steps, so that the sizing flow can be held against them.

## From the plan to the first simulation

The plan's point was 1.5 mA per side with 60% of it bled, R_D near 750 ohm, C_B near 7 pF to ground and switches near 16 um. Three things moved it.

The path capacitors now float between the same-phase nodes of the two banks (second review of the plan, case 2). A floating 7.8 pF cap acts as 15.6 pF per side for a differential signal, so the same plate area gives four times the grounded capacitance, and selectivity is limited by the switch resistance and C_C instead of the leftover tank. A small grounded part (0.6 pF per node) keeps some common-mode filtering.

The gain at 1.5 GHz fell short. With the plain bleed the first schematic run gave 13.0 dB at tt, because the output node carries about 160 fF (bench load, cascode drain, bleed drain) against roughly 1.6 mS of load conductance. The bleed became a current-reuse device: its gate is AC-coupled to the same input as M1 (C_P) and DC-biased through R_BP. Its transconductance adds to that of M1 at no extra current, which gave +3.2 dB, and a larger R_D (1.5 kohm) gave another +0.9 dB.

A larger R_D with most of the current bled makes the output common mode sensitive to any error between the NMOS and PMOS currents. Across the corners it moved by 130 mV open loop, which pushed M1 into triode at ss_hot. The bleed master is therefore driven by a small common-mode loop: two 30 kohm rhigh resistors sense the output common mode, an NMOS pair compares it with 0.66 VDD from an rhigh divider, and the pair steers the current of the bleed master MA3. When the outputs sit low, MA1 turns off and vbp falls to the floor that MA3 and RAS set, which turns the bleeds M5 and M6 fully on and pulls the outputs back up, so the loop has no stable low state.

## Headroom at 1.08 V

At ss_hot every device of the stack and the cascode-bias source has to keep 50 mV above V_Dsat. The sum of V_Dsat(M1), V_GS(M3) and V_Dsat of the PMOS that feeds the cascode bias left almost nothing at 1.08 V with M3 at 100 um. M1 went to 360 um (V_Dsat 0.15 V and more transconductance) and M3 to 120 um (lower V_GS). M1 is biased from a diode replica (MR1, one 18 um finger against the twenty of M1), and the cascode gate from a diode replica of M3 (MC, one 20 um finger) over an rppd resistor (RC).

The replicas must have the finger width of the device they copy. The threshold of sg13_lv_nmos in the kit's PSP model moves by about 45 mV between 5 um and 30 um fingers, and when the layout went from 5 um to 18 um fingers in the input pair, a 5 um replica set the pair current 25% high. The same happened in the bias rows, so every mirror there now has the finger width of its master.

The bleed master MA3 first had an NMOS sink under its gate. At ss_hot that NMOS had only 20 mV left, so it was replaced by an rhigh resistor (RAS), which needs no headroom of its own. MB5 is a separate PMOS that feeds the NMOS bias diode (vbn), so that MB4 only carries the reference.

The reference current of a constant-gm cell with an rppd R_B moved -19% at ss_cold and +22% at ss_hot. R_B is now split between rppd and rsil, whose temperature coefficients (+170 and +3100 ppm/K) pull the drift in; the reference then stays within 15% of tt at every corner.

With these changes `.venv/bin/python -m kranpath.opcheck designs/npath_gm.toml` shows at least 80 mV above V_Dsat for every transistor at every corner, apart from the start-up devices and the bank switches.

## Schematic figures of the starting point

`signoff sim signoff/npath_gm.toml twotone --schematic` with the bench of 2026-12-22 (non-overlapping raised-cosine LO, 10 ps cap, KLU, 638 ns), one run per corner and band point with the corner's model sections, temperature and VDD, on eight cores:

| Corner | gain_db 0.7 GHz | gain_db 1.1 GHz | gain_db 1.5 GHz | sel_db 0.7 GHz | sel_db 1.1 GHz | sel_db 1.5 GHz | idd_ma |
|---|---|---|---|---|---|---|---|
| tt | 20.41 | 19.10 | 17.80 | 14.86 | 14.83 | 14.26 | 3.58 |
| ss_hot | 19.94 | 18.73 | 17.52 | 12.97 | 12.87 | 12.34 | 3.98 |
| ss_cold | 20.45 | 19.10 | 17.76 | 14.06 | 13.98 | 13.45 | 3.02 |
| ff_cold | 21.37 | 19.98 | 18.61 | 16.44 | 16.38 | 15.82 | 3.33 |
| ff_hot | 20.02 | 18.71 | 17.39 | 14.60 | 14.32 | 13.60 | 3.53 |

Eight mismatch samples at tt and 1.5 GHz gave gain_db 17.35 to 18.23 and sel_db 14.19 to 14.40. Before extraction every row holds, with 0.34 dB of selectivity margin at ss_hot and 1.5 GHz and 2.39 dB of gain margin at ff_hot and 1.5 GHz. The earlier bench (tanh LO whose phases crossed at VDD/2, steps of at most T/24 and 20 ps, run one after another on one core) read 0.66 to 1.22 dB less gain and between 0.46 dB more and 0.18 dB less selectivity at the same points; its ss_hot row was 19.17, 18.00, 16.86, 13.39, 13.20 and 12.63 dB.

## After extraction

From `.ci/run` on a clean clone of commit 158087b (8 cores, 2026-12-22, 711 s in all), extracted netlist (parasitics "rc"), the same bench:

| Corner | gain_db 0.7 GHz | gain_db 1.1 GHz | gain_db 1.5 GHz | sel_db 0.7 GHz | sel_db 1.1 GHz | sel_db 1.5 GHz | idd_ma |
|---|---|---|---|---|---|---|---|
| tt | 16.98 | 14.47 | 12.22 | 13.49 | 12.49 | 11.36 | 3.14 |
| ss_hot | 16.85 | 14.36 | 12.12 | 12.10 | 10.99 | 9.83 | 3.44 |
| ss_cold | 16.93 | 14.37 | 12.08 | 12.81 | 11.78 | 10.64 | 2.60 |
| ff_cold | 17.80 | 15.18 | 12.85 | 14.72 | 13.68 | 12.51 | 2.95 |
| ff_hot | 16.76 | 14.16 | 11.85 | 13.22 | 11.93 | 10.64 | 3.11 |

Eight mismatch samples at tt and 1.5 GHz gave gain_db 11.65 to 12.36 and sel_db 11.36 to 11.43. The bounding box is 74,271 um2, the start-up time at most 0.66 us (ff_cold, 10 ns ramp), and the gain spread at one band point at most 1.04 dB. With the earlier bench the same CI gave 0.25 to 0.94 dB less gain (13.95 and 11.87 dB at tt, 1.1 and 1.5 GHz) and between 0.46 dB more and 0.12 dB less selectivity (10.25 dB at ss_hot, 1.5 GHz); ff_cold is the one corner where selectivity rose.

The gain rows hold at 0.7 GHz and at ff_cold, 1.1 GHz, and miss at the other 1.1 GHz corners and at 1.5 GHz. Selectivity misses at 1.5 GHz at every corner but ff_cold, and at ss_hot, ss_cold and ff_hot at 1.1 GHz. Extraction takes 3.4 dB of gain at 0.7 GHz and 5.6 dB at 1.5 GHz (tt). The selectivity row misses by most at ss_hot and 1.5 GHz, where extraction takes 2.51 dB (12.34 dB on the schematic, 9.83 dB extracted). What is known of the loss, from runs with the earlier bench:

- The bias current is 12% low (3.14 mA against 3.57 mA at tt; M1 1.33 mA against 1.57 mA in the extracted operating point). The constant-gm reference runs 59 uA instead of 66 uA, because the resistor heads and the wiring of the sb net add resistance in series with R_B (the sb wiring alone extracts to 44 ohm). This part of the loss does not depend on f_LO.
- The output node and the bank side of C_C carry about 50 fF each of plate and wiring capacitance that the schematic lacks. In schematic runs at ss_hot and 1.1 GHz, 50 fF added on OUTP or on the bank side cost 0.6 dB of gain and 0.55 dB of selectivity each. This part grows with f_LO.
- Each bank node has 4 to 6 ohm of wiring between switch and path capacitor, most of it inside the switch. In schematic runs 5 ohm per segment cost 0.45 dB of selectivity at ss_hot and 1.5 GHz.

The layout was then reworked (doc/layout.md, wiring and loss split), and RBS drawn 10 um short to make up for the 140 ohm of heads and wiring in series with R_B. From `.ci/run` on a clean clone of commit d92c0fa (8 cores, 2026-12-23, 915 s in all):

| Corner | gain_db 0.7 GHz | gain_db 1.1 GHz | gain_db 1.5 GHz | sel_db 0.7 GHz | sel_db 1.1 GHz | sel_db 1.5 GHz | idd_ma |
|---|---|---|---|---|---|---|---|
| tt | 18.65 | 16.61 | 14.83 | 13.47 | 12.65 | 11.61 | 3.58 |
| ss_hot | 18.52 | 16.47 | 14.66 | 12.04 | 11.08 | 9.98 | 3.94 |
| ss_cold | 18.47 | 16.38 | 14.55 | 12.79 | 11.92 | 10.87 | 2.91 |
| ff_cold | 19.39 | 17.31 | 15.44 | 14.76 | 13.91 | 12.83 | 3.33 |
| ff_hot | 18.47 | 16.34 | 14.46 | 13.23 | 12.08 | 10.86 | 3.58 |

Eight mismatch samples at tt and 1.5 GHz gave gain_db 14.36 to 15.26 and sel_db 11.62 to 11.69. The gain rows now hold at 0.7 and 1.1 GHz and at ff_cold, 1.5 GHz. At 1.5 GHz the gain misses by 0.17 to 0.54 dB, and the selectivity still misses at 1.5 GHz at every corner but ff_cold and at ss_hot and ss_cold at 1.1 GHz. What extraction still takes is mostly at the switched node (C_C's bottom plate, the switches and the bank's bus) and in the bank paths, which the sizing flow must size against.

## The twotone bench: LO, solver set-up and accuracy

Measured on 2026-12-22 on the extracted netlist of the default band (`build/signoff/npath_gm/netlists/npath_gm.spice`: 134 transistor fingers, 1,481 resistors, 946 capacitors, 1,123 circuit equations) and on the schematic, with the twotone deck of `kranpath.netlist` in a copy whose step cap, options or LO lines were changed for each run. The runs went four to eight at a time on the eight cores of this machine, one ngspice thread each; a run's CPU seconds rise with the load (the same 0.7 GHz run took 126 s in a batch of seven and 210 to 222 s among eighteen), so compare them within one table only.

**LO.** The earlier bench drove the switches with tanh edges that crossed their neighbours at VDD/2. The bench now uses raised-cosine edges (10 to 90% in T/40) with a flat top, and each phase starts to rise only when the one before has fallen to 0.25 VDD (README, bench table). One schematic run each way at ss_hot and 1.5 GHz, 10 ps cap, settle 190 ns, lookback 48 ns:

| LO | gain_db | sel_db | idd_ma | CPU s |
|---|---|---|---|---|
| tanh, adjacent phases cross at VDD/2 | 16.90 | 12.69 | 3.977 | 39 |
| raised cosine, non-overlapping | 17.52 | 12.34 | 3.978 | 48 |

Without the overlap the in-band gain rises by 0.62 dB and the response at the blocker by 0.97 dB, so selectivity falls by 0.35 dB. On the extracted block at tt (600 ns runs, T/64 cap) the same change moved gain_db from 16.29 to 16.93 dB and sel_db from 13.69 to 13.49 dB at 0.7 GHz, and from 11.81 to 12.20 dB and 11.68 to 11.35 dB at 1.5 GHz.

**Step cap and solver.** Extracted block at tt, 600 ns runs (settle 150 ns, lookback 50 ns), raised-cosine LO, KLU unless named:

| f_LO | Set-up | CPU s | Points | Newton iterations | gain_db | sel_db |
|---|---|---|---|---|---|---|
| 0.7 GHz | 2.5 ps | 725 | 240,064 | 565,719 | 16.9838 | 13.4889 |
| 0.7 GHz | 5 ps | 371 | 120,056 | 293,842 | 16.9830 | 13.4892 |
| 0.7 GHz | 10 ps | 209 | 60,113 | 177,287 | 16.9792 | 13.4913 |
| 0.7 GHz | 15 ps | 148 | 40,128 | 125,153 | 16.9726 | 13.4953 |
| 0.7 GHz | 21 ps | 127 | 28,759 | 108,053 | 16.9413 | 13.4927 |
| 0.7 GHz | T/64 (22.3 ps) | 126 | 27,043 | 104,059 | 16.9271 | 13.4899 |
| 0.7 GHz | T/64, default sparse solver | 176 | 26,890 | 73,685 | 16.9252 | 13.4928 |
| 0.7 GHz | T/64, vntol 10 uV | 142 | 27,058 | 105,157 | 16.9273 | 13.4884 |
| 0.7 GHz | T/32 (44.6 ps) | 112 | 15,766 | 86,007 | 16.9288 | 13.4715 |
| 0.7 GHz | T/32, trtol 1 | 246 | 32,823 | 189,323 | 16.9668 | 13.4871 |
| 0.7 GHz | T/32, PULSE trapezoid LO | 268 | 42,511 | 196,000 | 16.8748 | 13.6062 |
| 1.5 GHz | 2.5 ps | 751 | 240,047 | 574,708 | 12.2278 | 11.3652 |
| 1.5 GHz | 10 ps | 195 | 60,238 | 169,217 | 12.2208 | 11.3645 |
| 1.5 GHz | T/64 (10.4 ps) | 191 | 57,651 | 162,580 | 12.2018 | 11.3520 |
| 1.5 GHz | 15 ps | 162 | 41,535 | 140,029 | 12.2199 | 11.3401 |
| 1.5 GHz | T/32 (20.8 ps) | 160 | 32,490 | 137,775 | 12.2187 | 11.2877 |
| 1.5 GHz | T/32, trtol 1 | 377 | 68,396 | 302,257 | 12.2206 | 11.3664 |
| 1.5 GHz | T/24, PULSE trapezoid LO | 374 | 86,471 | 281,039 | 12.1541 | 11.4857 |

The cap binds almost everywhere, so a run costs its number of points times about three Newton iterations of 1.1 to 1.3 ms. A cap that is a whole fraction of the period puts the points at the same LO phase in every period and reads low (T/64: 0.057 dB at 0.7 GHz, 0.026 dB at 1.5 GHz); 10 ps reads within 0.007 dB of 2.5 ps at both ends of the band, 15 ps within 0.025 dB, and from 21 ps on the error grows quickly. The bench uses 10 ps. A trapezoid LO forces a breakpoint at each corner and costs about twice as much; `trtol` 1 costs twice as much for nothing that 10 ps does not give; a looser `vntol` changed nothing. In the `rusage all` breakdown of the 0.7 GHz run with `trtol` 1, the matrix load (device evaluation) took 56% of the time, LU factorisation 37% and the solve 3%.

**KLU and its first guess.** KLU took 26 to 43% less CPU than ngspice's default sparse solver (tt, 0.7 GHz, 10 ps, 638 ns: 261 against 352 CPU s, with 3.7 against 2.4 Newton iterations a point; in a CI run the 23 runs took 8,694 CPU s with the sparse solver against 4,940 with KLU), but from all nodes at 0 V its operating point is not reliable on the extracted netlist. A CI run on a clean clone of commit 281e857, whose extraction names and orders the wiring nodes differently from the earlier runs, hung at ss_cold: KLU reported a singular matrix in the cascode wiring (`c1p`), dynamic and true gmin stepping and source stepping failed, and the transient operating point had not finished after 40 CPU minutes at all three band points. In 2 ns runs of that netlist's decks KLU failed gmin stepping at four of the five corners, also with `rshunt` 1 Tohm or 1 Gohm, `gmin` 0.1 nS or gear integration, while the sparse solver converged at every corner at once. The kit's own start-up file says that KLU does not yet work for every simulation. The build therefore runs one operating point of the schematic at tt in the bench's DC state (LO0 high) and writes the voltage of each of its 29 internal nets into the twotone deck as a `.nodeset`; every net of the schematic is a labelled net of the extraction. With it KLU converged directly at every corner on both extractions, except ss_cold on the first, where it needed source stepping (3.5 s). The start-up bench, whose operating point must be free to find a dead state, gets no guess and uses the sparse solver (15 CPU s for its ten runs).

**Settle and lookback.** The record's `bank_tau_s` is the bound 4 R_D (2 C_F + C_G) = 94.9 ns. The envelope time constants fitted from the tone responses (f_p from the quadratic fit of 1/|A_V|^2) are 21.7 and 29.1 ns on the schematic and 15.3 and 24.2 ns extracted, at 1.5 and 0.7 GHz. In sliding 400 ns windows of an extracted run at 0.7 GHz the tone amplitudes came within 0.003 dB of their final values for windows starting after 160 to 180 ns. The bench settles for 2 bounds (190 ns) and looks back 0.5 (48 ns): tstop is 638 ns instead of 800 ns. At tt the 638 ns runs of the accuracy check below read the same as the 600 ns runs above within 0.0005 dB.

**Accuracy check and CPU budget of the 10 ps bench.** `make accuracy` on the extracted netlist of commit 158087b held the 10 ps bench within 0.007 dB of a 2.5 ps cap at tt (0.7 and 1.5 GHz) and ff_cold (0.7 GHz). In CI on a clean clone of commit 1dd42f4 its 23 twotone runs took 5,758 CPU s, and on the extraction of commit 158087b 4,940 CPU s, against the budget of 2,500 CPU s a band. The next section cuts that cost.

## Cost of the twotone bench

A twotone run costs its Newton iterations, and each iteration costs the same on a given netlist: the tt run at 1.5 GHz of the set-up below took 1.077 ms an iteration when it ran alone on this 8-core machine (145,516 iterations in 156.7 CPU s, 2026-12-23), 54% of it in the evaluation of the devices (134 PSP transistor fingers, 17 r3_cmc resistors, 2,480 linear elements) and 38% in the LU factorisation (1,123 equations, 9,252 non-zeros and 18,034 more from fill-in). CPU seconds move with the load on the machine and iterations do not, so the budget is held in iterations: 2,500 CPU s are 2,320,000 iterations at that cost.

Every lever was measured on the extracted netlist of the default band at tt, eight runs at a time, one ngspice thread each, scratch decks made from the bench's own with one change at a time (not kept). The starting point is the bench of commit 8d5ec26: 10 ps cap, KLU, default tolerances, settle 190 ns, 638 ns a run. The reference is a 2.5 ps cap with the same settle.

| f_LO | Set-up | Newton iterations | Time points (rejected) | gain_db | sel_db |
|---|---|---|---|---|---|
| 1.5 GHz | 2.5 ps reference | 611,961 | 255,253 (22) | 12.2278 | 11.3658 |
| 1.5 GHz | starting point | 180,663 | 64,044 (30) | 12.2216 | 11.3649 |
| 1.5 GHz | abstol 1 nA | 157,126 | 63,980 (0) | 12.2209 | 11.3646 |
| 1.5 GHz | reltol 2e-3 | 169,686 | 63,836 (13) | 12.2197 | 11.3637 |
| 1.5 GHz | gear integration | 232,256 | 70,102 (10,850) | 12.2458 | 11.3303 |
| 1.5 GHz | settle 380 ns | 233,987 | 83,106 (35) | 12.2203 | 11.3657 |
| 1.5 GHz | abstol 1 nA, settle 95 ns | 133,739 | 54,455 (0) | 12.2205 | 11.3623 |
| 1.5 GHz | the same, abstol 10 nA | 131,946 | 54,455 (0) | 12.2205 | 11.3624 |
| 1.5 GHz | the same, vntol 10 uV | 133,240 | 54,455 (0) | 12.2206 | 11.3622 |
| 1.5 GHz | the same, 12.5 ps cap | 125,540 | 44,660 (3,956) | 12.2251 | 11.3721 |
| 1.5 GHz | abstol 1 nA, 20 ps cap | 112,817 | 35,230 (4,671) | 12.2013 | 11.3080 |
| 0.7 GHz | 2.5 ps reference | 602,855 | 255,286 (37) | 16.9843 | 13.4900 |
| 0.7 GHz | starting point | 188,841 | 63,921 (53) | 16.9797 | 13.4924 |
| 0.7 GHz | abstol 1 nA, settle 95 ns, 15 ps cap | 85,871 | 36,209 (0) | 16.9682 | 13.4923 |
| 1.1 GHz | starting point | 177,617 | 63,889 (38) | 14.4729 | 12.4895 |
| 1.1 GHz | abstol 1 nA, settle 95 ns, 13.6 ps cap | 102,499 | 40,099 (1,097) | 14.4671 | 12.4900 |

What each lever bought:

- abstol 1 nA instead of 1 pA: 13% fewer iterations at the same points, figures within 0.001 dB. A tenfold looser abstol, a looser reltol or vntol saved at most 2% more. Even with the LO held still a run takes 2.2 iterations a point (30 ns scratch runs), against the 2 that ngspice needs at least, so little is left to gain from the tolerances.
- A step cap that follows the LO period, T/66.67 and at most 15 ps: 10 ps at 1.5 GHz as before, 13.6 ps at 1.1 GHz, 15 ps at 0.7 GHz, a third fewer points at 0.7 GHz. At 1.5 GHz a coarser cap costs selectivity (20 ps: -0.058 dB), and from 12.5 ps on the truncation error control rejects points, which eats most of the saving. A cap of 20 ps at 0.7 GHz with the LO edges refined by a dummy capacitor whose charge follows the edges read within 0.01 dB of the reference, but at 1.5 GHz the same trick refined the edges to only 13 to 15 ps and left the selectivity 0.065 dB low, so it was dropped.
- Settle: the time constant bound is 94.9 ns; the band file now asks for 1.5 of it (143 ns) instead of 2. One bound (95 ns) read within 0.004 dB at tt, but at ff_cold and 0.7 GHz the tone amplitudes ring for about 150 ns after the tones start, with a period near 1/7.5 MHz, and that run failed the settling check (tone3 moved 0.062 dB in the lookback). Sliding windows of the finer run there put the gain within 0.003 dB of its final value for windows that start after 156 ns; with 1.5 bounds the measured window starts at 191 ns.
- A run saves only the five vectors that the post step reads (`.save`), which cut its memory, not its time.
- Gear integration, a trapezoid LO and trtol 1 each cost more (the earlier table above).

`make accuracy` on the extracted netlist of commit 498b120, 2026-12-23, ten runs at once on eight cores. The finer run has a quarter of the step cap, twice the settle time and ngspice's default tolerances, so it holds every lever at once:

| Corner | f_LO | Figure | Chosen | Finer | Difference |
|---|---|---|---|---|---|
| tt | 0.7 GHz | gain_db | 16.9722 | 16.9837 | -0.0115 |
| tt | 0.7 GHz | sel_db | 13.4952 | 13.4905 | +0.0047 |
| tt | 1.1 GHz | gain_db | 14.4694 | 14.4796 | -0.0102 |
| tt | 1.1 GHz | sel_db | 12.4935 | 12.4882 | +0.0053 |
| tt | 1.5 GHz | gain_db | 12.2210 | 12.2273 | -0.0063 |
| tt | 1.5 GHz | sel_db | 11.3643 | 11.3665 | -0.0022 |
| ff_cold | 0.7 GHz | gain_db | 17.7893 | 17.8034 | -0.0141 |
| ff_cold | 0.7 GHz | sel_db | 14.7244 | 14.7199 | +0.0045 |
| ss_cold | 1.5 GHz | gain_db | 12.0795 | 12.0831 | -0.0037 |
| ss_cold | 1.5 GHz | sel_db | 10.6395 | 10.6458 | -0.0063 |

Every figure lies within the 0.03 dB of the check; the largest difference is the gain at ff_cold and 0.7 GHz (-0.014 dB), where the 15 ps cap binds. The chosen runs took 93,489 to 146,186 Newton iterations (112 to 160 CPU s), the finer ones 471,074 to 724,242 (509 to 766 CPU s).

**First guess at every corner.** With the tt guess alone the extracted block's operating point needed dynamic gmin stepping at ss_cold (180 iterations, 2026-12-23), and ss_cold was the corner that hung on an earlier extraction. The guess of each corner's own operating point, or of the ss corners' mean, converged at every corner in 10 to 12 iterations on the extracted netlist and in 8 to 11 on the schematic. At ss_cold the guesses of tt, ff_cold and ff_hot all needed gmin stepping (180 to 190 iterations), and at ss_hot the ff_cold guess took 95 iterations, so the deck picks the guess of its own corner (README, twotone bench). Nets that join only the kit's resistors get no guess: KLU cannot add the diagonal that a nodeset needs there, and the schematic's deck failed on sb2 until this was mended.

**Pivot tolerance.** Two sign-off runs of the same GDS (commit d92c0fa and 777fb68, whose layouts are equal shape for shape) wrote the extracted netlist with the VDD wiring nodes named and ordered differently. With ngspice's default pivot tolerance for KLU (pivrel 1e-3), the second took 19 times the Newton iterations of the first in an 80 ns run at tt and 0.7 GHz (259,341 against 13,804, 1,133 rejected points against none, 242 against 25 CPU s), and in CI its runs at 0.7 and 1.1 GHz had not finished after 20 to 28 CPU minutes, so that CI run was stopped. With pivrel 0.1 both netlists took 12,822 and 12,824 iterations for the same 80 ns, and 0.5 gave 12,822 and 12,862. Whole 591 ns runs with pivrel 0.1 took 94,545 and 94,546 iterations (99,743 with the default on the first netlist in CI) and read gain_db 18.6448 dB and sel_db 13.4744 and 13.4745 dB, against 18.6450 and 13.4746 dB with the default. The bench and the finer run of `make accuracy` therefore use pivrel 0.1. The singular matrix in the cascode wiring that once stopped KLU's operating point on a reordered extraction (above) may have had the same cause; that was not run again.

**The CI run.** `.ci/run` on a clean clone of commit 498b120 with an empty HOME, alone on this 8-core machine, 2026-12-23: exit 0 in 654 s, SIGNOFF OPEN, every figure within 0.011 dB of the CI run before the change. The cost table it printed (CPU seconds with eight runs at a time):

| Runs | Newton iterations a run | Time points a run (rejected) | Iterations a point | CPU s a run |
|---|---|---|---|---|
| 0.7 GHz, five corners | 93,057 to 94,171 | 39,409 (0) | 2.36 to 2.39 | 98.7 to 103.8 |
| 1.1 GHz, five corners | 107,732 to 117,572 | 43,378 to 44,215 (0 to 2,600) | 2.48 to 2.66 | 115.2 to 129.7 |
| 1.5 GHz, five corners | 144,184 to 156,504 | 59,113 to 59,799 (0 to 2,618) | 2.44 to 2.62 | 154.2 to 165.1 |
| 1.5 GHz, tt, eight mismatch samples | 145,956 to 148,189 | 59,286 to 59,403 (134 to 883) | 2.46 to 2.49 | 154.4 to 163.8 |
| all 23 runs | 2,937,322 in all | 1,186,337 (10,983) in all | 2.48 | 3,183.7 in all |

Every run has 1,123 equations and 2,635 devices, 134 of them transistors, and no operating point needed gmin or source stepping. The band takes 1.27 times the 2,320,000 iterations of the budget (before the change: 5,043 to 7,773 CPU s in CI, and about 4.2 million iterations worked out from the starting-point runs above). The bench's own levers are spent: the largest step error left is 0.014 dB, and the settle cannot shrink without failing ff_cold. To close the rest, an iteration of the extracted netlist has to cost about 21% less, 0.85 ms instead of 1.077 ms. Device evaluation is 54% of it and LU 38%, so about 40 fewer transistor fingers (the 15 dummy fingers among the 134 are simulated too) or a third fewer non-zeros in the matrix would each buy roughly 15%, and the two together what is missing. This estimate assumes that the load time scales with the transistors and the LU time with the non-zeros; it was not measured. On 2 cores the 3,184 CPU s of these runs are about 27 minutes, and the whole CI about 30 (worked out from the CPU seconds, not run on 2 cores).

## Grounded against floating path capacitors

One schematic twotone run each at 1.5 GHz on an earlier point of the same design (the trial netlist before M1 and M3 were widened). Per phase, the grounded variant has two 51 um caps to ground (5,200 um2 of plate) and the floating one a 72 um cap between the banks plus two 20 um caps to ground (6,000 um2):

| Corner | Path capacitors | gain_db | sel_db |
|---|---|---|---|
| tt | grounded | 17.55 | 8.85 |
| tt | floating | 17.36 | 14.61 |
| ss_hot | grounded | 17.16 | 7.54 |
| ss_hot | floating | 17.01 | 12.39 |
