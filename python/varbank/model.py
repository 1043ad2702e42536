"""Yield and access-time model of var_bank at one corner, from block sweeps.

Every failure mechanism is a margin with a mean and a sigma taken over an array of
independently drawn instances, and fails with its Gaussian tail. A bit fails if any
mechanism fails. Access time is the sum of the read chain's stages.
"""
import math

import numpy as np

from . import trim

FAILURE_TARGET = 1e-6
READ_PHASE_NS = 10.0
UNSELECTED_PORTS = 15
# the read current row's floor on read current over the leakage of the unselected ports
RATIO_FLOOR = 20.0
# the largest step of a Va sweep that a Vmin may be read from
VA_STEP = 0.1

STAGES = ("clock_to_rd", "rd_to_sae_raw", "sae_raw_to_sae", "sae_to_dout")


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value!r}")
    return value


def gaussian_tail(mean, sigma):
    """P(margin < 0) for a Gaussian margin: Q(mean / sigma) = erfc(mean / (sigma sqrt 2)) / 2."""
    mean = _finite(mean, "margin mean")
    sigma = _finite(sigma, "margin sigma")
    if sigma <= 0:
        raise ValueError(f"margin sigma must be positive, got {sigma!r}: a sweep without spread has no tail")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2.0)))


def mean_sigma(samples, name="samples"):
    """Sample mean and sigma (n - 1 in the denominator) of at least two finite values."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name}: at least two values needed, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: non-finite value")
    return float(values.mean()), float(values.std(ddof=1))


def margin_failure(samples, name="margin"):
    """Failure of a margin from its samples: Q(mean / sigma)."""
    return gaussian_tail(*mean_sigma(samples, name))


def bit_failure(probabilities):
    """A bit fails if any mechanism fails: 1 - prod(1 - p_k)."""
    survive = 1.0
    for name, probability in dict(probabilities).items():
        probability = _finite(probability, name)
        if not 0.0 <= probability <= 1.0:
            raise ValueError(f"{name}: probability {probability!r} outside 0..1")
        survive *= 1.0 - probability
    return 1.0 - survive


# cell margins

def write_margins(vmax, flips):
    """Write margin of each cell: vmax - V_flip, the wordline level that flips it."""
    return [vmax - _finite(flip, "flipping level") for flip in flips]


def ratio_margin(read_a, leak_a, ports=UNSELECTED_PORTS, floor=RATIO_FLOOR):
    """Log ratio margin: ln(I_read / (ports x I_leak)) - ln(floor), a draw of each."""
    read_a, leak_a = abs(_finite(read_a, "read current")), abs(_finite(leak_a, "leakage"))
    if read_a == 0 or leak_a == 0:
        raise ValueError("read current and leakage must be non-zero")
    return math.log(read_a / (ports * leak_a)) - math.log(floor)


def ratio_failure(reads_a, leaks_a, ports=UNSELECTED_PORTS, floor=RATIO_FLOOR):
    """Q of the log ratio margin, with ln I_read and ln I_leak drawn independently.

    mean = mean(ln I_read) - mean(ln I_leak) - ln(ports x floor)
    sigma = sqrt(sigma(ln I_read)^2 + sigma(ln I_leak)^2)
    """
    read_mean, read_sigma = mean_sigma(np.log(np.abs(reads_a)), "ln read current")
    leak_mean, leak_sigma = mean_sigma(np.log(np.abs(leaks_a)), "ln leakage")
    mean = read_mean - leak_mean - math.log(ports * floor)
    return gaussian_tail(mean, math.hypot(read_sigma, leak_sigma))


# sense timing

def discharge_time(capacitance, rbl, current, va, trip):
    """Time for a read port to take the RBL from va down to trip: C x integral dV / I(V).

    rbl holds the bitline levels of the port's current sweep, rising; current its
    magnitudes at those levels.
    """
    rbl = np.asarray(rbl, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    capacitance = _finite(capacitance, "capacitance")
    if rbl.ndim != 1 or rbl.shape != current.shape or rbl.size < 2:
        raise ValueError("rbl and current must be 1-D sweeps of one length, 2 points at least")
    if not np.all(np.diff(rbl) > 0):
        raise ValueError("the rbl sweep must rise")
    if capacitance <= 0:
        raise ValueError(f"capacitance must be positive, got {capacitance!r}")
    if not rbl[0] <= trip < va <= rbl[-1]:
        raise ValueError(f"the sweep {rbl[0]:.3g} to {rbl[-1]:.3g} V does not span trip {trip:.3g} to va {va:.3g} V")
    levels = np.concatenate(([trip], rbl[(rbl > trip) & (rbl < va)], [va]))
    inverse = 1.0 / np.interp(levels, rbl, current)
    if not np.all(np.isfinite(inverse)):
        raise ValueError("the port carries no current between trip and va")
    return capacitance * float(np.sum(np.diff(levels) * (inverse[1:] + inverse[:-1]) / 2.0))


def master_times(rwl_on, discharges, resolves):
    """When each instance's master has taken a 0: t_m2,i = t_rwl_on + t_discharge,i + t_resolve,i.

    t_discharge,i takes the rbl from va to latch i's own trip through port i, and t_resolve,i
    runs from that trip to latch i's m2 through va/2, in a 0-read after a 1.
    """
    discharges = [_finite(time, "discharge time") for time in discharges]
    resolves = [_finite(time, "resolve time") for time in resolves]
    if len(discharges) != len(resolves):
        raise ValueError(f"{len(discharges)} discharge times against {len(resolves)} resolve times")
    rwl_on = _finite(rwl_on, "wordline time")
    return [rwl_on + discharge + resolve for discharge, resolve in zip(discharges, resolves)]


def zero_read_margin(sae_times, masters, closings, noise_times):
    """0-read after a 1, judged as the capture bench judges it: margin = t_sae + t_close,i - t_m2,i.

    Latch i's master closes when its own saeb falls through va/2, t_close,i after sae rises
    through va/2. t_close,i and t_m2,i belong to one latch and are taken together; t_sae comes
    from an independent replica array, and the latch's noise enters as a time
    sigma_noise,i = C sigma_v / I_i(trip):
    mean = mean(t_sae) - mean(t_m2 - t_close)
    sigma = sqrt(sigma(t_sae)^2 + sigma(t_m2 - t_close)^2 + mean(sigma_noise)^2)
    """
    masters = [_finite(time, "master time") for time in masters]
    closings = [_finite(time, "closing delay") for time in closings]
    if len(masters) != len(closings):
        raise ValueError(f"{len(masters)} master times against {len(closings)} closing delays")
    sae_mean, sae_sigma = mean_sigma(sae_times, "sae time")
    lag_mean, lag_sigma = mean_sigma([master - closing for master, closing in zip(masters, closings)],
                                     "master time less closing delay")
    noise = np.asarray(noise_times, dtype=float)
    if noise.size == 0 or not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise ValueError("noise times must be finite and not negative")
    sigma = math.sqrt(sae_sigma**2 + lag_sigma**2 + float(noise.mean()) ** 2)
    return sae_mean - lag_mean, sigma


def zero_read_failure(sae_times, masters, closings, noise_times):
    """Q(mean / sigma) of the 0-read margin t_sae + t_close - t_m2."""
    return gaussian_tail(*zero_read_margin(sae_times, masters, closings, noise_times))


def droop_failure(va, trips, leaks_a, closing_after_rwl, capacitance, noise_v, ports=UNSELECTED_PORTS):
    """1-read: the floating RBL must stay above the sense trip until the master closes.

    margin = va - V_trip - ports x I_leak x t / C
    mean = va - mean(V_trip) - ports x mean(I_leak) x t / C
    sigma = sqrt(sigma(V_trip)^2 + sigma_noise^2 + ports x (sigma(I_leak) x t / C)^2)
    """
    trip_mean, trip_sigma = mean_sigma(trips, "sense trip")
    leak_mean, leak_sigma = mean_sigma(np.abs(leaks_a), "leakage")
    scale = closing_after_rwl / capacitance
    mean = va - trip_mean - ports * leak_mean * scale
    sigma = math.sqrt(trip_sigma**2 + noise_v**2 + ports * (leak_sigma * scale) ** 2)
    return gaussian_tail(mean, sigma)


# access

def access_time(stages):
    """Clock to data: t_clock_to_rd + t_rd_to_sae_raw + t_sae_raw_to_sae + t_sae_to_dout."""
    missing = [name for name in STAGES if name not in stages]
    if missing:
        raise ValueError(f"missing stage delays: {', '.join(missing)}")
    return sum(_finite(stages[name], name) for name in STAGES)


def capture_failure(access_ns, phase_ns=READ_PHASE_NS):
    """A read whose data is not out within the read phase fails outright."""
    return 0.0 if access_ns <= phase_ns else 1.0


def access_error_pct(model_ns, slice_ns, macro_ns, least_codes=3):
    """Largest |model - transistors| / transistors in percent, over the slice's codes and the macro's.

    slice_ns maps each code that column_slice read correctly to its access time, and macro_ns
    the model's chosen code to the whole macro's. A wrong read is left out, so the figure is
    None with fewer than least_codes slice codes or without the macro.
    """
    if len(slice_ns) < least_codes or len(macro_ns) != 1:
        return None
    errors = []
    for code, measured in [*sorted(slice_ns.items()), *macro_ns.items()]:
        if code not in model_ns:
            raise ValueError(f"the model has no access time at code {code}")
        measured = _finite(measured, f"access at code {code}")
        if measured <= 0:
            raise ValueError(f"access at code {code} must be positive, got {measured!r}")
        errors.append(abs(_finite(model_ns[code], f"model access at code {code}") - measured) / measured)
    return 100.0 * max(errors)


# trim and Vmin

def chosen_code(sense_failures, target=FAILURE_TARGET):
    """The trim procedure on the model: codes whose sense failure is under target pass."""
    if sorted(sense_failures) != list(range(trim.CODES)):
        raise ValueError(f"sense failures needed for codes 0..{trim.CODES - 1}, got {sorted(sense_failures)}")
    return trim.choose_code([sense_failures[code] < target for code in range(trim.CODES)])


def vmin(failures, target=FAILURE_TARGET, step=VA_STEP):
    """Lowest swept Va whose failure is under target with every higher swept Va passing.

    failures maps Va to per-bit failure, None where the point could not be evaluated
    (it fails). None when the top point fails. The sweep must not step more than step.
    """
    levels = sorted(failures)
    if len(levels) < 2:
        raise ValueError("a Vmin needs a sweep of two Va points at least")
    gaps = [round(high - low, 9) for low, high in zip(levels, levels[1:])]
    if max(gaps) > step + 1e-9:
        raise ValueError(f"the Va sweep has a hole of {max(gaps):.3g} V, more than {step:g} V")
    lowest = None
    for level in reversed(levels):
        failure = failures[level]
        if failure is None or not failure < target:
            break
        lowest = level
    return lowest
