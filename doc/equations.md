# Equations and the bank model

The sizing flow predicts gain and selectivity from the equations of the N-path LNA article ("Blocker-Tolerant Broadband CMOS Low-Noise Amplifier Employing N-Path Filter-Based Load", Sections II, III.A and III.B) and from a harmonic-sum model of one bank. Both live in `kranpath/equations.py`, one function per equation with the units in the argument names. This note gives the numbers that hold them against the article and against ngspice. Every figure below was made on 2026-12-22 on this machine by the command named with it.

## The article's load check

Equation (1) with R_S = 50 ohm, R_SW = 10 ohm and R_L = 0 gives R_N = 256.74 ohm, the article's 256.7 ohm. Equation (8) with R_N = 256.7 ohm, R_SW = 10 ohm and R_L = 0 gives an in-band to out-of-band impedance ratio of 13.835 (22.82 dB), the article's 13.8 (22.8 dB). `tests/test_equations.py` holds both, tight enough that a factor of 2 in (1) or the inverse ratio of (8) fails.

The article draws Z_L,tot of its Figure 4(b) with R_N = 256.7 ohm, R_SW = 10 ohm, R_L = 0 and Q_L = 10, but gives neither the load inductor of that figure nor the N-path capacitor C_S. We take the inductor of its Section III.B (9.1 nH), give it the series loss of Q_L = 10 at 1.96 GHz (11.21 ohm), tune it to 1.96 GHz with C_L = 0.725 pF, and sweep C_S. At LTE band 2 (RX 1.96 GHz, TX 80 MHz below), `make loadcheck` (`python -m kranpath.loadcheck`) gives:

| C_S | N-path filter | abs(Z_L,tot) at RX | abs(Z_L,tot) at TX | RX over TX |
|---|---|---|---|---|
| 5 pF | on | 222.3 ohm | 76.8 ohm | 9.23 dB |
| 10 pF | on | 222.3 ohm | 44.3 ohm | 14.02 dB |
| 20 pF | on | 222.3 ohm | 28.2 ohm | 17.94 dB |
| any | off | 1126.3 ohm | 865.4 ohm | 2.29 dB |
| any | on, limits (10) and (11) | 221.9 ohm | 20.0 ohm | 20.90 dB |

With the filter off only the LC tank is left, and 80 MHz off its centre it has fallen by 2.3 dB. With the filter on, the in-band value is (2 R_SW + R_N) in parallel with Q_L^2 R_LS, as (10) says, and the TX value depends on how much of the N-path tank is left 80 MHz away, which is set by C_S. The far out-of-band limit of (11), 2 R_SW, is what the article's 22.8 dB assumes. The difference between filter on and off, 7 to 16 dB over this range of C_S, is the article's point.

## The harmonic-sum bank

The article's model treats a bank as R_SW in series with a parallel R_N, L_N, C_N tank. It has no place for the capacitance on the node that the bank hangs from, and at 1.5 GHz that capacitance costs more than any resistor on the node. `equations.bank_load_ohm` solves one single-ended four-phase bank on a node with R_D and C_out, hung through a series C_C, with C_bank on the bank side of C_C and R_X biasing it.

The model takes exactly one switch on at any time, so R_SW is always in series with the capacitors, and takes the capacitor voltages as a slow envelope at f - f_LO. The switch side of R_SW then carries a staircase whose components lie at k f_LO + (f - f_LO) for every k = 1 (mod 4), with weights G_k = 4 sin(pi k / 4) / (pi k). Each component drives the linear network (R_SW, C_bank, R_X, C_C, C_out, R_D) at its own frequency, and the currents it draws, weighted by G_k again, are the charge that the capacitors take each period. Solving that balance for the envelope gives the node voltage at f. Components far up see only R_SW, and the weights' squares sum to one, which closes the sum after 4001 harmonics. A capacitance on the node is thereby a loss: its charge is dumped into the next capacitor every quarter period through R_SW. With no node capacitance and no C_C the model reduces exactly to the article's R_N at f_LO (test `test_harmonic_sum_is_the_articles_r_n_in_band`), and the design review's case O1 (1.5 GHz, R_D 1 kohm, C_B 3 pF, 145 fF on the node) gives 407 ohm against 544 ohm from the RLC form with the node as a plain capacitor.

