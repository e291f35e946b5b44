"""Equations of the N-path LNA article and the harmonic-sum model of one bank.

Equation numbers are those of "Blocker-Tolerant Broadband CMOS Low-Noise
Amplifier Employing N-Path Filter-Based Load" (Sections II, III.A and III.B).
Impedances are complex where the article's are functions of s, and every
frequency is in hertz.
"""

import math

import numpy as np

PHASES = 4


class EquationError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise EquationError(f"{name} must be a positive finite number, got {value!r}")


def _positive_or_infinite(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and not math.isnan(value) and value > 0):
            raise EquationError(f"{name} must be above 0 (infinite leaves it out), got {value!r}")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise EquationError(f"{name} must be a finite number of at least 0, got {value!r}")


def _phases(n):
    if not (isinstance(n, int) and n >= 2):
        raise EquationError(f"the number of phases must be an integer of at least 2, got {n!r}")


def parallel(*impedances):
    """Impedances in parallel; an infinite one drops out."""
    admittance = sum(0 if np.all(np.isinf(z)) else 1 / np.asarray(z, dtype=complex) for z in impedances)
    return 1 / admittance


def _omega(frequency_hz):
    return 2 * np.pi * np.asarray(frequency_hz, dtype=float)


def _capacitor_ohm(frequency_hz, capacitance_f):
    """1 / (s C); no capacitor at all for C = 0."""
    if np.all(np.asarray(capacitance_f) == 0):
        return np.inf
    return 1 / (1j * _omega(frequency_hz) * capacitance_f)


# Section II: the N-path filter's RLC equivalent

def shunt_factor(n=PHASES):
    """N^2 sin^2(pi/N) / (pi^2 - N^2 sin^2(pi/N)), the factor of (1)."""
    _phases(n)
    folded = n ** 2 * math.sin(math.pi / n) ** 2
    return folded / (math.pi ** 2 - folded)


def r_n_ohm(r_sw_ohm, r_s_ohm, r_l_ohm, n=PHASES):
    """Equation (1)."""
    _not_negative(r_sw_ohm=r_sw_ohm, r_s_ohm=r_s_ohm, r_l_ohm=r_l_ohm)
    return shunt_factor(n) * (r_sw_ohm + r_s_ohm + r_l_ohm)


def c_n_f(c_s_f, n=PHASES):
    """Equation (2)."""
    _phases(n)
    _positive(c_s_f=c_s_f)
    return math.pi ** 2 / (2 * n * math.sin(math.pi / n) ** 2) * c_s_f


def l_n_h(f_lo_hz, c_n_f):
    """Equation (3)."""
    _positive(f_lo_hz=f_lo_hz, c_n_f=c_n_f)
    return 1 / ((2 * math.pi * f_lo_hz) ** 2 * c_n_f)


def tank_ohm(frequency_hz, r_n_ohm, l_n_h, c_n_f):
    """R_N || s L_N || 1/(s C_N)."""
    s = 1j * _omega(frequency_hz)
    return 1 / (1 / r_n_ohm + 1 / (s * l_n_h) + s * c_n_f)


def h_n(frequency_hz, r_sw_ohm, r_l_ohm, r_n_ohm, l_n_h, c_n_f):
    """Equation (4), V_B / V_A of the series filter."""
    return r_l_ohm / z_n_ohm(frequency_hz, r_sw_ohm, r_l_ohm, r_n_ohm, l_n_h, c_n_f)


def z_n_ohm(frequency_hz, r_sw_ohm, r_l_ohm, r_n_ohm, l_n_h, c_n_f):
    """Equation (5)."""
    return 2 * r_sw_ohm + r_l_ohm + tank_ohm(frequency_hz, r_n_ohm, l_n_h, c_n_f)


def h_n_ob_over_ib(r_sw_ohm, r_l_ohm, r_n_ohm):
    """Equations (6) and (7), far out of band over in band."""
    _not_negative(r_sw_ohm=r_sw_ohm, r_l_ohm=r_l_ohm, r_n_ohm=r_n_ohm)
    return (2 * r_sw_ohm + r_l_ohm) / (2 * r_sw_ohm + r_l_ohm + r_n_ohm)


