"""The N-path LNA article's load check, and the bank models side by side.

Prints the numbers of doc/equations.md: equations (1) and (8) with the
article's values, Z_L,tot of its Figure 4(b) at LTE band 2 with the N-path
filter on and off, and the harmonic-sum bank against the article's RLC form
and the exact resistive bank.
"""

import math
import sys

import numpy as np

from . import equations as eq

R_S_OHM = 50.0
R_SW_OHM = 10.0
R_L_OHM = 0.0
R_N_OHM = 256.7
Q_L = 10.0

# LTE band 2: RX at 1.96 GHz, TX 80 MHz below
RX_HZ = 1.96e9
TX_HZ = 1.88e9

# The article's load inductor (Section III.B, Fig. 6(b)); Figure 4(b) was
# drawn with Q_L = 10 and gives no C_S, so C_S is ours and swept
L_L_H = 9.1e-9
C_S_F = 10e-12
C_S_SWEEP_F = (5e-12, 10e-12, 20e-12)

# A bank alone: the node of the bank check with C_node = 0
BANK_R_D_OHM = 1000.0
BANK_C_B_F = 8e-12
BANK_POINTS_HZ = (1.5e9, 0.4e9)
BANK_R_SW_OHM = (10.0, 40.0)
BLOCKER_HZ = 80e6


def db(value):
    return 20 * math.log10(abs(value))


def load_tank():
    """L_L with the series loss of Q_L at RX, tuned to RX by C_L."""
    r_ls = 2 * math.pi * RX_HZ * L_L_H / Q_L
    c_l = 1 / ((2 * math.pi * RX_HZ) ** 2 * L_L_H)
    return r_ls, c_l


def figure_4b(c_s_f=C_S_F):
    """Z_L,tot at RX and TX with the N-path filter on (9) and off (Z_LC alone)."""
    r_ls, c_l = load_tank()
    c_n = eq.c_n_f(c_s_f)
    l_n = eq.l_n_h(RX_HZ, c_n)
    rows = {}
    for state in ("on", "off"):
        values = {}
        for name, f in (("rx_ohm", RX_HZ), ("tx_ohm", TX_HZ)):
            z_lc = eq.z_lc_ohm(f, L_L_H, c_l, r_ls)
            if state == "on":
                z_n = eq.z_n_ohm(f, R_SW_OHM, R_L_OHM, R_N_OHM, l_n, c_n)
                values[name] = complex(eq.z_l_tot_ohm(z_n, z_lc))
            else:
                values[name] = complex(z_lc)
        values["difference_db"] = db(values["rx_ohm"]) - db(values["tx_ohm"])
        rows[state] = values
    rows["limits"] = {
        "rx_ohm": eq.z_l_tot_ib_ohm(R_SW_OHM, R_L_OHM, R_N_OHM, Q_L, r_ls),
        "tx_ohm": complex(eq.z_l_tot_ob_ohm(TX_HZ, R_SW_OHM, L_L_H, c_l)),
    }
    rows["limits"]["difference_db"] = db(rows["limits"]["rx_ohm"]) - db(rows["limits"]["tx_ohm"])
    return rows


def bank_forms(f_lo_hz, r_sw_ohm, c_c_f=math.inf):
    """|Z| in dB ohm at f_LO and at the blocker from the three forms of one bank."""
    f = np.array([f_lo_hz, f_lo_hz + BLOCKER_HZ])
    forms = {
        "harmonic sum": eq.bank_load_ohm(f, f_lo_hz, BANK_R_D_OHM, r_sw_ohm, BANK_C_B_F, c_c_f=c_c_f),
        "RLC form": eq.rlc_load_ohm(f, f_lo_hz, BANK_R_D_OHM, r_sw_ohm, BANK_C_B_F, c_c_f=c_c_f),
    }
    if math.isinf(c_c_f):
        forms["exact"] = eq.resistive_bank_ohm(f, f_lo_hz, BANK_R_D_OHM, r_sw_ohm, BANK_C_B_F)
    return {name: [db(value) for value in z] for name, z in forms.items()}


def report():
    lines = []
    r_n = eq.r_n_ohm(R_SW_OHM, R_S_OHM, R_L_OHM)
    ratio = eq.z_n_ib_over_ob(R_SW_OHM, R_L_OHM, R_N_OHM)
    lines += [
        f"Equation (1), R_S {R_S_OHM:g}, R_SW {R_SW_OHM:g}, R_L {R_L_OHM:g} ohm: R_N = {r_n:.2f} ohm",
        f"Equation (8), R_N {R_N_OHM:g}, R_SW {R_SW_OHM:g}, R_L {R_L_OHM:g} ohm: "
        f"{ratio:.3f} ({20 * math.log10(ratio):.2f} dB)",
        "",
    ]

    r_ls, c_l = load_tank()
    lines += [
        f"Figure 4(b): L_L {L_L_H * 1e9:g} nH, Q_L {Q_L:g} (R_LS {r_ls:.2f} ohm), C_L {c_l * 1e12:.3f} pF, "
        f"RX {RX_HZ / 1e9:g} GHz, TX {TX_HZ / 1e9:g} GHz",
        "",
        "| C_S | N-path filter | abs(Z_L,tot) at RX | abs(Z_L,tot) at TX | RX over TX |",
        "|---|---|---|---|---|",
    ]
    for c_s in C_S_SWEEP_F:
        rows = figure_4b(c_s)
        for state in ("on", "off"):
            row = rows[state]
            lines.append(f"| {c_s * 1e12:g} pF | {state} | {abs(row['rx_ohm']):.1f} ohm | {abs(row['tx_ohm']):.1f} ohm "
                         f"| {row['difference_db']:.2f} dB |")
    limits = figure_4b()["limits"]
    lines += [
        f"| any | on, (10) and (11) | {abs(limits['rx_ohm']):.1f} ohm | {abs(limits['tx_ohm']):.1f} ohm "
        f"| {limits['difference_db']:.2f} dB |",
        "",
        f"One bank, R_D {BANK_R_D_OHM:g} ohm, C_B {BANK_C_B_F * 1e12:g} pF, C_node 0, abs(Z) in dB ohm",
        "",
        "| f_LO | R_SW | C_C | Form | At f_LO | At + 80 MHz | Against the harmonic sum |",
        "|---|---|---|---|---|---|---|",
    ]
    for f_lo in BANK_POINTS_HZ:
        for r_sw in BANK_R_SW_OHM:
            for c_c in (math.inf, 4e-12):
                forms = bank_forms(f_lo, r_sw, c_c)
                reference = forms["harmonic sum"]
                for name, values in forms.items():
                    apart = "" if name == "harmonic sum" else \
                        f"{values[0] - reference[0]:+.3f} / {values[1] - reference[1]:+.3f} dB"
                    c_c_text = "none" if math.isinf(c_c) else f"{c_c * 1e12:g} pF"
                    lines.append(f"| {f_lo / 1e9:g} GHz | {r_sw:g} ohm | {c_c_text} | {name} | {values[0]:.2f} "
                                 f"| {values[1]:.2f} | {apart} |")
    return "\n".join(lines)


def main(argv=None):
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