### Against the article's form and an exact solution

With no capacitance on the node, `make loadcheck` also prints the harmonic sum beside the article's RLC form and beside an exact solution. The exact one (`equations.resistive_bank_ohm`) holds only when everything ahead of the switches is resistive. Each capacitor then charges through R_D + R_SW in its own phase and holds otherwise, which has a closed form, ripple included. R_D = 1 kohm and C_B = 8 pF, abs(Z) in dB ohm:

| f_LO | R_SW | C_C | Harmonic sum, f_LO / + 80 MHz | RLC form, apart | Exact, apart |
|---|---|---|---|---|---|
| 1.5 GHz | 10 ohm | none | 58.20 / 34.13 | 0.000 / +0.214 dB | 0.000 / +0.536 dB |
| 1.5 GHz | 40 ohm | none | 58.25 / 35.86 | 0.000 / +0.138 dB | 0.000 / +0.339 dB |
| 1.5 GHz | 10 ohm | 4 pF | 58.20 / 37.54 | 0.000 / +0.145 dB | |
| 0.4 GHz | 10 ohm | none | 58.20 / 34.13 | 0.000 / +0.726 dB | 0.000 / +1.472 dB |
| 0.4 GHz | 40 ohm | none | 58.25 / 35.86 | 0.000 / +0.479 dB | 0.000 / +0.966 dB |
| 0.4 GHz | 10 ohm | 4 pF | 58.20 / 42.36 | 0.000 / +0.286 dB | |

At f_LO the three agree to the third decimal. At + 80 MHz the RLC form lies 0.12 to 0.73 dB above the harmonic sum, so the 0.1 dB asked of this comparison is missed there (a listed miss, `test_harmonic_sum_against_rlc_at_the_blocker`). The RLC tank detunes as f/f_LO - f_LO/f and the envelope as 2 (f - f_LO) / f_LO, and the two part as the offset grows against f_LO. Neither is the exact value. Both leave out the ripple that each capacitor takes during its own phase, which matters out of band, where the held value is small and the ripple is not. The harmonic sum reads the blocker 0.3 to 0.5 dB low at 1.5 GHz and 1.0 to 1.5 dB low at 0.4 GHz, so it overstates selectivity there. The in-band tones (-5, +2.5 and +7.5 MHz) agree with the exact value within 0.06 dB at 1.5 GHz and 0.21 dB at 0.4 GHz.

### The switched bank

`equations.bank_load_switched_ohm` solves the same node and bank exactly as a switched linear network. Between switching instants the node voltages obey C dv/dt = -G v + i with one conductance matrix per interval (phase k on, or a gap with every switch off), each interval has a closed-form solution from the eigenvectors of C^-1 G, and the period is closed with v(T) = exp(j w T) v(0). It keeps the capacitors' ripple and can leave gaps between the phases, which the harmonic sum cannot, at the cost of an eigenvalue problem per interval instead of a sum. With the node capacitance near zero it equals the exact resistive bank to 0.01 dB (`test_switched_bank_is_the_exact_resistive_bank`). Against ngspice transients of the bank of the next section with ideal switches (an S element of 37.76 ohm, ideal capacitors, the pulse LO) it read -4.827 / -17.531 dB at 0.4 GHz and -9.390 / -22.424 dB at 1.5 GHz for gain and blocker, where the transients read -4.827 / -17.532 and -9.393 / -22.424 dB (scratch decks of this study, not kept). The harmonic sum stays the model of the plan, because it shows where the loss comes from; the switched form is the reference it is held to.

### Against a transient of one bank

