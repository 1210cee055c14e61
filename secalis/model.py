"""Model of the read path: bitline split against time, sense offset, trim quantization and read failures."""

import math

import numpy as np

# KIT MISMATCH
# One-sigma terms of a single sg13_lv device, from the IHP SG13G2 ngspice models, low-voltage MOS
# mismatch parameters (delvto, factuo, dw and dl)
NMOS_VT_AREA = 3.9e-3 * 1e-6      # V m
NMOS_BETA_AREA = 0.005 * 1e-6     # m
PMOS_VT_AREA = 2.2e-3 * 1e-6      # V m
PMOS_BETA_AREA = 0.0033 * 1e-6    # m
WIDTH_SPREAD = 4e-9               # m
LENGTH_SPREAD = 2e-9              # m

# AMPLIFIER DEVICES
# Width and length of one side, as drawn
INPUT_PAIR = (4.8e-6, 0.5e-6)
LATCH_NMOS = (5e-6, 0.25e-6)

# Fitted to the offset shares of the extracted amplifier, each group drawn alone (0.88 at typical
# and 0.94 at slow_cold). The NMOS cross pair carries the input device's current as the latch
# starts, so its threshold reaches the input about as gm_n / gm_in, not divided by the pair's gain.
LATCH_NMOS_REFERRAL = 0.9
OTHER_OFFSET = 1.3e-3             # V, PMOS cross pair, reset, tail, trim and the rest of the slice

TRIM_CODES = 32
STEP_TIME = 0.1e-12               # s, integration step of the split

NOISE_CAVEAT = ("noise: ngspice has no periodic noise analysis, so the amplifier's noise is an estimate "
                "from .noise at a static integration bias point, not from the clocked circuit")


class ModelError(ValueError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# READ CURRENT
def current_table(wordline, current):
    """The cell's read current against wordline voltage, checked, as two arrays."""
    wordline, current = np.asarray(wordline, dtype=float), np.asarray(current, dtype=float)
    if wordline.ndim != 1 or wordline.shape != current.shape or len(wordline) < 2:
        raise ModelError("the read current table needs two equal columns of at least two points")
    if not (np.all(np.isfinite(wordline)) and np.all(np.isfinite(current))):
        raise ModelError("the read current table holds a value that is not a number")
    if np.any(np.diff(wordline) <= 0):
        raise ModelError("the read current table's wordline voltages must rise")
    if current[-1] <= 0:
        raise ModelError("the cell draws no read current at full wordline")
    return wordline, current


def read_current(table, v_wordline):
    wordline, current = table
    return np.interp(v_wordline, wordline, current)


# WORDLINE
def wordline_ramp(time, t_half, slope, vdd):
    """A linear wordline edge through vdd/2 at t_half, clipped to the rails."""
    return np.clip(vdd / 2 + slope * (np.asarray(time, dtype=float) - t_half), 0.0, vdd)


# BITLINE AND DATA LINE
def bitline_split(table, wordline_time, wordline, c_bitline, c_dataline, r_mux, t_sense, data=0):
    """Signed splits (BLB - BL, DLB - DL) at SAE, in V.

    The wordline is a table of V_WL against time, from before the edge up to at least t_sense.
    The selected cell discharges C_BL with I(V_WL(t)), and C_DL follows behind R_mux:
      C_BL dV_BL/dt = -I(V_WL) - (V_BL - V_DL) / R_mux
      C_DL dV_DL/dt = (V_BL - V_DL) / R_mux
    A cell holding 0 pulls BL, a cell holding 1 pulls BLB. With no data line (C_DL = 0) only the
    first line remains.
    """
    if data not in (0, 1):
        raise ModelError(f"data must be 0 or 1, got {data!r}")
    c_bitline = _positive("C_BL", c_bitline)
    if c_dataline < 0 or r_mux < 0 or not (math.isfinite(c_dataline) and math.isfinite(r_mux)):
        raise ModelError("C_DL and R_mux must be finite and not negative")
    wordline_time, wordline = np.asarray(wordline_time, dtype=float), np.asarray(wordline, dtype=float)
    if wordline_time.shape != wordline.shape or len(wordline_time) < 2 or np.any(np.diff(wordline_time) <= 0):
        raise ModelError("the wordline needs a table of rising times and their voltages")
    if not np.all(np.isfinite(wordline)):
        raise ModelError("the wordline table holds a value that is not a number")
    start = wordline_time[0]
    if not start < t_sense <= wordline_time[-1]:
        raise ModelError("SAE must fall inside the wordline table")

    steps = max(int(math.ceil((t_sense - start) / STEP_TIME)), 1)
    time = np.linspace(start, t_sense, steps + 1)
    current = read_current(table, np.interp(time, wordline_time, wordline))
    dt = time[1] - time[0]

    # Fall of each line below the precharge level. The charge drawn so far sets the mean fall, and
    # the gap between the lines relaxes with tau = R_mux C_BL C_DL / (C_BL + C_DL) towards I tau / C_BL.
    sign = 1.0 if data == 0 else -1.0
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * dt)
    if c_dataline == 0:
        return sign * charge / c_bitline, sign * charge / c_bitline
    tau = r_mux * c_bitline * c_dataline / (c_bitline + c_dataline)
    decay = math.exp(-dt / tau) if tau > 0 else 0.0
    gap = 0.0
    for k in range(steps):
        settled = 0.5 * (current[k] + current[k + 1]) * tau / c_bitline
        gap = settled + (gap - settled) * decay
    drop_bitline = (charge + c_dataline * gap) / (c_bitline + c_dataline)
    drop_dataline = drop_bitline - gap
    return sign * drop_bitline, sign * drop_dataline


