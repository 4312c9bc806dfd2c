"""Least-squares fits of the model's parameters to what the block benches printed."""

import numpy as np

from . import channel
from .parameters import Settling


class BadFit(Exception):
    pass


def polynomial(x, y, degree, centre):
    """Coefficients c0.. of y = sum c_k (x - centre)^k, and the worst residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(np.unique(np.round(x, 6))) <= degree:
        raise BadFit(f"{len(np.unique(x))} distinct points can't fix {degree + 1} coefficients")
    matrix = np.vander(x - centre, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return list(coefficients), float(np.max(np.abs(matrix @ coefficients - y)))


def reads(holds, fars, signal, far_of_reset, centre_hold, centre_far):
    """Follower f0 f1 f2 from every read and the slot-b offset d0 d1 from the signal reads.

    A reset read gives far = f(hold); a signal read gives far = f(hold) + d0 + d1 (far_rst - 2.0).
    """
    holds, fars = np.asarray(holds, dtype=float), np.asarray(fars, dtype=float)
    signal, far_of_reset = np.asarray(signal, dtype=bool), np.asarray(far_of_reset, dtype=float)
    x = holds - centre_hold
    matrix = np.column_stack([np.ones_like(x), x, x ** 2, signal * 1.0, signal * (far_of_reset - centre_far)])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BadFit("the reads can't separate the follower from the slot-b offset")
    coefficients, *_ = np.linalg.lstsq(matrix, fars, rcond=None)
    worst = float(np.max(np.abs(matrix @ coefficients - fars)))
    return list(coefficients[:3]), list(coefficients[3:]), worst


def sampler(far_reset, far_signal, output, centre_far):
    """Clamp step s0 s1 and sampler gain g1 g2 of output - vclamp = s0 + s1 (far_rst - 2.0) + g1 dV + g2 dV^2."""
    far_reset, far_signal = np.asarray(far_reset, dtype=float), np.asarray(far_signal, dtype=float)
    change = far_signal - far_reset
    matrix = np.column_stack([np.ones_like(change), far_reset - centre_far, change, change ** 2])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BadFit("the reads can't separate the clamp's step from the sampler's gain")
    coefficients, *_ = np.linalg.lstsq(matrix, np.asarray(output, dtype=float), rcond=None)
    worst = float(np.max(np.abs(matrix @ coefficients - output)))
    return list(coefficients[:2]), list(coefficients[2:]), worst


def ramp_farads(closed_amps, open_amps, volts_per_second):
    """The capacitance that a ramp charges through a closed switch and not through the open one.

    Currents are ngspice's source branch currents, negative while the source charges its load."""
    farads = (open_amps - closed_amps) / volts_per_second
    if not np.isfinite(farads) or farads <= 0:
        raise BadFit(f"a ramp of {volts_per_second:g} V/s drew {closed_amps:g} A closed and {open_amps:g} A open")
    return float(farads)


def settling(pieces, floor=2e-4):
    """The far end's step response e(t)/dV = exp(-t/tau1) (a cos 2 pi f t + b sin 2 pi f t)
    + w exp(-t/tau2), a damped pair and a real tail.

    pieces: (time after the step's reference in s, error over the step) arrays, one per edge.
    Points under 30 % of the step count down to the floor. Each is weighted by the envelope of the
    error from there on, so the tail that sets the settling time weighs as much as the start and a
    zero crossing of an overshoot does not.
    """
    times, errors, envelopes = [], [], []
    for time, error in pieces:
        envelope = np.maximum.accumulate(np.abs(error)[::-1])[::-1]
        keep = (envelope < 0.3) & (envelope > floor) & (time > 0)
        if np.count_nonzero(keep) < 10:
            raise BadFit("a step has fewer than 10 points between 30 % and the floor")
        times.append(time[keep])
        errors.append(error[keep])
        envelopes.append(envelope[keep])
    time, error, weight = np.concatenate(times), np.concatenate(errors), 1 / np.concatenate(envelopes)

    def solve(ring_tau, frequency, tail_tau):
        phase = 2 * np.pi * frequency * time
        decay = np.exp(-time / ring_tau)
        basis = np.column_stack([decay * np.cos(phase), decay * np.sin(phase), np.exp(-time / tail_tau)])
        weights, *_ = np.linalg.lstsq(basis * weight[:, None], error * weight, rcond=None)
        return float(np.sum(((basis @ weights - error) * weight) ** 2)), weights

    # a coarse grid, then three finer ones around the best point
    best = None
    ring_taus = tail_taus = np.geomspace(1e-9, 300e-9, 20)
    frequencies = np.concatenate([[0.0], np.geomspace(1e6, 200e6, 20)])
    for level in range(4):
        for ring_tau in ring_taus:
            for frequency in frequencies:
                for tail_tau in tail_taus:
                    misfit, weights = solve(ring_tau, frequency, tail_tau)
                    if best is None or misfit < best[0]:
                        best = (misfit, ring_tau, frequency, tail_tau, weights)
        span = 1.6 ** (1 / (level + 1))
        _, ring_tau, frequency, tail_tau, _ = best
        ring_taus = ring_tau * np.geomspace(1 / span, span, 9)
        tail_taus = tail_tau * np.geomspace(1 / span, span, 9)
        frequencies = frequency * np.geomspace(1 / span, span, 9) if frequency else np.geomspace(1e5, 2e6, 9)
    misfit, ring_tau, frequency, tail_tau, weights = best
    fitted = Settling(ring_tau=float(ring_tau), ring_hz=float(frequency), ring=[float(weights[0]), float(weights[1])],
                      tail_tau=float(tail_tau), tail=float(weights[2]))
    return fitted, float(np.sqrt(misfit / len(time)))


def step_pieces(time, level, steps):
    """For each (start, end, final) of a step, the time after start and the error over the step."""
    pieces = []
    for start, end, before, final in steps:
        inside = (time > start) & (time < end)
        step = final - before
        if abs(step) < 0.1:
            raise BadFit(f"the step at {start * 1e9:.0f} ns is only {step * 1e3:.1f} mV")
        pieces.append((time[inside] - start, (final - level[inside]) / step))
    return pieces


def settle_time_ns(settling):
    return channel.settling_time(1.0, settling) * 1e9