`make bankcheck` (`python -m kranpath.bankcheck build/bankcheck --jobs 3`) runs a bank alone in batch ngspice at tt: a 1 kohm resistor source with the twotone bench's three in-band tones and its blocker, 150 fF on the node, a 4.000 pF cap_cmim as C_C, 20 kohm to ground on the bank side, four sg13_lv_nmos switches (L = 0.13 um, two fingers, drain at the bank node) and four 8.000 pF cap_cmim to ground. Two copies are driven by opposite tones from the same LO, and half their difference is measured. That drops the LO feedthrough, which is tens of millivolts on a single-ended node, and without it the wide switches failed the settling check. The run takes 1.1 us (600 ns settle, 400 ns window, the 100 ns lookback of the settling check), and gain is the quadratic fit of the in-band tones at f_LO as in the twotone bench. The models are given R_SW = 1/g_ds of the switch that is on and C_bank = C_dd + C_gdol + C_jd of all four switches, from an operating point of the same netlist with phase 0 held on, and are read the same way as the transient, at the tones and through the same fit. The 28 transients took 14 to 31 CPU s each, 547 CPU s in all, and the whole command 3 min 23 s on three cores.

Two LOs are used. `pulse` is the plan's ideal LO (20 ps edges, 50% crossings a quarter period apart), which is what the harmonic sum assumes. `bench` is the twotone bench's raised-cosine LO, whose phases leave a gap of 2.8% of the period between 50% crossings. The switched model is given that gap. The figures are |v(out)/v(source)| = |Z_L| / R_D in dB, and the last column is the harmonic sum's own value at f_LO without the fit:

| LO | f_LO | Switch | R_SW | C_bank | Gain: transient / harmonic sum / switched | Blocker: transient / harmonic sum / switched | Selectivity: transient / harmonic sum / switched | Harmonic sum at f_LO | CPU |
|---|---|---|---|---|---|---|---|---|---|
| pulse | 1.5 GHz | 4 um | 165.2 ohm | 13.6 fF | -7.13 / -7.27 / -7.28 dB | -16.81 / -17.04 / -17.02 dB | 9.68 / 9.77 / 9.75 dB | -7.17 dB | 19 s |
| pulse | 1.5 GHz | 8 um | 78.8 ohm | 27.1 fF | -8.05 / -8.23 / -8.23 dB | -20.49 / -20.69 / -20.59 dB | 12.43 / 12.46 / 12.36 dB | -8.18 dB | 23 s |
| pulse | 1.5 GHz | 12 um | 51.2 ohm | 40.5 fF | -8.69 / -8.88 / -8.88 dB | -21.83 / -22.02 / -21.86 dB | 13.14 / 13.15 / 12.99 dB | -8.84 dB | 23 s |
| pulse | 1.5 GHz | 16 um | 37.8 ohm | 54.0 fF | -9.21 / -9.39 / -9.39 dB | -22.43 / -22.62 / -22.42 dB | 13.21 / 13.23 / 13.03 dB | -9.36 dB | 25 s |
| pulse | 1.5 GHz | 24 um | 24.6 ohm | 80.9 fF | -10.09 / -10.24 / -10.24 dB | -22.92 / -23.13 / -22.90 dB | 12.83 / 12.89 / 12.66 dB | -10.22 dB | 24 s |
| pulse | 1.5 GHz | 32 um | 18.2 ohm | 107.9 fF | -10.84 / -10.96 / -10.96 dB | -23.14 / -23.35 / -23.11 dB | 12.30 / 12.39 / 12.15 dB | -10.94 dB | 26 s |
| pulse | 1.5 GHz | 48 um | 11.9 ohm | 161.7 fF | -12.15 / -12.18 / -12.18 dB | -23.38 / -23.59 / -23.33 dB | 11.23 / 11.41 / 11.16 dB | -12.17 dB | 31 s |
| pulse | 0.4 GHz | 4 um | 165.2 ohm | 13.6 fF | -3.92 / -3.95 / -3.98 dB | -15.02 / -15.25 / -15.06 dB | 11.10 / 11.30 / 11.08 dB | -3.44 dB | 16 s |
| pulse | 0.4 GHz | 8 um | 78.8 ohm | 27.1 fF | -4.32 / -4.37 / -4.39 dB | -16.95 / -17.35 / -16.96 dB | 12.63 / 12.98 / 12.57 dB | -3.95 dB | 24 s |
| pulse | 0.4 GHz | 12 um | 51.2 ohm | 40.5 fF | -4.57 / -4.62 / -4.64 dB | -17.39 / -17.86 / -17.39 dB | 12.83 / 13.24 / 12.76 dB | -4.24 dB | 15 s |
| pulse | 0.4 GHz | 16 um | 37.8 ohm | 54.0 fF | -4.76 / -4.82 / -4.83 dB | -17.54 / -18.03 / -17.53 dB | 12.77 / 13.21 / 12.70 dB | -4.46 dB | 18 s |
| pulse | 0.4 GHz | 24 um | 24.6 ohm | 80.9 fF | -5.10 / -5.15 / -5.14 dB | -17.63 / -18.14 / -17.61 dB | 12.53 / 12.99 / 12.47 dB | -4.82 dB | 15 s |
| pulse | 0.4 GHz | 32 um | 18.2 ohm | 107.9 fF | -5.39 / -5.44 / -5.42 dB | -17.66 / -18.17 / -17.64 dB | 12.27 / 12.73 / 12.22 dB | -5.14 dB | 14 s |
| pulse | 0.4 GHz | 48 um | 11.9 ohm | 161.7 fF | -5.95 / -5.97 / -5.93 dB | -17.69 / -18.20 / -17.66 dB | 11.74 / 12.23 / 11.73 dB | -5.72 dB | 15 s |
| bench | 1.5 GHz | 4 um | 165.2 ohm | 13.6 fF | -6.73 / -7.27 / -6.89 dB | -15.90 / -17.04 / -16.33 dB | 9.17 / 9.77 / 9.44 dB | -7.17 dB | 18 s |
| bench | 1.5 GHz | 8 um | 78.8 ohm | 27.1 fF | -7.49 / -8.23 / -7.75 dB | -19.76 / -20.69 / -20.14 dB | 12.27 / 12.46 / 12.39 dB | -8.18 dB | 18 s |
| bench | 1.5 GHz | 12 um | 51.2 ohm | 40.5 fF | -8.08 / -8.88 / -8.37 dB | -21.36 / -22.02 / -21.61 dB | 13.29 / 13.15 / 13.25 dB | -8.84 dB | 20 s |
| bench | 1.5 GHz | 16 um | 37.8 ohm | 54.0 fF | -8.58 / -9.39 / -8.87 dB | -22.12 / -22.62 / -22.29 dB | 13.54 / 13.23 / 13.41 dB | -9.36 dB | 19 s |
| bench | 1.5 GHz | 24 um | 24.6 ohm | 80.9 fF | -9.15 / -10.24 / -9.72 dB | -22.80 / -23.13 / -22.86 dB | 13.64 / 12.89 / 13.13 dB | -10.22 dB | 23 s |
| bench | 1.5 GHz | 32 um | 18.2 ohm | 107.9 fF | -9.87 / -10.96 / -10.45 dB | -23.09 / -23.35 / -23.10 dB | 13.22 / 12.39 / 12.64 dB | -10.94 dB | 22 s |
| bench | 1.5 GHz | 48 um | 11.9 ohm | 161.7 fF | -10.98 / -12.18 / -11.70 dB | -23.37 / -23.59 / -23.34 dB | 12.39 / 11.41 / 11.64 dB | -12.17 dB | 26 s |
| bench | 0.4 GHz | 4 um | 165.2 ohm | 13.6 fF | -3.21 / -3.95 / -3.39 dB | -13.59 / -15.25 / -14.16 dB | 10.38 / 11.30 / 10.77 dB | -3.44 dB | 14 s |
| bench | 0.4 GHz | 8 um | 78.8 ohm | 27.1 fF | -3.52 / -4.37 / -3.71 dB | -15.97 / -17.35 / -16.36 dB | 12.45 / 12.98 / 12.66 dB | -3.95 dB | 14 s |
| bench | 0.4 GHz | 12 um | 51.2 ohm | 40.5 fF | -3.73 / -4.62 / -3.92 dB | -16.76 / -17.86 / -17.00 dB | 13.03 / 13.24 / 13.08 dB | -4.24 dB | 15 s |
| bench | 0.4 GHz | 16 um | 37.8 ohm | 54.0 fF | -3.90 / -4.82 / -4.09 dB | -17.12 / -18.03 / -17.26 dB | 13.22 / 13.21 / 13.17 dB | -4.46 dB | 16 s |
| bench | 0.4 GHz | 24 um | 24.6 ohm | 80.9 fF | -4.18 / -5.15 / -4.39 dB | -17.42 / -18.14 / -17.47 dB | 13.24 / 12.99 / 13.08 dB | -4.82 dB | 15 s |
| bench | 0.4 GHz | 32 um | 18.2 ohm | 107.9 fF | -4.42 / -5.44 / -4.67 dB | -17.55 / -18.17 / -17.55 dB | 13.13 / 12.73 / 12.88 dB | -5.14 dB | 23 s |
| bench | 0.4 GHz | 48 um | 11.9 ohm | 161.7 fF | -4.86 / -5.97 / -5.18 dB | -17.67 / -18.20 / -17.63 dB | 12.81 / 12.23 / 12.45 dB | -5.72 dB | 16 s |