def split_error_pct(model, transistor):
    """Relative error of the model's signed split against the transistors', in %."""
    if transistor == 0:
        raise ModelError("the transistor split is zero")
    return abs(model - transistor) / abs(transistor) * 100


# OFFSET
def pelgrom_sigma(width, length, vt_area, beta_area):
    """Threshold and current-factor sigma of one device (V, relative)."""
    area = _positive("width", width) * _positive("length", length)
    sigma_vt = vt_area / math.sqrt(area)
    sigma_beta = math.sqrt((beta_area / math.sqrt(area)) ** 2 + (WIDTH_SPREAD / width) ** 2
                           + (LENGTH_SPREAD / length) ** 2)
    return sigma_vt, sigma_beta


def offset_sigma(overdrive):
    """Input-referred offset sigma before trim, in V.

    The pair's threshold and current-factor mismatch appear at the input directly (the latter
    times half the overdrive), and the NMOS cross pair's threshold times LATCH_NMOS_REFERRAL.
    """
    overdrive = _positive("overdrive", overdrive)
    pair_vt, pair_beta = pelgrom_sigma(*INPUT_PAIR, NMOS_VT_AREA, NMOS_BETA_AREA)
    latch_vt, _ = pelgrom_sigma(*LATCH_NMOS, NMOS_VT_AREA, NMOS_BETA_AREA)
    # Each pair is a difference of two devices, hence the factor 2 on every variance
    variance = 2 * (pair_vt ** 2 + (overdrive / 2 * pair_beta) ** 2 + (LATCH_NMOS_REFERRAL * latch_vt) ** 2)
    return math.sqrt(variance + OTHER_OFFSET ** 2)


# TRIM
def residual_half_width(step, dnl):
    """Half-width of the residual after the rounding search: half a step plus DNL, in V."""
    step = _positive("trim step", step)
    if not (math.isfinite(dnl) and dnl >= 0):
        raise ModelError(f"trim DNL must be a number not below zero, got {dnl!r}")
    return step * (0.5 + dnl)


def trim_correction(code, offset_at_15, step):
    """Input offset that the trim gives at a code, in V: linear through the nominal amplifier's
    reading at code 15, at step a code."""
    if not (math.isfinite(code) and 0 <= code <= 31):
        raise ModelError(f"trim code must lie in 0 to 31, got {code!r}")
    return offset_at_15 + (code - 15) * _positive("trim step", step)


def drift_residual(residual_cal, code, trim_cal, trim_read):
    """Residual offset after the supply or temperature moves, in V.

    The amplifier's own offset is taken as fixed and only the trim's correction at the calibrated
    code moves, from trim_cal to trim_read, each (offset at code 15, step) of the nominal amplifier.
    """
    return residual_cal + trim_correction(code, *trim_read) - trim_correction(code, *trim_cal)


# READ FAILURE
def _tail(x):
    """P(N(0,1) > x)."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def read_fail_probability(split, step, dnl, noise_sigma, offset_before, points=201):
    """P(split at SAE < residual offset + noise) for one read.

    The residual is uniform over one step centred on zero, widened by the DNL, and the noise is
    Gaussian. An offset beyond the trim's reach leaves a residual of its excess, which fails when
    that excess passes the split.
    """
    split = abs(split)
    noise_sigma = _positive("noise sigma", noise_sigma)
    offset_before = _positive("offset sigma", offset_before)
    half = residual_half_width(step, dnl)
    residual = np.linspace(-half, half, points)
    inside = float(np.mean([_tail((split - r) / noise_sigma) for r in residual]))
    reach = (TRIM_CODES - 1) / 2 * step
    outside = 2 * _tail((reach + split) / offset_before)
    return min(inside + outside, 1.0)