def z_n_ib_over_ob(r_sw_ohm, r_l_ohm, r_n_ohm):
    """Equation (8), in-band over far out-of-band input impedance."""
    _not_negative(r_sw_ohm=r_sw_ohm, r_l_ohm=r_l_ohm, r_n_ohm=r_n_ohm)
    if 2 * r_sw_ohm + r_l_ohm == 0:
        raise EquationError("equation (8) needs R_SW or R_L above 0")
    return 1 + r_n_ohm / (2 * r_sw_ohm + r_l_ohm)


def z_lc_ohm(frequency_hz, l_l_h, c_l_f, r_ls_ohm):
    """Load tank of Figure 4(a): L_L with its series loss R_LS, parallel to C_L."""
    s = 1j * _omega(frequency_hz)
    return parallel(r_ls_ohm + s * l_l_h, 1 / (s * c_l_f))


def z_l_tot_ohm(z_n_ohm, z_lc_ohm):
    """Equation (9)."""
    return parallel(z_n_ohm, z_lc_ohm)


def z_l_tot_ib_ohm(r_sw_ohm, r_l_ohm, r_n_ohm, q_l, r_ls_ohm):
    """Equation (10)."""
    return parallel(2 * r_sw_ohm + r_l_ohm + r_n_ohm, q_l ** 2 * r_ls_ohm).real


def z_l_tot_ob_ohm(f_ob_hz, r_sw_ohm, l_l_h, c_l_f):
    """Equation (11), before its far out-of-band limit of 0."""
    w = _omega(f_ob_hz)
    return parallel(2 * r_sw_ohm, 1j * w * l_l_h / (1 - w ** 2 * l_l_h * c_l_f))


# Section III.A: the pre-amplifier

def z_i_ohm(frequency_hz, gm_n_s, gm_p_s, r_f_ohm, z_l_a_ohm, c_p_i_f):
    """Equation (12)."""
    z_l_a = np.asarray(z_l_a_ohm, dtype=complex)
    core = (1 + r_f_ohm / z_l_a) / ((gm_n_s + gm_p_s) + 1 / z_l_a)
    return parallel(core, _capacitor_ohm(frequency_hz, c_p_i_f))


def z_i_large_load_ohm(frequency_hz, gm_n_s, gm_p_s, c_p_i_f):
    """Equation (13), Z_L,A much larger than R_F."""
    return parallel(1 / (gm_n_s + gm_p_s), _capacitor_ohm(frequency_hz, c_p_i_f))


def a_v_a(gm_n_s, gm_p_s, r_f_ohm, z_l_a_ohm):
    """Equation (14)."""
    return (1 - r_f_ohm * (gm_n_s + gm_p_s)) / (1 + r_f_ohm / np.asarray(z_l_a_ohm, dtype=complex))


def a_v_a_matched(r_f_ohm, r_s_ohm):
    """Equation (15), g_m,N1 + g_m,P1 = 1/R_S."""
    _positive(r_f_ohm=r_f_ohm, r_s_ohm=r_s_ohm)
    return 1 - r_f_ohm / r_s_ohm


def noise_factor(gamma, r_s_ohm, gm_n_s, gm_p_s, r_f_ohm):
    """Equations (16) and (17), the full form."""
    _positive(gamma=gamma, r_s_ohm=r_s_ohm, r_f_ohm=r_f_ohm)
    ratio = r_f_ohm / r_s_ohm
    if ratio == 1:
        raise EquationError("equation (17) has no value at R_F = R_S")
    devices = gamma * r_s_ohm * (gm_n_s + gm_p_s) * (1 + ratio) ** 2 / (1 - ratio) ** 2
    feedback = 4 * ratio / (1 - ratio) ** 2
    return 1 + devices + feedback


def noise_factor_large_feedback(gamma, r_s_ohm, r_f_ohm):
    """Equation (17), R_F much larger than R_S."""
    _positive(gamma=gamma, r_s_ohm=r_s_ohm, r_f_ohm=r_f_ohm)
    return 1 + 4 * r_s_ohm / r_f_ohm + gamma


def s11_db(z_in_ohm, r_s_ohm=50.0):
    z = np.asarray(z_in_ohm, dtype=complex)
    # a perfect match is -inf dB
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs((z - r_s_ohm) / (z + r_s_ohm)))