With the pulse LO the harmonic sum is within 0.25 dB of the transient on gain at both frequencies and on the blocker at 1.5 GHz, and 0.23 to 0.51 dB low on the blocker at 0.4 GHz, which is the ripple error of the section above. The switched model is within 0.21 dB on every figure.

With the bench LO the harmonic sum misses 1 dB at nine points: the blocker at 4 um (1.5 GHz, 1.14 dB) and at 4 to 12 um (0.4 GHz, 1.10 to 1.67 dB), and the gain at 24 to 48 um at 1.5 GHz (1.09 to 1.20 dB) and at 32 and 48 um at 0.4 GHz (1.02 and 1.11 dB). Four times a period, for 2.8% of it each, no switch is on. The node's charge is then not dumped straight into the next capacitor, so the node capacitance costs less in band, and out of band the bank does not shunt the node for 11% of the time, which shows most where R_SW is high. The harmonic sum has no gaps, so for the sign-off bench it is 0.5 to 1.2 dB pessimistic on gain and up to 1.7 dB optimistic on the blocker of narrow switches. These misses are listed (`test_model_against_transient_with_the_bench_lo_narrow_switch` holds one as an expected failure). The switched model with the gap is within 0.72 dB on every figure, and within 0.43 dB but for the gain of 24 to 48 um switches at 1.5 GHz (0.19 and 0.39 dB at 0.4 GHz and 8 um, in `test_switched_model_against_transient_with_the_bench_lo`); what is left is the raised-cosine edges, during which R_SW is higher than at the flat top.

The fit itself reads under the true |Z_L(f_LO)|. The tones sit at -5 to +7.5 MHz, wider than this bank's bandwidth, and with R_D beside the bank and C_C in series 1/|Z_L|^2 is not quadratic in the offset. The harmonic sum's fit lies 0.01 to 0.10 dB under its own value at f_LO at 1.5 GHz and 0.25 to 0.51 dB under it at 0.4 GHz, and the transient follows the fit, not the true value.

### Where selectivity peaks

Selectivity peaks at one switch width because each micrometre adds about 3.4 fF to the bank side (one switch on, three off, from the same operating points) while R_SW falls as 1/W (design review R2). With the pulse LO the transient and both models put the peak at the same width, 16 um at 1.5 GHz (13.21, 13.23 and 13.03 dB) and 12 um at 0.4 GHz (12.83, 13.24 and 12.76 dB). With the bench LO the transient's peak moves to 24 um at both frequencies (13.64 and 13.24 dB) and the switched model's to 16 um, but the peak is flat: at 1.5 GHz 12 to 24 um lie within 0.35 dB of it, and at 0.4 GHz 12 to 32 um within 0.21 dB. The plan's rule, the smallest width within 0.2 dB of the peak, picks 12 um at 1.5 GHz from both models with either LO and from the pulse-LO transient, and 16 um from the bench-LO transient.

## Pre-amplifier input impedance

