"""Closed-form noise of the channel, after the noise design method of Kim and Kim.

Noise Performance Design of CMOS Preamplifier for the Active Semiconductor Neural Probe, Section II.2:
the output noise power is the input noise density times the squared response, integrated in closed form
(equations 12 to 14). The response is two poles and one zero. Here it is the closed loop, so the OTA's
own input noise is multiplied by the noise gain of the capacitive feedback, and the noise currents at the
input nodes are referred to the site through the coupling capacitors as i / (omega Cin).
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BAND = (50.0, 5e3)


class ModelError(ValueError):
    pass


# RESPONSE INTEGRALS

def partial_fractions(f1, f2, fz):
    """A and B of |H|^2 = A / (1 + (f/f1)^2) + B / (1 + (f/f2)^2)."""
    if f1 <= 0 or f2 <= 0 or fz <= 0:
        raise ModelError("poles and zero must be positive frequencies")
    if np.isclose(f1, f2):
        raise ModelError("the two poles must differ")
    a = (1 - (f1 / fz) ** 2) / (1 - (f1 / f2) ** 2)
    b = (1 - (f2 / fz) ** 2) / (1 - (f2 / f1) ** 2)
    return a, b


def thermal_integral(f_low, f_high, f1, f2, fz):
    """Integral of |H|^2 df over the band, equation 13."""
    a, b = partial_fractions(f1, f2, fz)

    def antiderivative(f):
        return a * f1 * np.arctan(f / f1) + b * f2 * np.arctan(f / f2)

    return antiderivative(f_high) - antiderivative(f_low)


def flicker_integral(f_low, f_high, f1, f2, fz, alpha=1.0):
    """Integral of |H|^2 / f^alpha df over the band, equation 14 for alpha of 1."""
    if f_low <= 0 or f_high <= f_low:
        raise ModelError("band must satisfy 0 < f_low < f_high")
    a, b = partial_fractions(f1, f2, fz)
    if alpha == 1.0:
        def antiderivative(f):
            return np.log(f) - 0.5 * (a * np.log1p((f / f1) ** 2) + b * np.log1p((f / f2) ** 2))

        return antiderivative(f_high) - antiderivative(f_low)

    def integrand(f):
        return (a / (1 + (f / f1) ** 2) + b / (1 + (f / f2) ** 2)) / f ** alpha

    value, _ = integrate.quad(integrand, f_low, f_high, limit=200)
    return value


def current_integral(f_low, f_high, cin):
    """Integral of 1 / (2 pi f Cin)^2 df: a white current at an input node, referred to the site."""
    return (1 / f_low - 1 / f_high) / (2 * np.pi * cin) ** 2


# CHANNEL

@dataclass
class Device:
    gm: float          # S
    white: float       # drain-current white density, A^2/Hz
    k: float           # flicker coefficient of N(f) = K / (Cox W L f^alpha), V^2 F
    alpha: float
    area: float        # W L, m^2
    cox: float         # F/m^2


@dataclass
class Channel:
    pair: Device
    load: Device
    cin: float                     # F, each side
    cf: float                      # F, each side
    cp: float                      # F, input pair gate capacitance at each input
    gate_noise: float              # gate-current noise density at each input, A^2/Hz
    sink_current: float            # DC current of each sink, A
    pseudo_resistance: float       # small-signal resistance of each pseudo-resistor, Ohm
    temp: float                    # C
    f_high: float = 6.3e3
    f_second: float = 1e6
    f_zero: float = 2e5
    electrode_ce: float = 1e-9
    other_uvrms: float = 0.0       # second stage, bias and vref, referred to the input
    band: tuple = field(default=BAND)

    @property
    def noise_gain(self):
        return (self.cin + self.cf + self.cp) / self.cin

    @property
    def electrode_gain(self):
        return self.electrode_ce / (self.electrode_ce + self.cin)


def parts(channel):
    """Input-referred noise power of each source over the band, V^2, referred to the site."""
    f_low, f_high = channel.band
    pair, load = channel.pair, channel.load
    ratio = load.gm / pair.gm
    refer = (channel.noise_gain / channel.electrode_gain) ** 2
    response = (f_low, f_high, channel.f_high, channel.f_second, channel.f_zero)

    # OTA white noise: both halves of pair and load, as drain current over gm1
    thermal_pair = 2 * pair.white / pair.gm ** 2 * thermal_integral(*response) * refer
    thermal_load = 2 * load.white / pair.gm ** 2 * thermal_integral(*response) * refer

    # Flicker, equation 6 with the fitted K and alpha of each device
    flicker_pair = 2 * pair.k / (pair.cox * pair.area) * flicker_integral(*response, pair.alpha) * refer
    flicker_load = (2 * load.k / (load.cox * load.area) * ratio ** 2
                    * flicker_integral(*response, load.alpha) * refer)

    # Currents at both input nodes
    temperature = channel.temp + 273.15
    per_node = current_integral(f_low, f_high, channel.cin) / channel.electrode_gain ** 2
    gate = 2 * channel.gate_noise * per_node
    sink = 2 * 2 * CHARGE * channel.sink_current * per_node
    pseudo = 2 * 4 * BOLTZMANN * temperature / channel.pseudo_resistance * per_node

    return {
        "pair_thermal": thermal_pair,
        "load_thermal": thermal_load,
        "pair_flicker": flicker_pair,
        "load_flicker": flicker_load,
        "gate_shot": gate,
        "sink_shot": sink,
        "pseudo_resistors": pseudo,
        "other": (channel.other_uvrms * 1e-6) ** 2,
    }


def input_uvrms(channel):
    return 1e6 * np.sqrt(sum(parts(channel).values()))