# Section III.B: the frequency-selective stage

def a_v_fs(gm_s, z_l_tot_ohm):
    """Equation (18)."""
    return -gm_s * np.asarray(z_l_tot_ohm, dtype=complex)


def a_v_fs_differential(gm_s, z_n_ohm, z_lc_ohm):
    """Equation (19)."""
    return -gm_s * parallel(2 * np.asarray(z_n_ohm, dtype=complex), z_lc_ohm)


# One single-ended bank loading a node: the article's form and the harmonic sum

def rlc_load_ohm(frequency_hz, f_lo_hz, r_d_ohm, r_sw_ohm, c_b_f, c_c_f=math.inf, c_node_f=0.0, n=PHASES):
    """Node impedance with the bank as R_SW in series with the tank of (1) to (3).

    The node has R_D and C_node to ground; the bank hangs from it through
    C_C. R_S of (1) is R_D and R_L is 0, because the bank is a shunt.
    """
    _positive(f_lo_hz=f_lo_hz, r_d_ohm=r_d_ohm, c_b_f=c_b_f)
    _positive_or_infinite(c_c_f=c_c_f)
    _not_negative(r_sw_ohm=r_sw_ohm, c_node_f=c_node_f)
    r_n = r_n_ohm(r_sw_ohm, r_d_ohm, 0.0, n)
    c_n = c_n_f(c_b_f, n)
    s = 1j * _omega(frequency_hz)
    coupling = 0 if math.isinf(c_c_f) else 1 / (s * c_c_f)
    bank = coupling + r_sw_ohm + tank_ohm(frequency_hz, r_n, l_n_h(f_lo_hz, c_n), c_n)
    node = 1 / r_d_ohm + s * c_node_f
    return 1 / (node + 1 / bank)


def switching_coefficients(harmonics, n=PHASES):
    """Fourier coefficients G_k of the bank's staircase, k = 1 (mod N).

    G_k = N sin(pi k / N) / (pi k) exp(-j pi k / N). Their squares sum to 1
    over every k = 1 (mod N), which is how the tail of the sum is closed.
    """
    _phases(n)
    k = np.asarray(harmonics, dtype=float)
    return n * np.sin(np.pi * k / n) / (np.pi * k) * np.exp(-1j * np.pi * k / n)