The pre-amplifier of Section III.A is an inverter with resistive feedback. sg13_lv_nmos M1N and sg13_lv_pmos M1P share the input I and the output A, and an rppd R_F from A back to I biases both gates at the trip point. `kranpath/preamp.py` sizes it from operating points and holds equations (12) and (13) against an .ac run of the same netlist. It is not laid out in this release.

Both devices are 0.13 um long, in fingers of about 5 um. One operating point of eight inverters, each a two-finger 10 um NMOS with a PMOS 1.5 to 3.5 times wider, puts the trip point at VDD/2 (0.600 V at tt) for P/N = 1.958. At a fixed ratio g_m scales with width, so one more operating point gives the widths for g_m,N1 + g_m,P1 = 1/R_S = 20 mS, the match condition under (15). R_F is 300 ohm, a gain of -5 (14 dB) by (15), and its length comes from two rppd of 1 and 4 um in the first operating point. `python -m kranpath.preamp FOLDER --size` gives the sizes that the module keeps:

| Device | Kit cell | W | L | Fingers |
|---|---|---|---|---|
| M1N | sg13_lv_nmos | 41.6 um | 0.13 um | 8 |
| M1P | sg13_lv_pmos | 81.44 um | 0.13 um | 16 |
| R_F | rppd | 2 um | 2.05 um | |

At tt the cell draws 1.076 mA, with g_m,N1 = 10.38 mS, g_m,P1 = 9.68 mS, r_o,N1 = 1799 ohm, r_o,P1 = 1648 ohm and R_F = 299.9 ohm. Note that the rppd's operating-point value r_ac leaves out its two head resistances, which the .ac sees, so R_F is read as r_dc.

In the testbench a 50 ohm port drives I through an ideal 1 uF capacitor, so that R_F alone sets the bias. Z_in = V(I)/I is taken on the amplifier side of that capacitor. The next stage is an ideal 200 fF at A. It stands in for a gm stage input sized to this pre-amplifier and keeps Z_I,FS at 530 ohm or more over the band. The present gm stage's input is heavier (about 0.7 pF in parallel with 1 to 1.4 mS, from a scratch .ac of the schematic at tt), so the two stages will need sizing together.

Every input of the equations comes from the PSP operating point of the same deck. Z_L,A is r_o,N1 || r_o,P1 || 1/(sC_L), as the article defines it (554 ohm at -49.9 deg at 1.1 GHz). C_P,I is the gate capacitance at I. It is made of C_gs + C_gsol + C_gb of both devices (102.1 fF) and C_gd + C_gdol (48.9 fF). We count the gate-drain part two ways. The Miller form multiplies it by 1 - A_V,A, with A_V,A from (14) at each frequency, which gives 317.5 fF at 1.1 GHz. The plain form takes the drain as ground, which gives 151.1 fF. Nothing is fitted to the .ac. `python -m kranpath.preamp FOLDER` gives the following, with the difference taken as equation minus .ac (0.3 s wall):

Miller form:

| f | abs(Z_in) .ac | (12) | (13) | S11 .ac | (12) | (13) | abs(Z_in), (12) apart | (13) apart | S11, (12) apart | (13) apart |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 GHz | 65.8 ohm | 64.7 ohm | 49.3 ohm | -16.49 dB | -17.63 dB | -28.85 dB | -0.15 dB | -2.50 dB | -1.14 dB | -12.36 dB |
| 0.9 GHz | 67.2 ohm | 65.4 ohm | 49.0 ohm | -15.61 dB | -17.17 dB | -26.78 dB | -0.24 dB | -2.74 dB | -1.57 dB | -11.17 dB |
| 1.1 GHz | 69.0 ohm | 66.3 ohm | 48.7 ohm | -14.74 dB | -16.67 dB | -25.16 dB | -0.34 dB | -3.03 dB | -1.93 dB | -10.43 dB |
| 1.3 GHz | 71.0 ohm | 67.4 ohm | 48.3 ohm | -13.92 dB | -16.15 dB | -23.86 dB | -0.46 dB | -3.35 dB | -2.23 dB | -9.94 dB |
| 1.5 GHz | 73.4 ohm | 68.6 ohm | 47.9 ohm | -13.17 dB | -15.63 dB | -22.78 dB | -0.58 dB | -3.70 dB | -2.45 dB | -9.60 dB |

