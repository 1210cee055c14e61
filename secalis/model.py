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

# TRIM BOUNDS
# Benches share no results, so the model takes the trim_dnl row's limit for the DNL
TRIM_DNL_BOUND = 0.25             # steps
# Relative change of the trim step with the supply and the temperature, the largest recorded: at
# ss, 2.13 mV at 1.08 V and -20 C, 3.65 mV at 1.32 V and 2.90 mV at 85 C (corner crossings of the
# reworked amplifier)
STEP_CHANGE_PER_VOLT = (3.65 / 2.13 - 1) / 0.24
STEP_CHANGE_PER_KELVIN = (2.90 / 2.13 - 1) / 105
# Moves after which the datasheet asks for a recalibration
ALLOWED_SUPPLY_MOVE = 0.005       # V
ALLOWED_TEMPERATURE_MOVE = 4.0    # K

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


def with_high_side(split, high_fall):
    """A signed split less the fall of the line on the cell's high side, in V.

    The release of the precharge kicks both lines above VDD, and the high line then falls back
    before SAE while the low line is discharged. The high line's fall shrinks the split whatever
    its sign.
    """
    if not (math.isfinite(split) and math.isfinite(high_fall)):
        raise ModelError("the split and the high side's fall must be numbers")
    return math.copysign(abs(split) - high_fall, split)


def dataline_rate(table, wordline_time, wordline, c_bitline, c_dataline, r_mux, t_sense, data=0, interval=2e-12):
    """How fast the data-line split grows at SAE, in V/s, from two model splits an interval apart."""
    interval = _positive("interval", interval)
    _, late = bitline_split(table, wordline_time, wordline, c_bitline, c_dataline, r_mux, t_sense, data)
    _, early = bitline_split(table, wordline_time, wordline, c_bitline, c_dataline, r_mux, t_sense - interval, data)
    return abs(late - early) / interval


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


# VARIATION
def spread(draws):
    """Mean and relative sigma of mismatch draws of a positive quantity."""
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 1 or len(draws) < 2 or not np.all(np.isfinite(draws)):
        raise ModelError("a spread needs at least two draws, all numbers")
    mean = float(np.mean(draws))
    if mean <= 0:
        raise ModelError(f"draws of a positive quantity have a mean of {mean!r}")
    return mean, float(np.std(draws, ddof=1)) / mean


def sense_time_sigma(threshold_sigma, replica_spread, swing, slope):
    """Sigma of the SAE time from the replica, in s.

    SAE fires when the replica bitline, falling at slope through the detect inverter's threshold,
    has lost swing from its precharge level. A threshold higher by dV fires dV / slope earlier,
    and replica cells that have drawn a fraction e more charge by then fire e swing / slope earlier.
    """
    if not (math.isfinite(threshold_sigma) and threshold_sigma >= 0 and math.isfinite(replica_spread)
            and replica_spread >= 0):
        raise ModelError("the threshold sigma and replica spread must be numbers not below zero")
    swing, slope = _positive("replica swing", swing), _positive("replica slope", abs(slope))
    return math.hypot(threshold_sigma, swing * replica_spread) / slope


def charge_spread(levels, currents, wordline_time, wordline, t_sense):
    """Relative sigma of the charge that mismatch draws of the read cell take up to SAE.

    currents holds one row for each draw, its read current at each wordline level. Each draw's
    current follows the read's wordline from the first time point to t_sense, so the low part of
    the edge, where a threshold shift weighs most, counts by its share of the charge.
    """
    levels, currents = np.asarray(levels, dtype=float), np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != len(levels):
        raise ModelError("the draws' currents need one row a draw and one column a wordline level")
    for row in currents:
        current_table(levels, row)
    wordline_time, wordline = np.asarray(wordline_time, dtype=float), np.asarray(wordline, dtype=float)
    if wordline_time.shape != wordline.shape or len(wordline_time) < 2 or np.any(np.diff(wordline_time) <= 0):
        raise ModelError("the wordline needs a table of rising times and their voltages")
    if not wordline_time[0] < t_sense <= wordline_time[-1]:
        raise ModelError("SAE must fall inside the wordline table")
    if np.max(wordline) > levels[-1] or np.min(wordline) < levels[0]:
        raise ModelError("the wordline leaves the range of the draws' levels")
    time = np.linspace(wordline_time[0], t_sense, 2001)
    profile = np.interp(time, wordline_time, wordline)
    charges = [np.trapezoid(np.interp(profile, levels, row), time) for row in currents]
    return spread(charges)[1]