def bank_load_ohm(frequency_hz, f_lo_hz, r_d_ohm, r_sw_ohm, c_b_f, c_c_f=math.inf, c_out_f=0.0,
                  c_bank_f=0.0, r_x_ohm=math.inf, n=PHASES, harmonics=4001):
    """Node impedance of an output with R_D and C_out, loaded through C_C by one N-path bank.

    C_bank sits on the bank side of C_C (switch drains, the plate that faces
    the bank), R_X biases that side. The bank is taken as exactly one switch
    of resistance R_SW on at a time, and the capacitor voltages as a slow
    envelope at f - f_LO, so the switch node sees a staircase with
    components at k f_LO + (f - f_LO), k = 1 (mod N). Each component drives
    the linear network through R_SW, and the sum of their currents over k,
    weighted like the staircase, is the charge balance of the capacitors.
    The sum is closed beyond the last harmonic with the outermost
    harmonics' impedance. With C_node and the reactance of C_C at zero it
    is the article's R_N at f_LO.
    """
    _positive(f_lo_hz=f_lo_hz, r_d_ohm=r_d_ohm, c_b_f=c_b_f)
    _positive_or_infinite(c_c_f=c_c_f, r_x_ohm=r_x_ohm)
    _not_negative(r_sw_ohm=r_sw_ohm, c_out_f=c_out_f, c_bank_f=c_bank_f)
    _phases(n)
    if r_sw_ohm == 0 and c_bank_f + c_out_f > 0:
        raise EquationError("a node capacitance needs R_SW above 0, or the harmonic sum diverges")
    if not (isinstance(harmonics, int) and harmonics >= 1):
        raise EquationError(f"harmonics must be a positive integer, got {harmonics!r}")

    frequencies = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    count = harmonics // 2
    k = 1 + n * np.arange(-count, count + 1)
    g = switching_coefficients(k, n)
    g1 = switching_coefficients([1], n)[0]
    tail = max(0.0, 1.0 - float(np.sum(np.abs(g) ** 2)))

    def network(f):
        s = 1j * 2 * np.pi * f
        z_out = 1 / (1 / r_d_ohm + s * c_out_f)
        z_coupling = 0 if math.isinf(c_c_f) else 1 / (s * c_c_f)
        bank_side = s * c_bank_f + (0 if math.isinf(r_x_ohm) else 1 / r_x_ohm)
        if np.all(bank_side == 0):
            return z_out, z_out, r_sw_ohm + z_coupling + z_out
        z_bank_side = 1 / bank_side
        z11 = parallel(z_out, z_coupling + z_bank_side)
        return z11, z11 * z_bank_side / (z_coupling + z_bank_side), r_sw_ohm + parallel(z_bank_side, z_coupling + z_out)

    result = np.empty(frequencies.shape, dtype=complex)
    for index, f in enumerate(frequencies):
        _positive(frequency_hz=float(f))
        offset = f - f_lo_hz
        if np.any(np.isclose(k * f_lo_hz + offset, 0, rtol=0, atol=1e-6 * f_lo_hz)):
            raise EquationError(f"{f:.6g} Hz puts a staircase component at DC, where the model has no value")
        z11, z21, z22_signal = network(f)
        _, _, z22 = network(k * f_lo_hz + offset)
        harmonic_sum = np.sum(np.abs(g) ** 2 / z22) + tail * np.mean(1 / z22[[0, -1]])
        envelope = 1j * 2 * np.pi * offset * n * c_b_f
        level = np.conj(g1) * z21 / z22_signal / (envelope + harmonic_sum)
        current = (z21 - g1 * level) / z22_signal
        result[index] = z11 - z21 * current
    return result if np.ndim(frequency_hz) else result[0]


def resistive_bank_ohm(frequency_hz, f_lo_hz, r_d_ohm, r_sw_ohm, c_b_f, n=PHASES):
    """Node impedance of R_D loaded by a bank with no node capacitance and no C_C, solved exactly.

    With only resistors ahead of the switches, each capacitor charges
    through R_D + R_SW during its own phase and holds otherwise, so the
    periodic steady state has a closed form, ripple included. It is the
    reference for the two approximate forms above.
    """
    _positive(f_lo_hz=f_lo_hz, r_d_ohm=r_d_ohm, c_b_f=c_b_f)
    _not_negative(r_sw_ohm=r_sw_ohm)
    _phases(n)
    w = _omega(frequency_hz)
    period = 1 / f_lo_hz
    phase = period / n
    tau = (r_d_ohm + r_sw_ohm) * c_b_f
    driven = 1 / (1 + 1j * w * tau)
    decay = math.exp(-phase / tau)
    start = driven * (np.exp(1j * w * phase) - decay) / (np.exp(1j * w * period) - decay)
    rate = 1 / tau + 1j * w
    mean_transient = (1 - np.exp(-rate * phase)) / (rate * phase)
    share = r_d_ohm / (r_d_ohm + r_sw_ohm)
    return r_d_ohm * (1 - share * (1 - driven - (start - driven) * mean_transient))


def selectivity_db(load, f_lo_hz, offset_hz, **parameters):
    """|Z(f_LO)| over |Z(f_LO + offset)| in dB for a load function of this module."""
    z = load(np.array([f_lo_hz, f_lo_hz + offset_hz]), f_lo_hz, **parameters)
    return 20 * math.log10(abs(z[0]) / abs(z[1]))


