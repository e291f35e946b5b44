# Bias of npath_gm after extraction

## The output common-mode loop

Most of each side's current runs in a PMOS bleed (M5, M6) rather than in R_D, so the output level is set by a loop. RSP and RSN sense the outputs into net cm. The steering pair MA1 (cm) and MA2 (vref, 0.58 VDD from RV1 and RV2) shares the tail MAT. MA1's current runs through the diode MA4 and is mirrored three times by MA5 into vbp, the gate bias of the bleeds. vbp is also loaded by the bleed master MA3, a diode from VDD, and by RAS to VSS. When the outputs rise, MA1 takes more of the tail, MA5 sources more into vbp, MA3 carries less and the bleeds follow it down.

The loop holds the outputs only while MA1 carries part of the tail. We call that part the share. At 0 the bleeds sit at the floor that MA3 and RAS set, at 1 they are off. RAS's current follows VDD and temperature against what the bleeds need, so one length of RAS spreads the share over about half of the window that the sizing flow keeps (0.25 to 0.9), and the flow steps RAS to put that spread in the middle (`doc/sizing.md`). A sink transistor in place of RAS would hold the share together far better, but vbp falls to 0.15 V at ss_hot, where such a sink is 86 mV into triode. That variant was drawn, extracted and dropped.

### Stability

The loop has one pole of its own design: R_BP (30 um of rhigh, about 80 kohm) with C_P and the bleed's gate, near 1 MHz. Before, R_BP was 2 um and the loop crossed unity at 34 MHz at ff_cold, within a decade of the sense node, with 34.3 degrees of margin after extraction. C_P is about 53 ohm at 1.5 GHz, so the signal path does not see the longer R_BP. We weighed taking MA5 back to MA4's size instead. With RAS unchanged that left the loop out of range at three corners on the pre-layout netlist, and it would have given back the authority that holds the share in the window.

### The bleeds' supply

The bleeds carry about 3 mA from VDD, and their source rail sat 18.1 ohm of wiring from the pin, behind single-cut drops from the supply trunk. Their master MA3 sat in the bias row near the pin, so the bleeds lost about 54 mV of V_SG that MA3 did not, and the loop ran out of range at ss_hot. Now MA3 stands beside the bleed row with its source rail on the bleeds' own rail, so master and bleeds see one source voltage. The rail reaches the trunk through one wide Metal3 strap on via arrays, the supply columns from the pins are up to 9 um of Metal3 with Metal5 over them, and the mirror row takes its supply on fat drops. From the VDD pin, `kranpath.parasitics` reads:

| Path from the VDD pin | CI of commit 6a2c7b1 | Now |
|---|---|---|
| M5.s (bleed sources) | 18.1 ohm | 5.11 ohm |
| MB6.s (mirror row) | 21.7 ohm | 3.38 ohm |
| VSS pin to M1.s (core ground) | 5.22 ohm | 2.67 ohm |

The pre-layout netlist puts the bleeds and MA3 behind `[wiring] bleed_vdd` (5.1 ohm, pin VDD to M5.s of this extraction), so the sizing flow and the operating-point checks see the drop that is drawn.

## Figures per corner

The clean-clone CI of commit 7dde6cf on 2026-12-23 (`.ci/run`, 1,600 s on 8 cores), whose record has RAS 1.1 um, R_D 14.5 um and 28 input fingers. Pre-layout figures are the sizing flow's, on the netlist with `[wiring]`. Extracted figures are the cmloop and opmargin benches' and `kranpath.cmshift`'s, on signoff's extracted netlist.

| Corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| share, pre-layout | 0.688 | 0.294 | 0.618 | 0.855 | 0.438 |
| share, extracted (`cm_share`) | 0.664 | 0.287 | 0.576 | 0.832 | 0.438 |
| output common mode, pre-layout (V) | 0.7446 | 0.6056 | 0.6573 | 0.8334 | 0.6316 |
| output common mode, extracted (V) | 0.7404 | 0.6036 | 0.6516 | 0.8284 | 0.6314 |
| shift (mV, limit 20) | -4.3 | -2.0 | -5.7 | -5.0 | -0.2 |
| phase margin, pre-layout (deg) | 91.5 | 98.3 | 89.7 | 91.0 | 92.4 |
| phase margin, extracted (`cm_pm_deg`, deg) | 88.0 | 95.8 | 85.3 | 86.5 | 90.0 |
| unity-gain frequency, extracted (MHz) | 4.96 | 4.33 | 6.62 | 4.07 | 3.71 |
| DC loop gain, extracted (dB) | 18.1 | 12.8 | 18.6 | 20.3 | 17.1 |
| smallest V_DS over V_Dsat, extracted (`op_margin_mv`, mV) | 75.5 (M2) | 53.4 (MB6) | 55.5 (M2) | 94.6 (M2) | 54.1 (M2) |

Every corner crosses unity once, in the worse of the two LO states (LO0 high). In the CI of commit 6a2c7b1 the extracted output sat 34 to 126 mV under the pre-layout netlist's, the share fell to 0.02 at ss_hot, and the loop had no crossing there.

## Headroom after extraction

The bench `opmargin` (`kranpath.opmargin`) runs the operating point of the extracted netlist at every corner and judges V_DS over V_Dsat of every finger as `kranpath.opcheck` judges the schematic's. The least margin at ss_hot is MB6's, the mirror that feeds the cascode bias vcas. vcas is built on the core ground, which the pair's 4 mA lift above the pin, while MB6's source sits on the supply near the pin, so every ohm of either supply path comes off MB6's V_DS. The supply work above took it from 35.3 to 50.4 mV, and RC, the cascode replica's resistor, is 4.35 um (4.4 before), which moves about 3 mV from M1's margin to MB6's. MA1 and MA2 are 32 um (20 before), because their lower V_GS lifts the tail MAT's drain, which had 39 mV at ss_hot before.

## Start-up release

MS3 releases the start-up pull-down MS1 once n1 carries the reference's NMOS current. It used to sense vcas, which follows p1, the node that MS1 itself pulls, and with a test resistor from n1 to VSS the block then stayed half on. `make startupbranch` runs the startup bench with each test resistor of the review at every corner and both ramps, outside CI (`doc/startup.md`).
