"""The channel's transfer, one function a term.

cds_out = vclamp + clamp_step + G (far_signal - far_reset), where each far-end level is the
follower's image of a hold level, and each hold level is the input plus its sample's pedestal.
Every function names its equation in its docstring; the parameters are in model.parameters.
"""

import math

import numpy as np

from .parameters import CENTRE_FAR, CENTRE_HOLD

BOLTZMANN = 1.380649e-23
CODES = 64


def polynomial(coefficients, x, centre):
    """c0 + c1 (x - centre) + c2 (x - centre)^2 + ..."""
    offset = np.asarray(x, dtype=float) - centre
    return sum(c * offset ** power for power, c in enumerate(coefficients))


def held(level, pedestal):
    """V_hold = V_in + p0 + p1 (V_in - 1.7) + p2 (V_in - 1.7)^2, the bootstrapped sample."""
    return np.asarray(level, dtype=float) + polynomial(pedestal, level, CENTRE_HOLD)


def far_reset(hold, follower):
    """V_far = f0 + f1 (V_hold - 1.7) + f2 (V_hold - 1.7)^2: inp shares the hold charge after its
    reset to REFN, and the dual loop copies inp to the far end."""
    return polynomial(follower, hold, CENTRE_HOLD)


def far_signal(hold, far_of_reset, follower, signal_offset):
    """V_far,sig = f(V_hold) + d0 + d1 (V_far,rst - 2.0): the slot-b read starts with the loop still
    on the reset level, which moves the charge that inp shares."""
    return far_reset(hold, follower) + polynomial(signal_offset, far_of_reset, CENTRE_FAR)


def vclamp(code, refn, refp):
    """vclamp = REFN + code (REFP - REFN) / 64, the string dac's tap."""
    return refn + np.asarray(code, dtype=float) * (refp - refn) / CODES


def sampled(far_of_reset, far_of_signal, clamp_level, clamp_step, sampler_gain):
    """cds_out = vclamp + s0 + s1 (V_far,rst - 2.0) + g1 dV + g2 dV^2 with dV = V_far,sig - V_far,rst:
    the clamp leaves a step that depends on the level it opens at, then the sampler's capacitor
    divides the far end's change against the output node's own capacitance."""
    change = np.asarray(far_of_signal) - np.asarray(far_of_reset)
    step = polynomial(clamp_step, far_of_reset, CENTRE_FAR)
    return clamp_level + step + sampler_gain[0] * change + sampler_gain[1] * change ** 2


def settling_error(time, step, settling):
    """e(t) = dV [exp(-t/tau1) (a cos 2 pi f t + b sin 2 pi f t) + w exp(-t/tau2)]: the far end's
    distance from its final level a time t after the bus enable or the read edge."""
    time = np.asarray(time, dtype=float)
    s = settling
    phase = 2 * np.pi * s.ring_hz * time
    ring = np.exp(-time / s.ring_tau) * (s.ring[0] * np.cos(phase) + s.ring[1] * np.sin(phase))
    return step * (ring + s.tail * np.exp(-time / s.tail_tau))


def settling_time(step, settling, tolerance=1e-3, resolution=0.05e-9):
    """The last time at which |e(t)| exceeds the tolerance, on a grid of the given resolution."""
    end = 20 * max(settling.ring_tau, settling.tail_tau)
    time = np.arange(0.0, end, resolution)
    outside = np.nonzero(np.abs(settling_error(time, step, settling)) > tolerance)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise ValueError("the fitted response does not reach the tolerance")
    return float(time[outside[-1] + 1]) if len(outside) else 0.0


def remaining(time, step, rise, fall):
    """The settling error left a time after a step, with the rising or the falling edge's response."""
    step = np.asarray(step, dtype=float)
    return np.where(step > 0, settling_error(time, step, rise), settling_error(time, step, fall))


def ktc(farads, kelvin):
    """sqrt(kT/C), the rms noise that a switch leaves on a capacitor when it opens."""
    return math.sqrt(BOLTZMANN * kelvin / farads)


def ktc_input_referred(hold_farads, sampling_farads, gain, sampler_gain, kelvin):
    """Two hold samples, sqrt(2) kT/Ch, and the clamp's sample on the sampler's node, kT/(Cs/g1),
    referred to the input by the channel's gain G."""
    clamp_node = sampling_farads / sampler_gain
    return math.sqrt(2 * ktc(hold_farads, kelvin) ** 2 + (ktc(clamp_node, kelvin) / gain) ** 2)


def cds_out(reset, signal, code, parameters, residual_reset=0.0, residual_signal=0.0):
    """One pixel through the channel: samples, reads, far-end levels, sampler.

    The residuals are the far end's remaining settling error at the clamp's opening and at
    ovalid's fall, subtracted from the settled levels."""
    p = parameters
    hold_reset = held(reset, p.pedestal_reset)
    hold_signal = held(signal, p.pedestal_signal)
    far_r = far_reset(hold_reset, p.follower) - residual_reset
    far_s = far_signal(hold_signal, far_r, p.follower, p.signal_offset) - residual_signal
    return sampled(far_r, far_s, vclamp(code, p.refn, p.refp), p.clamp_step, p.sampler_gain)


def gain(parameters, level=CENTRE_HOLD):
    """G = dcds_out/dV_sig at a signal level: (1 + pedestal slope) f' g."""
    step = 1e-4
    high = cds_out(2.2, level + step, 32, parameters)
    low = cds_out(2.2, level - step, 32, parameters)
    return float((high - low) / (2 * step))