def bank_load_switched_ohm(frequency_hz, f_lo_hz, r_d_ohm, r_sw_ohm, c_b_f, c_c_f, c_out_f, c_bank_f,
                           r_x_ohm=math.inf, gap_fraction=0.0, n=PHASES):
    """The same bank solved exactly as a switched linear network, with optional gaps between phases.

    Node voltages (output, bank side, N capacitors) follow C dv/dt = -G v + i
    with one G per interval: phase k on for 1/N - gap of the period, then a
    gap with every switch off. Each interval is solved in closed form from
    the eigenvectors of C^-1 G, the period is closed with v(T) = exp(j w T)
    v(0), and the node voltage's component at f is the average of
    v_out(t) exp(-j w t) over the period. Ripple on the capacitors and the
    gaps, which the harmonic sum leaves out, are both in it.
    """
    _positive(f_lo_hz=f_lo_hz, r_d_ohm=r_d_ohm, r_sw_ohm=r_sw_ohm, c_b_f=c_b_f, c_c_f=c_c_f,
              c_out_f=c_out_f, c_bank_f=c_bank_f)
    _positive_or_infinite(r_x_ohm=r_x_ohm)
    _phases(n)
    if not (isinstance(gap_fraction, (int, float)) and 0 <= gap_fraction < 1 / n):
        raise EquationError(f"gap_fraction must lie from 0 up to 1/N, got {gap_fraction!r}")

    size = 2 + n
    capacitance = np.zeros((size, size))
    capacitance[0, 0] = c_out_f + c_c_f
    capacitance[1, 1] = c_bank_f + c_c_f
    capacitance[0, 1] = capacitance[1, 0] = -c_c_f
    for k in range(n):
        capacitance[2 + k, 2 + k] = c_b_f
    base = np.zeros((size, size))
    base[0, 0] = 1 / r_d_ohm
    base[1, 1] = 0 if math.isinf(r_x_ohm) else 1 / r_x_ohm

    # C = L L^T, so C^-1 G = L^-T (L^-1 G L^-T) L^T with a symmetric middle
    lower = np.linalg.cholesky(capacitance)
    lower_inverse = np.linalg.inv(lower)
    period = 1 / f_lo_hz
    on = period * (1 / n - gap_fraction)
    intervals = []
    for k in list(range(n)) + [None]:
        conductance = base.copy()
        if k is not None:
            g = 1 / r_sw_ohm
            conductance[1, 1] += g
            conductance[2 + k, 2 + k] += g
            conductance[1, 2 + k] -= g
            conductance[2 + k, 1] -= g
        rates, basis = np.linalg.eigh(lower_inverse @ conductance @ lower_inverse.T)
        intervals.append((conductance, -rates, lower_inverse.T @ basis, basis.T @ lower.T))
    schedule = []
    for k in range(n):
        schedule.append((intervals[k], on))
        if gap_fraction > 0:
            schedule.append((intervals[n], period * gap_fraction))

    drive = np.linalg.solve(capacitance, np.eye(size)[0])
    frequencies = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    result = np.empty(frequencies.shape, dtype=complex)
    for index, f in enumerate(frequencies):
        _positive(frequency_hz=float(f))
        w = 2 * math.pi * f

        # particular solution P e^{jwt} and the homogeneous map of each interval
        steps = []
        for (conductance, rates, vectors, inverse), length in schedule:
            particular = np.linalg.solve(1j * w * capacitance + conductance, np.eye(size)[0])
            steps.append((rates, vectors, inverse, length, particular))

        # close the period: v(T) = M v(0) + c = exp(jwT) v(0)
        transfer = np.eye(size, dtype=complex)
        offset = np.zeros(size, dtype=complex)
        start = 0.0
        for rates, vectors, inverse, length, particular in steps:
            decay = vectors @ np.diag(np.exp(rates * length)) @ inverse
            end = start + length
            transfer = decay @ transfer
            offset = decay @ offset + particular * np.exp(1j * w * end) - decay @ particular * np.exp(1j * w * start)
            start = end
        state = np.linalg.solve(np.exp(1j * w * period) * np.eye(size) - transfer, offset)

        # average of v_out(t) exp(-jwt) over the period
        total = 0.0j
        start = 0.0
        for rates, vectors, inverse, length, particular in steps:
            homogeneous = state - particular * np.exp(1j * w * start)
            shifted = rates - 1j * w
            integral = vectors @ np.diag((np.exp(shifted * length) - 1) / shifted) @ inverse @ homogeneous
            total += particular[0] * length + np.exp(-1j * w * start) * integral[0]
            state = vectors @ np.diag(np.exp(rates * length)) @ inverse @ homogeneous + particular * np.exp(
                1j * w * (start + length))
            start += length
        result[index] = total / period
    return result if np.ndim(frequency_hz) else result[0]
