# Layout of npath_gm

The block is drawn by `kranpath build` from the sizing record. KLayout places every SG13_dev PCell once (`kranpath/layout/pcells.py`, run as `klayout -zz -r`), and gdstk turns them into modules with strapped gates, source and drain rails and body ties (`modules.py`), places the modules and wires them (`floorplan.py`), and writes the GDS and the LEF abstract. Nothing is drawn by hand, so a new record gives a new layout.

## Floorplan

The path capacitors float between the same-phase nodes of the two banks, so the banks cannot sit on opposite sides of the core as they would with grounded capacitors. The four path capacitors sit in the corners of two rows, the coupling capacitors below them beside the gm core, and the eight switches in one row in the middle column, where every switch is about the same distance from its capacitor.

| Row | Left column | Centre column | Right column |
|---|---|---|---|
| top | CF0 | grounded path capacitors CG (3 by 3, centre free for the LO lines) | CF1 |
| banks | CF2 | the eight switches with R_X over the current-reuse capacitors CPP and CPN | CF3 |
| core | CCP | input pair between M3 and M4, then the bleeds with R_D, R_S and R_BP | CCN |
| bottom | CINP | resistors, NMOS bias row, PMOS mirror row, steering pair, vcas decoupling | CINN |

The N half is the mirror image of the P half about the centre line wherever the circuit has two halves. In the switch row the mirror image of S0P is S1N and that of S2P is S3N, because each switch must sit on the side of the path capacitor it reaches through a TopMetal1 trunk. The input pair is one interdigitated row (ABBA in finger pairs, dummies at both ends), the bleeds another (ABBA). A ptap guard ring encloses the core and another one the switch row.

Fingers are long (18 um in the input pair, 20 um in the cascodes and bleeds), with a body tie above and below each row to keep within the latch-up rules. Every replica that sets a current or a bias level (MR1 for M1, MC for M3) has the same finger width as the device it copies, because the threshold of sg13_lv_nmos moves by about 45 mV between 5 um and 30 um fingers.

## Wiring

Low-frequency nets keep one scheme: module ports are Metal2 rails, verticals run on Metal3 and trunks on Metal4. Between rows each net has its own trunk and every vertical its own column, and the build stops if two columns of different nets come closer than 0.6 um.

The nets that carry the bank current are drawn differently, because Magic extracts 9 ohm for every Via2 to Via4 cut and a 16 um switch has only about 35 ohm. In the first layout, built with the scheme above, each bank node had 65 to 80 ohm of wiring between its switch and its path capacitor, and selectivity fell from 14 dB to 6 dB. The bank path now runs on the thick metals:

| Path | Drawn as | Extracted, one switch |
|---|---|---|
| C_C top plate to the switch sources | TopMetal1 strap and 6 um column in the side channel, a Metal4 to TopMetal1 bus under the switches, a Metal3 exit from each source rail | 3.9 ohm |
| switch drain to a path capacitor plate | drain rail widened to 3.9 um, full via stack to TopMetal1, a 3 um TopMetal1 vertical and a 4 um TopMetal1 trunk to the plate | 4.1 ohm |
| switch drain to a path capacitor tab | as above down to the vertical, then a 4 um Metal5 trunk that continues the tab | 5.4 to 5.6 ohm |

The trunks lie in the 16 um gap between the two capacitor rows: two TopMetal1 levels for the plates and four Metal5 levels for the tabs. Most of what remains sits inside the switch itself (one Via1 column and one Metal1 stripe per drain). The grounded path capacitors carry about 4% of the path current at 80 MHz, so they are reached on thin Metal4 and Metal3 under the upper capacitors.

The output of each side is the bottom plate of its coupling capacitor, and the top plate faces the bank. The supplies come up from the bottom edge on 3 um Metal3 columns to 2 um Metal4 trunks under the input pair (VSS) and over the bleeds (VDD). The source of the input bias diode MR1 is taken from the core ground under the input pair, not from the bias row, because the core current drops about 8 mV on the way down and M1 would lose that much of V_GS.

## Pins

| Pin | Layer | Where |
|---|---|---|
| INP, INN | Metal5 | bottom plates of the input capacitors, bottom edge |
| OUTP, OUTN | Metal5 | bottom-plate tabs of the coupling capacitors, which are the output nodes |
| LO0 to LO3 | Metal3 | top edge, on the centre line (LO2, LO0, LO1, LO3 from the left) |
| VDD, VSS | Metal3 | bottom edge, on the supply columns |

## Views and checks

`build/npath_gm/npath_gm.gds` is never committed. `lef/npath_gm.lef` is committed and must equal the one just built (`make lef` copies it). DRC, LVS, extraction and the LEF check are those of `signoff run signoff/npath_gm.toml`.