Plain form:

| f | abs(Z_in) .ac | (12) | (13) | S11 .ac | (12) | (13) | abs(Z_in), (12) apart | (13) apart | S11, (12) apart | (13) apart |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.7 GHz | 65.8 ohm | 65.0 ohm | 49.8 ohm | -16.49 dB | -16.97 dB | -35.57 dB | -0.10 dB | -2.42 dB | -0.48 dB | -19.07 dB |
| 0.9 GHz | 67.2 ohm | 66.0 ohm | 49.8 ohm | -15.61 dB | -16.23 dB | -33.40 dB | -0.16 dB | -2.61 dB | -0.62 dB | -17.79 dB |
| 1.1 GHz | 69.0 ohm | 67.2 ohm | 49.8 ohm | -14.74 dB | -15.46 dB | -31.67 dB | -0.22 dB | -2.84 dB | -0.72 dB | -16.93 dB |
| 1.3 GHz | 71.0 ohm | 68.7 ohm | 49.7 ohm | -13.92 dB | -14.70 dB | -30.22 dB | -0.29 dB | -3.10 dB | -0.78 dB | -16.30 dB |
| 1.5 GHz | 73.4 ohm | 70.4 ohm | 49.7 ohm | -13.17 dB | -13.97 dB | -28.98 dB | -0.36 dB | -3.38 dB | -0.80 dB | -15.81 dB |

Equation (12) holds abs(Z_in) within 0.6 dB at every frequency in both forms. S11 near -15 dB moves about 0.4 dB per ohm of Z_in. On S11 the plain form is within 0.8 dB. The Miller form reads 1.1 to 2.5 dB low and misses the 2 dB limit at 1.3 GHz (2.23 dB) and 1.5 GHz (2.45 dB). These two are listed misses, and `test_equation_12_miller_s11_within_the_limit` is an expected failure.

The plain form is not the better physics. Both forms leave out what (12) and (14) have no place for. One part is the drain-side capacitance at A, of which the drain junctions alone are 20.5 fF, and none of it is in Z_L,A as the article defines it. The other is C_dg, through which the input reaches A ahead of g_m. In the plain form these omissions and the missing Miller current partly cancel. A two-node model with every capacitance of the same operating point gives 68.96 ohm at 10.2 deg at 1.1 GHz, against 69.00 ohm at 10.3 deg from the .ac, so the operating-point figures are read correctly and the misses belong to the equations.

Equation (13) misses at every frequency. It is 2.4 to 3.7 dB low on abs(Z_in) and 10 to 19 dB low on S11. Z_L,A is under twice R_F in this band, and the R_F/Z_L,A term that (13) drops lifts the real part of Z_in from 50 to about 65 ohm, which is the article's own warning about R_F approaching Z_L,A. At 1.1 GHz, (14) gives a gain of 3.556 at 162.9 deg (11.02 dB) against 3.436 at 155.8 deg (10.72 dB) from the .ac. The load therefore costs 3 dB of the 14 dB that (15) promises. Worked from (12) and (13) with the same operating-point figures at 1.1 GHz, (13) would come within 2 dB of (12) on abs(Z_in) only for R_F under about 240 ohm at this load, and on S11 only near 100 ohm, a gain of about 1, so for a pre-amplifier with gain (13) is a sketch of the match and (12) is the equation to size with.

With a heavier load the same holds. At 700 fF (`--load-ff 700`) Z_in rises to 80 to 121 ohm and S11 to -10 to -6 dB. (12) stays within 0.9 dB in both forms, and (13) misses by up to 8 dB on abs(Z_in). The match is set at tt only. At ss_hot (`--corner ss_hot`) the same sizes draw 0.36 mA and give 9.2 mS, so Z_in is 122 to 137 ohm and S11 is -7.5 to -6.6 dB. (12) still follows the .ac within 0.7 dB there, and the pre-amplifier will need a bias that holds its g_m over the corners before it is laid out.
