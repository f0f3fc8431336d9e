# ============================================================================
# settle.py  settling time from held ADC samples
# ============================================================================
import numpy as np


def settling_time(times, values, reference, tolerance=0.01, final_count=20,
                  final_tolerance=None):
    """First sample time after which every sample stays within tolerance of
    the final value, as a share of the step from reference to final. The
    final value is the mean of the last final_count samples, which must lie
    within final_tolerance of it (default: tolerance)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise ValueError("times and values must be matching vectors")
    if times.size < 2 * final_count:
        raise ValueError(f"need at least {2 * final_count} samples, have {times.size}")
    if not np.all(np.diff(times) > 0):
        raise ValueError("sample times are not increasing")
    tail = values[-final_count:]
    final = float(np.mean(tail))
    step = final - reference
    if abs(step) < 1e-6:
        raise ValueError("no step between reference and final value")
    band = tolerance * abs(step)
    decided = (tolerance if final_tolerance is None else final_tolerance) * abs(step)
    if np.max(np.abs(tail - final)) > decided:
        raise ValueError("the record ends before the final value is decided")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return float(times[0])
    return float(times[outside[-1] + 1])
