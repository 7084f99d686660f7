"""Start-up loop-gain calibration: the Kvco count at the preset's two taps and the pump code it gives."""

import math

COUNT_N = 8
COUNT_CYCLES = 128
TAP_VOLTS = 0.1
CODE_MAX = 63
CODE_MIN = 1

# The calibration scales icp by target / measured. Each target is 0.9 of the count difference (quarter counts)
# between the taps that its band gives on the tt band curves of the model bench (sign-off run of commit
# ee6ff65). The 0.9 centres the calibrated fc lower, where R and C at 1.2 keep their phase margin.
TARGET_QUARTERS = (168, 153, 142, 133, 125, 119, 112, 108)


def count_hz(f_ref=300e6):
    """Oscillator frequency of one count: N x f_ref / cycles (18.75 MHz at 300 MHz)."""
    return COUNT_N * f_ref / COUNT_CYCLES


def edge_count(freq, f_ref=300e6, phase=0.0):
    """Divided edges in the counting window for an oscillator at freq; phase (0 to 1) places the first edge."""
    if not math.isfinite(freq) or freq <= 0 or not 0.0 <= phase < 1.0:
        raise ValueError(f"edge count needs a positive frequency and a phase in [0, 1), not {freq!r}, {phase!r}")
    return math.floor(freq / count_hz(f_ref) + phase)


def count_difference(freq_high, freq_low, f_ref=300e6, phase_high=0.0, phase_low=0.0):
    """Measured count at +0.1 V less the count at -0.1 V."""
    return edge_count(freq_high, f_ref, phase_high) - edge_count(freq_low, f_ref, phase_low)


def calibrated_icp(half, trim, scale, band_measured, difference):
    """Pump code round(half x trim x scale x target / (512 x difference)) within 1 to 63, and whether it clamped.

    With the measured difference equal to the band's target this is the uncalibrated auto code
    round(2N x trim / 32 x scale / 16). A difference of zero or less clamps to 63.
    """
    target = TARGET_QUARTERS[band_measured]
    if difference <= 0:
        return CODE_MAX, True
    numerator = half * trim * scale * target
    denominator = 512 * difference
    code = (2 * numerator + denominator) // (2 * denominator)
    if code > CODE_MAX:
        return CODE_MAX, True
    if code < CODE_MIN:
        return CODE_MIN, True
    return code, False
