import math

import numpy

from longleaf.synth import leapfrog


def equation(q, ratio):
    """Relative Q error (QL - QI) / QI of Eq. 1 of "A multi-standard active-RC filter with accurate
    tuning system" (section 2.1), for an amplifier gain-bandwidth of ratio times the filter's bandwidth."""
    if q <= 0:
        raise ValueError(f"pole Q {q} is not above 0")
    denominator = ratio / (2 * q) - 1
    if denominator <= 0:
        raise ValueError(f"a gain-bandwidth of {ratio} times the bandwidth is under 2 Q = {2 * q:g}, where Eq. 1 has no meaning")
    return 1 / denominator


def needed(q, error):
    """Gain-bandwidth over bandwidth that Eq. 1 asks for a relative Q error."""
    if error <= 0:
        raise ValueError(f"Q error {error} is not above 0")
    return 2 * q * (1 + 1 / error)


def biquad(q):
    """Two-integrator loop of pole Q q and unit pole frequency, as leapfrog taps and values."""
    return [[(-1, 1.0), (0, -1 / q), (1, -1.0)], [(0, 1.0)]], [1.0, 1.0]


def pole_qs(response, corner, spread=5.0):
    """Q of each complex pole pair within a factor spread of the corner, lowest first."""
    omega = 2 * math.pi * corner
    poles = response.poles()
    near = [p for p in poles if omega / spread < abs(p) < omega * spread and p.imag > 0]
    return sorted(abs(p) / (-2 * p.real) for p in near)


def model_error(q, ratio, device, corner=1e6, resistor=1e5):
    """Relative Q error of a two-integrator loop built from device, with ft = ratio x corner."""
    inputs, values = biquad(q)
    device = device.scaled(ft=ratio * corner)
    response, _ = leapfrog.filter_network(leapfrog.stages(inputs, values, corner, resistor), [device] * 2)
    found = pole_qs(response, corner)
    if len(found) != 1:
        raise ValueError(f"the loop of Q {q} has {len(found)} complex pole pairs near its corner, expected 1")
    return found[0] / q - 1
