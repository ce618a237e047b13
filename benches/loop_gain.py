"""Loop gain from double injection"""

import numpy as np

from trim.measure import MeasureError, phase_margin_deg


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one break point.

    voltage_ratio is -v(return)/v(forward) with a series voltage injection, current_ratio is
    i(return)/i(forward) with a shunt current injection at the same point.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError("double injection: the two runs need the same frequencies")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("double injection: a ratio is not finite")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("double injection: the ratios cancel")
    return (tv * ti - 1) / denominator


def loop_margin_deg(frequency, loop_gain, floor=0.01):
    """Phase margin of a loop, or 180 degrees for a loop whose gain never reaches one.

    A loop that stays below unity gain at every frequency cannot oscillate, so it has no unity crossing.
    Its peak gain must still exceed floor, which shows that the injection went round a real loop.
    """
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("loop gain: empty or not finite")
    if np.all(magnitude < 1):
        if magnitude.max() < floor:
            raise MeasureError(f"loop gain: peak {magnitude.max():.2g} is below {floor:g}, so no loop was found")
        return 180.0
    return phase_margin_deg(frequency, loop_gain)
