# Starting point of npath_gm

The sizes in `designs/npath_gm.toml` are starting values. No sizing flow has run yet, so they were worked out by hand from the first-order design of the plan and then moved with three tools: the harmonic-sum model of one bank (a small LPTV solver of the output node, C_C, the bank node and four switched paths), operating points at the five corners (`python3 -m kranpath.opcheck`), and schematic twotone runs (`signoff sim signoff/npath_gm.toml twotone --schematic`). This note records the steps, so that the sizing flow can be held against them.

## From the plan to the first simulation

The plan's point was 1.5 mA per side with 60% of it bled, R_D near 750 ohm, C_B near 7 pF to ground and switches near 16 um. Three things moved it.

The path capacitors now float between the same-phase nodes of the two banks (second review of the plan, case 2). A floating 7.8 pF cap acts as 15.6 pF per side for a differential signal, so the same plate area gives four times the grounded capacitance, and selectivity is limited by the switch resistance and C_C instead of the leftover tank. A small grounded part (0.6 pF per node) keeps some common-mode filtering.

The gain at 1.5 GHz fell short. With the plain bleed the first schematic run gave 13.0 dB at tt, because the output node carries about 160 fF (bench load, cascode drain, bleed drain) against roughly 1.6 mS of load conductance. We made the bleed a current-reuse device: its gate is AC-coupled to the same input as M1 (C_P) and DC-biased through R_BP. Its transconductance adds to that of M1 at no extra current, which gave +3.2 dB, and a larger R_D (1.5 kohm) gave another +0.9 dB.

A larger R_D with most of the current bled makes the output common mode sensitive to any error between the NMOS and PMOS currents. Across the corners it moved by 130 mV open loop, which pushed M1 into triode at ss_hot. The bleed master is therefore driven by a small common-mode loop: two 30 kohm rhigh resistors sense the output common mode, an NMOS pair compares it with 0.66 VDD from an rhigh divider, and the pair steers the current of the bleed master MA3. When the outputs sit low the full steering current goes to MA3, so the loop has no stable low state.

## Headroom at 1.08 V

At ss_hot every device of the stack and the cascode-bias source has to keep 50 mV above V_Dsat. The sum of V_Dsat(M1), V_GS(M3) and V_Dsat of the PMOS that feeds the cascode bias left almost nothing at 1.08 V with M3 at 100 um. M1 went to 360 um (V_Dsat 0.15 V and more transconductance) and M3 to 120 um (lower V_GS). M1 is biased from a diode replica (MR1, one 18 um finger against the twenty of M1), and the cascode gate from a diode replica of M3 (MC, one 20 um finger) over an rppd resistor (RC).

The replicas must have the finger width of the device they copy. The threshold of sg13_lv_nmos in the kit's PSP model moves by about 45 mV between 5 um and 30 um fingers, and when the layout went from 5 um to 18 um fingers in the input pair, a 5 um replica set the pair current 25% high. The same happened in the bias rows, so every mirror there now has the finger width of its master.

The bleed master MA3 first had an NMOS sink under its gate. At ss_hot that NMOS had only 20 mV left, so it was replaced by an rhigh resistor (RAS), which needs no headroom of its own. MB5 is a separate PMOS that feeds the NMOS bias diode (vbn), so that MB4 only carries the reference.

The reference current of a constant-gm cell with an rppd R_B moved -19% at ss_cold and +22% at ss_hot. R_B is now split between rppd and rsil, whose temperature coefficients (+170 and +3100 ppm/K) pull the drift in; the reference then stays within 15% of tt at every corner.

With these changes `python3 -m kranpath.opcheck designs/npath_gm.toml` shows at least 80 mV above V_Dsat for every transistor at every corner, apart from the start-up devices and the bank switches.

## Schematic figures of the starting point

From `signoff sim signoff/npath_gm.toml twotone --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at flo=0.7e9,1.5e9 --samples 0`:

| Corner | gain_db 0.7 GHz | gain_db 1.5 GHz | sel_db 0.7 GHz | sel_db 1.5 GHz | idd_ma |
|---|---|---|---|---|---|
| tt | 19.76 | 17.36 | 15.15 | 14.57 | 3.59 |
| ss_hot | 19.20 | 16.99 | 13.19 | 12.58 | 4.04 |
| ss_cold | 19.84 | 17.30 | 14.57 | 13.87 | 2.99 |
| ff_cold | 20.20 | 17.79 | 16.22 | 15.73 | 3.34 |
| ff_hot | 19.06 | 16.80 | 14.67 | 13.81 | 3.59 |

Selectivity at ss_hot and 1.5 GHz has only 0.6 dB of margin before extraction. The figures after extraction are in the sign-off report.

## Grounded against floating path capacitors

One schematic twotone run each at 1.5 GHz on an earlier point of the same design (the trial netlist before M1 and M3 were widened). Per phase, the grounded variant has two 51 um caps to ground (5,200 um2 of plate) and the floating one a 72 um cap between the banks plus two 20 um caps to ground (6,000 um2):

| Corner | Path capacitors | gain_db | sel_db |
|---|---|---|---|
| tt | grounded | 17.55 | 8.85 |
| tt | floating | 17.36 | 14.61 |
| ss_hot | grounded | 17.16 | 7.54 |
| ss_hot | floating | 17.01 | 12.39 |
