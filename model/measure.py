"""Measurements of the converter's benches: codes, power, fit and noise."""

import numpy as np

FULL_SCALE = 1.0        # differential, V peak to peak
BITS = 8
LSB = FULL_SCALE / 2**BITS


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not a number")
    return values


def ideal_codes(volts, full_scale=FULL_SCALE, bits=BITS):
    """Ideal quantisation of a differential input: code k covers [k, k + 1) LSB above -FS/2."""
    volts = _finite("the input", volts)
    levels = 2**bits
    return np.clip(np.floor((volts / full_scale + 0.5) * levels), 0, levels - 1).astype(int)


def code_error_lsb(codes, ideal):
    """Largest |code - ideal| over the judged samples."""
    codes, ideal = _finite("the codes", codes), _finite("the ideal codes", ideal)
    if codes.shape != ideal.shape:
        raise ValueError(f"{codes.size} codes against {ideal.size} ideal codes")
    return float(np.max(np.abs(codes - ideal)))


def crossings(time, volts, level, edge):
    """Times at which a waveform crosses a level, by linear interpolation; edge is 'rise' or 'fall'."""
    time, volts = _finite("the time", time), _finite("the waveform", volts)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1]] if edge == "rise" else index[~above[index + 1]]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def aperture_delay(time, volts, instants, codes, longest=400e-12, step=1e-12):
    """Delay between the nominal sampling instants and the input the codes represent.

    A sampler's switch opens slightly ahead of its clock's midpoint, and the bottom plate
    lags the pin, so each code stands for the input a fixed time before the clock edge.
    The delay that gives the least rms code error against ideal quantisation is returned,
    the shortest where several tie. It is one constant for the whole record.
    """
    codes = _finite("the codes", codes)
    instants = _finite("the instants", instants)
    if codes.shape != instants.shape:
        raise ValueError("codes and instants differ in length")
    best = None
    for delay in np.arange(0, longest + step / 2, step):
        ideal = ideal_codes(np.interp(instants - delay, time, volts))
        rms = float(np.sqrt(np.mean((codes - ideal)**2)))
        if best is None or rms < best[1] - 1e-12:
            best = (float(delay), rms)
    return best[0]


def average_power_mw(sources):
    """Power delivered by the bench's sources: {name: (volts, mean current into the source's + terminal)}."""
    if not sources:
        raise ValueError("no source to sum")
    total = 0.0
    for name, (volts, current) in sources.items():
        if not (np.isfinite(volts) and np.isfinite(current)):
            raise ValueError(f"source {name} has no reading")
        total -= volts * current
    return 1e3 * total


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine that makes `cycles` periods over the record."""
    codes = _finite("the codes", codes)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean()))**2
    if not 0 < cycles < spectrum.size - 1:
        raise ValueError(f"{cycles} cycles do not fit a record of {codes.size}")
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return float(10 * np.log10(signal / rest))


def two_segment_fit_errors(levels, digits, residues, point_a, point_b, point_c):
    """Error of each residue against the calibration's two-segment fit, in input LSB, signed.

    The fit is the correction's own, built from the three calibration points alone:
    offset o = (b + c)/2, inner half-span b' = (b - c)/2, outer point a' = a - o, a straight
    segment from o to b' + o for inputs up to Vref/4 and another on to a' + o at Vref/2,
    mirrored about o for negative residues. Each residue is mapped back to the stage input
    through the fit, its digit's d Vref/2 is added, and the level is subtracted from the result.
    """
    levels, residues = _finite("the levels", levels), _finite("the residues", residues)
    digits = _finite("the digits", digits)
    if not (levels.shape == residues.shape == digits.shape):
        raise ValueError("levels, digits and residues differ in length")
    if not np.all(np.isin(digits, (-1, 0, 1))):
        raise ValueError("a digit is not -1, 0 or 1")
    vref = 0.5
    offset = (point_b + point_c) / 2
    inner = (point_b - point_c) / 2
    outer = point_a - offset
    if not (inner > 0 and outer > inner):
        raise ValueError(f"points a, b, c give no two-segment fit (b' = {inner}, a' = {outer})")
    y = residues - offset
    m = np.abs(y)
    v = np.where(m <= inner, m * (vref / 4) / inner, vref / 4 + (m - inner) * (vref / 4) / (outer - inner))
    estimate = digits * vref / 2 + np.sign(y) * v
    return (estimate - levels) / LSB


def two_segment_fit_error(levels, digits, residues, point_a, point_b, point_c):
    """Largest |error| of residues against the calibration's two-segment fit, in input LSB."""
    return float(np.max(np.abs(two_segment_fit_errors(levels, digits, residues, point_a, point_b, point_c))))


def decision_thresholds(levels, digits):
    """Input levels at which a 1.5-bit stage's digit steps, from a staircase and its digits.

    Each threshold is the midpoint between the two neighbouring levels, in level order,
    where the digit first reaches its new value: -1 to 0 for the lower one and 0 to +1
    for the upper one. Both steps must be present.
    """
    levels, digits = _finite("the levels", levels), _finite("the digits", digits)
    if levels.shape != digits.shape:
        raise ValueError("levels and digits differ in length")
    order = np.argsort(levels)
    levels, digits = levels[order], digits[order]
    lower = np.flatnonzero((digits[:-1] == -1) & (digits[1:] > -1))
    upper = np.flatnonzero((digits[:-1] < 1) & (digits[1:] == 1))
    if lower.size == 0 or upper.size == 0:
        raise ValueError("the digits never step from -1 to 0 or from 0 to +1")
    return ((levels[lower[0]] + levels[lower[0] + 1]) / 2,
            (levels[upper[-1]] + levels[upper[-1] + 1]) / 2)


def digit_step(levels, digits, below, above, margin):
    """Input level at which a stage's digit steps from `below` to `above` inside one window of levels.

    The step lies midway between the highest level read as `below` and the lowest read as
    `above`. The window must hold both digits and no other, and reach at least `margin`
    past the step on each side.
    """
    levels, digits = _finite("the levels", levels), _finite("the digits", digits)
    if levels.shape != digits.shape:
        raise ValueError("levels and digits differ in length")
    if not below < above:
        raise ValueError(f"a digit steps up, not from {below} to {above}")
    foreign = sorted(set(digits[(digits != below) & (digits != above)].tolist()))
    if foreign:
        raise ValueError(f"the window holds digit {foreign[0]:+g}, which is neither {below:+d} nor {above:+d}")
    for digit in (below, above):
        if not np.any(digits == digit):
            raise ValueError(f"no level of the window reads digit {digit:+d}")
    step = (levels[digits == below].max() + levels[digits == above].min()) / 2
    short = min(step - levels.min(), levels.max() - step)
    if short < margin:
        raise ValueError(f"the window reaches only {short * 1e3:.2f} mV past its step at {step * 1e3:.2f} mV")
    return float(step)


def noise_uv(terms):
    """Root-sum-square of independent input-referred noise terms, all in uV rms."""
    values = _finite("the noise terms", list(terms.values()))
    if np.any(values < 0):
        raise ValueError("a noise term is negative")
    return float(np.sqrt(np.sum(values**2)))
