"""Averaged equations of one injection-locked Pierce core (2:1, direct injection).

A switch of conductance G0 + G1 cos(2 w t) across a tank of capacitance C, on a core whose M1 draws
i = a1 v + a2 v^2 + a3 v^3 about its oscillating operating point, gives for v = a cos(w t + theta):

    theta' = dw - W sin(2 theta)                        W = G1 / 4C, the one-sided lock range
    a'     = a (sigma - W cos(2 theta) - sigma a^2 / amp^2),  sigma = (a1 - g_loss) / 2C

(Oscillator Modeling and Phase Noise, section 2.3 and appendix A2.2 to A2.4, method of averaging).
G0 moves the tank's frequency, which is the pull. C is the capacitance that the core's frequency answers
with, measured with a probe capacitor across the tank; on the heavily loaded Pierce tank it lies about
a tenth above 1/(L1 w^2). The current-fed core limits its swing by its feed,
not by M1's curvature, so the amplitude grows at M1's small-signal rate against the coil's loss and
settles at the swing measured on the transistors (amp).
"""

import math

import numpy as np

TWO_PI = 2.0 * math.pi


def half_range(g1, c):
    """one-sided lock range in rad/s of the output"""
    return g1 / (4.0 * c)


def cubic_gm(a1, a3, amplitude):
    """fundamental transconductance of the cubic at amplitude a"""
    return a1 + 0.75 * a3 * amplitude ** 2


def theta_rate(theta, detuning, w):
    return detuning - w * np.sin(2.0 * theta)


def advance_theta(theta, detuning, w, h):
    """theta after h at constant detuning, midpoint rule; h is one output cycle or less"""
    middle = theta + 0.5 * h * theta_rate(theta, detuning, w)
    return theta + h * theta_rate(middle, detuning, w)


def growth_rate(a1, g_loss, c):
    """small-signal growth rate of the amplitude: M1's transconductance against the tank's loss"""
    return (a1 - g_loss) / (2.0 * c)


def advance_amplitude(amplitude, theta, w, sigma, decay, amp, running, h):
    """a after h, theta held. Running, a' = a (sigma - w cos 2 theta - sigma a^2 / amp^2), which settles
    at the measured swing amp; stopped (en low), a' = -decay a. Solved exactly in a^2, since the growth
    rate is several times an output cycle's inverse"""
    p = np.where(running, sigma, -decay) - w * np.cos(2.0 * theta)
    q = np.where(running, sigma / amp ** 2, 0.0)
    u0 = np.maximum(amplitude, 1e-9) ** 2
    grow = np.exp(-2.0 * p * h)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        settled = np.where(np.abs(p) > 1e-3, p / np.where(q > 0, q, 1.0), 0.0)
        u = np.where(q > 0, settled / (1.0 + (settled / u0 - 1.0) * grow), u0 / grow)
    return np.sqrt(np.clip(np.nan_to_num(u, nan=0.0, posinf=0.0), 0.0, None))


def lock_point(detuning, w):
    """theta0 with sin(2 theta0) = dw / W, or None outside the lock range"""
    ratio = detuning / w
    if abs(ratio) >= 1.0:
        return None
    return 0.5 * math.asin(ratio)


def wrap(angle):
    """into (-pi, pi]"""
    return np.pi - np.mod(np.pi - angle, TWO_PI)


def lock_error(theta, detuning, w):
    """distance in rad of the output from the nearer of the two lock points, pi apart; pi/2 when
    no lock point exists"""
    theta0 = lock_point(detuning, w)
    if theta0 is None:
        return 0.5 * math.pi
    return abs(float(wrap(2.0 * (theta - theta0)))) / 2.0
