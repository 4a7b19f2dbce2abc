# ------------------------------------------------------------------
# figures.py: IDAC figures from simulated numbers
# ------------------------------------------------------------------

import math
import sys

import numpy as np

CODES = 256
TOP_CODE = CODES - 1
CODE_SLACK = 1e-6       # a sweep value within this of an integer is that code
EDGE_SLACK = 1e-9       # V, s: sweep points this close to a window edge are inside it
FINAL_SLACK = 0.1       # LSB the step's last sample may lie from the final operating point
FLOOR = 1e-12           # smallest |T| the dB figure takes


class MeasureError(ValueError):
    pass


def series(values, what):
    """A finite 1-D float array, or MeasureError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} holds a value that is no number") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or inf")
    return array


def paired(first, second, what):
    a, b = series(first, f"{what} abscissa"), series(second, what)
    if a.size != b.size:
        raise MeasureError(f"{what}: {a.size} abscissa values for {b.size} values")
    return a, b


def rising(x, what):
    if x.size > 1 and np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} does not increase monotonically")


# ------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------

def endpoint(currents):
    """INL at every code and DNL at every step, in LSB of the line through the end codes."""
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if not lsb > 0:
        raise MeasureError(f"the top code sinks no more than code 0 "
                           f"({currents[-1]:.4g} A against {currents[0]:.4g} A)")
    line = currents[0] + lsb * np.arange(currents.size)
    return (currents - line) / lsb, np.diff(currents) / lsb - 1.0


def codes(code_values, sink_currents):
    """INL, DNL, full scale and zero-code current of a code sweep."""
    code_values, currents = paired(code_values, sink_currents, "code sweep")
    numbers = np.rint(code_values)
    off = np.abs(code_values - numbers) > CODE_SLACK
    if np.any(off):
        raise MeasureError(f"code {code_values[off][0]:.9g} is no whole code")
    numbers = numbers.astype(int)
    counts = np.bincount(numbers[(numbers >= 0) & (numbers <= TOP_CODE)], minlength=CODES)
    strange = sorted(set(numbers[(numbers < 0) | (numbers > TOP_CODE)].tolist()))
    missing = np.flatnonzero(counts == 0).tolist()
    repeated = np.flatnonzero(counts > 1).tolist()
    if strange or missing or repeated:
        raise MeasureError(f"the sweep must hold codes 0 to {TOP_CODE} once each: "
                           f"missing {missing[:8]}, repeated {repeated[:8]}, "
                           f"out of range {strange[:8]}")

    ordered = currents[np.argsort(numbers)]
    inl, dnl = endpoint(ordered)
    return {
        "inl_lsb":       float(np.max(np.abs(inl))),
        "dnl_lsb":       float(np.max(np.abs(dnl))),
        "full_scale_ua": float(ordered[-1] * 1e6),
        "zero_na":       float(ordered[0] * 1e9),
    }


def units(indexed_currents):
    """End-point INL of the 255 unit currents summed in switching order."""
    pairs = list(indexed_currents)
    if not pairs:
        raise MeasureError("no unit currents")
    indices = [index for index, _ in pairs]
    if sorted(indices) != list(range(1, CODES)):
        raise MeasureError(f"unit indices must be 1 to {TOP_CODE} once each, "
                           f"got {len(indices)} indices")
    currents = series([current for _, current in sorted(pairs)], "unit currents")
    inl, _ = endpoint(np.concatenate(([0.0], np.cumsum(currents))))
    return {"inl_lsb": float(np.max(np.abs(inl)))}


# ------------------------------------------------------------------
# Output compliance
# ------------------------------------------------------------------

def compliance(voltages, sink_currents, at=1.65, low=0.5):
    """Largest deviation from I(at) over low..at, in percent."""
    voltages, currents = paired(voltages, sink_currents, "compliance sweep")
    order = np.argsort(voltages)
    voltages, currents = voltages[order], currents[order]
    rising(voltages, "the output voltage sweep")
    if not voltages[0] - EDGE_SLACK <= low < at <= voltages[-1] + EDGE_SLACK:
        raise MeasureError(f"the sweep {voltages[0]:.4g} V to {voltages[-1]:.4g} V does not "
                           f"span {low} V to {at} V")

    reference = float(np.interp(at, voltages, currents))
    if not reference > 0:
        raise MeasureError(f"the output sinks {reference:.4g} A at {at} V")
    window = (voltages >= low - EDGE_SLACK) & (voltages <= at + EDGE_SLACK)
    deviation = np.max(np.abs(currents[window] - reference)) / reference * 100
    return {"deviation_pct": float(deviation)}


# ------------------------------------------------------------------
# Code step
# ------------------------------------------------------------------

def settle(times, sink_currents, t_edge, final, lsb):
    """Time in us from t_edge until the current stays within one LSB of its final value.

    The final value is the operating point at the last code, solved in
    the same run. A record whose last sample lies more than FINAL_SLACK
    LSB from it was cut short, and a slow tail would read as settled.
    """
    times, currents = paired(times, sink_currents, "transient")
    rising(times, "time")
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb!r} is not positive")
    if not np.isfinite(final):
        raise MeasureError(f"final current {final!r} is no number")
    if not times[0] <= t_edge < times[-1]:
        raise MeasureError(f"the edge at {t_edge:.4g} s is outside the record")
    gap = abs(currents[-1] - final) / lsb
    if gap > FINAL_SLACK:
        raise MeasureError(f"the last sample lies {gap:.3g} LSB from the operating point at the "
                           f"final code, more than {FINAL_SLACK}: the record ends too soon")

    error = np.abs(currents - final)
    outside = np.flatnonzero((error > lsb) & (times >= t_edge))
    if outside.size == 0:
        return {"settle_us": 0.0, "final_gap_lsb": float(gap)}

    # crossing between the last sample outside and the next one
    k = outside[-1]
    share = (error[k] - lsb) / (error[k] - error[k + 1])
    crossing = times[k] + share * (times[k + 1] - times[k])
    return {"settle_us": float((crossing - t_edge) * 1e6), "final_gap_lsb": float(gap)}


RECOVERY_SPAN = (0.6, 0.1)  # shares of VBN's largest excursion between which its tail is fitted
RECOVERY_POINTS = 5


def recovery(times, bias, final, t_edge):
    """Time constant in us of VBN's return to its final value after its largest excursion.

    log|VBN - final| is fitted by a straight line over the samples after
    the peak whose distance lies between the two shares of RECOVERY_SPAN.
    """
    times, bias = paired(times, bias, "VBN")
    rising(times, "time")
    if not np.isfinite(final):
        raise MeasureError(f"final VBN {final!r} is no number")
    after = np.flatnonzero(times > t_edge)
    if after.size == 0:
        raise MeasureError(f"no sample after the edge at {t_edge:.4g} s")
    distance = np.abs(bias - final)
    peak = after[np.argmax(distance[after])]
    high, low = (share * distance[peak] for share in RECOVERY_SPAN)
    tail = np.arange(peak, times.size)
    below = np.flatnonzero(distance[tail] < low)
    if below.size == 0:
        raise MeasureError("VBN never comes back within "
                           f"{RECOVERY_SPAN[1]:.0%} of its excursion from the final value")
    tail = tail[:below[0]]
    fitted = tail[distance[tail] <= high]
    if fitted.size < RECOVERY_POINTS:
        raise MeasureError(f"only {fitted.size} samples of VBN's recovery to fit, fewer than "
                           f"{RECOVERY_POINTS}")
    slope = np.polyfit(times[fitted], np.log(distance[fitted]), 1)[0]
    if not slope < 0:
        raise MeasureError("VBN's distance from its final value does not fall")
    return float(-1e6 / slope)


def before(times, values, t_edge):
    k = np.flatnonzero(times <= t_edge)
    if k.size == 0:
        raise MeasureError(f"no sample before the edge at {t_edge:.4g} s")
    if k[-1] == times.size - 1:
        raise MeasureError(f"no sample after the edge at {t_edge:.4g} s")
    return values[k[-1]]


def jumps(times, gate, bias, t_edge, final_gate):
    """VG's shift from before the edge to its final value, and VBN's largest excursion, in mV."""
    times, gate = paired(times, gate, "VG")
    _, bias = paired(times, bias, "VBN")
    rising(times, "time")
    if not np.isfinite(final_gate):
        raise MeasureError(f"final VG {final_gate!r} is no number")
    vg_start = before(times, gate, t_edge)
    vbn_start = before(times, bias, t_edge)
    after = times > t_edge
    return {
        "vg_jump_mv":  float(abs(vg_start - final_gate) * 1e3),
        "vbn_jump_mv": float(np.max(np.abs(bias[after] - vbn_start)) * 1e3),
    }


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------
# The probe is a voltage source from the drive side (a) to the load
# side (b) of the cut, v(b) - v(a) = vi, and a current source into
# a. With vi = 1 the run gives v(a) and v(b); with ii = 1 it gives the
# current that flows on through the source into b. Middlebrook's
# combination of the two then reduces to T = -(va + ib) / (vb + ib),
# which stays finite when the load draws no current.

def tian(drive_voltage, load_voltage, load_current):
    """Complex loop gain, +A0 at low frequency for a negative loop."""
    va = np.asarray(drive_voltage, dtype=complex)
    vb = np.asarray(load_voltage, dtype=complex)
    ib = np.asarray(load_current, dtype=complex)
    if not va.shape == vb.shape == ib.shape or va.ndim != 1 or va.size == 0:
        raise MeasureError("the probe quantities differ in length or are empty")
    if not all(np.all(np.isfinite(v)) for v in (va, vb, ib)):
        raise MeasureError("the probe quantities hold NaN or inf")
    denominator = vb + ib
    if np.any(denominator == 0):
        raise MeasureError("the probe's load side carries no signal")
    return -(va + ib) / denominator


def loop(frequencies, gain):
    """Low-frequency gain in dB, unity-gain frequency in MHz and phase margin in deg."""
    frequencies = series(frequencies, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequencies.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is missing, NaN or of another length than its "
                           "frequencies")
    rising(frequencies, "frequency")
    if frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive")

    magnitude = np.abs(gain)
    dc_gain_db = float(20 * math.log10(max(magnitude[0], FLOOR)))
    if np.all(magnitude < 1):
        print(f"loop gain stays below 1 (largest {magnitude.max():.3g}), so there is no "
              f"unity-gain crossing", file=sys.stderr)
        return {"dc_gain_db": dc_gain_db, "ugb_mhz": 0.0, "pm_deg": 180.0}

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] >= 1 and abs(phase[0]) > 90:
        raise MeasureError(f"loop gain has phase {phase[0]:.1f} deg at {frequencies[0]:.3g} Hz, "
                           f"so the loop is positive feedback there")

    down = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if down.size == 0:
        raise MeasureError(f"loop gain is still {magnitude[-1]:.3g} at {frequencies[-1]:.3g} Hz "
                           f"and never falls through 1")
    if down.size > 1:
        print(f"loop gain falls through 1 at {down.size} frequencies; the margin is taken at "
              f"the first", file=sys.stderr)

    k = down[0]
    lf = np.log10(frequencies[k:k + 2])
    lm = np.log10(magnitude[k:k + 2])
    share = -lm[0] / (lm[1] - lm[0])
    ugb = 10 ** (lf[0] + share * (lf[1] - lf[0]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return {"dc_gain_db": dc_gain_db, "ugb_mhz": float(ugb / 1e6),
            "pm_deg": float(180 + crossing_phase)}