def delay_sigma(times):
    """Sigma of the draws' crossing times of one driver, in s."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 2 or not np.all(np.isfinite(times)):
        raise ModelError("a delay spread needs at least two crossing times, all numbers")
    return float(np.std(times, ddof=1))


def window_sigma(sense_sigma, wordline_sigma, replica_wordline_sigma):
    """Sigma of the time from the wordline's rise to SAE, in s.

    A later wordline shortens the window and a later replica wordline lengthens it, each by its
    own delay. The replica's own spread (sense_sigma) and the two drivers are independent draws.
    """
    for name, value in (("SAE time sigma", sense_sigma), ("wordline delay sigma", wordline_sigma),
                        ("replica wordline delay sigma", replica_wordline_sigma)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"the {name} must be a number not below zero, got {value!r}")
    return math.sqrt(sense_sigma ** 2 + wordline_sigma ** 2 + replica_wordline_sigma ** 2)


def high_side_share(high_fall, low_fall):
    """The high line's fall as a share of the low line's at SAE.

    Both lines fall from the wordline's rise on, so a longer window takes the high side's share
    of any extra fall off the split.
    """
    low_fall = _positive("low line's fall", low_fall)
    if not (math.isfinite(high_fall) and 0 <= high_fall < low_fall):
        raise ModelError(f"the high line's fall must lie from zero to the low line's, got {high_fall!r}")
    return high_fall / low_fall


def split_sigma(low_fall, cell_spread, rate, time_sigma, high_share=0.0):
    """Sigma of the split at SAE, in V, from the read cell's charge and the window to SAE.

    The low line's fall scales with the cell's charge. A shift of the window moves the low line by
    its rate, less the high line's share of it. The two are independent draws.
    """
    for name, value in (("low line's fall", low_fall), ("cell spread", cell_spread), ("rate", rate),
                        ("time sigma", time_sigma)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"the {name} must be a number not below zero, got {value!r}")
    if not (math.isfinite(high_share) and 0 <= high_share < 1):
        raise ModelError(f"the high side's share must lie from zero to below one, got {high_share!r}")
    return math.hypot(low_fall * cell_spread, (1 - high_share) * rate * time_sigma)


def allowed_step_change():
    """Relative change of the trim step over the supply and temperature moves that the datasheet
    allows before a recalibration, both at once."""
    return STEP_CHANGE_PER_VOLT * ALLOWED_SUPPLY_MOVE + STEP_CHANGE_PER_KELVIN * ALLOWED_TEMPERATURE_MOVE


def drift_sigma(offset_before, step_change):
    """Sigma of the drift after calibration over amplifiers, in V.

    drift_residual moves a residual by (c - 15) (step' - step). The code's distance from 15 is the
    amplifier's offset over the step, so the drift is the offset times the relative step change.
    """
    offset_before = _positive("offset sigma", offset_before)
    if not math.isfinite(step_change):
        raise ModelError(f"the step change must be a number, got {step_change!r}")
    return offset_before * abs(step_change)


# READ FAILURE
def _tail(x):
    """P(N(0,1) > x)."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def read_fail_probability(split, step, dnl, noise_sigma, offset_before, split_sigma=0.0, drift_sigma=0.0,
                          points=201):
    """P(split at SAE < residual offset + drift + noise) for one read.

    The split is Gaussian about its mean with split_sigma, the residual is uniform over one step
    centred on zero, widened by the DNL, and the drift and the noise are Gaussian. An offset
    beyond the trim's reach leaves a residual of its excess, which fails when that excess passes
    the split.
    """
    split = abs(split)
    noise_sigma = _positive("noise sigma", noise_sigma)
    offset_before = _positive("offset sigma", offset_before)
    for name, value in (("split sigma", split_sigma), ("drift sigma", drift_sigma)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"the {name} must be a number not below zero, got {value!r}")
    sigma = math.sqrt(noise_sigma ** 2 + split_sigma ** 2 + drift_sigma ** 2)
    half = residual_half_width(step, dnl)
    residual = np.linspace(-half, half, points)
    inside = float(np.mean([_tail((split - r) / sigma) for r in residual]))
    reach = (TRIM_CODES - 1) / 2 * step
    outside = 2 * _tail((reach + split) / offset_before)
    return min(inside + outside, 1.0)
