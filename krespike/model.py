"""Closed-form noise of the channel, after the noise design method of Kim and Kim.

Noise Performance Design of CMOS Preamplifier for the Active Semiconductor Neural Probe, Section II.2:
the output noise power is the input noise density times the squared response, integrated in closed form
(equations 12 to 14). The response is two poles and one zero. Here it is the closed loop, so the OTA's
own input noise is multiplied by the noise gain of the capacitive feedback, and the noise currents at the
input nodes are referred to the site through the coupling capacitors as i / (omega Cin).
"""

from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, special

from krespike import measure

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


def power_integral(f_low, f_high, exponent):
    """Integral of f^-exponent df over the band."""
    if f_low <= 0 or f_high <= f_low:
        raise ModelError("band must satisfy 0 < f_low < f_high")
    if np.isclose(exponent, 1.0, rtol=0, atol=1e-12):
        return float(np.log(f_high / f_low))
    rise = 1.0 - exponent
    return float((f_high ** rise - f_low ** rise) / rise)


def pole_integral(f_low, f_high, exponent, pole):
    """Integral of f^-exponent / (1 + (f/pole)^2) df over the band.

    Below an exponent of 2 this is a hypergeometric function. Above it, f^-e / (1 + u) is split into
    f^-e - f^(2-e) / (pole^2 (1 + u)), which lowers the exponent by 2 and avoids the poles of 2F1.
    """
    if pole <= 0:
        raise ModelError("a pole must be a positive frequency")
    if exponent >= 2.0:
        return power_integral(f_low, f_high, exponent) - pole_integral(f_low, f_high, exponent - 2.0, pole) / pole**2
    if f_low <= 0 or f_high <= f_low:
        raise ModelError("band must satisfy 0 < f_low < f_high")
    if np.isclose(exponent, 1.0, rtol=0, atol=1e-12):
        def antiderivative(f):
            return np.log(f) - 0.5 * np.log1p((f / pole) ** 2)
    else:
        rise = 1.0 - exponent

        def antiderivative(f):
            return f**rise / rise * special.hyp2f1(1.0, rise / 2, 1.0 + rise / 2, -((f / pole) ** 2))
    return float(antiderivative(f_high) - antiderivative(f_low))


def response_integral(f_low, f_high, exponent, f1, f2, fz):
    """Integral of |H|^2 / f^exponent df over the band, with H two poles and one zero (equations 12 to 14)."""
    a, b = partial_fractions(f1, f2, fz)
    return a * pole_integral(f_low, f_high, exponent, f1) + b * pole_integral(f_low, f_high, exponent, f2)


def thermal_integral(f_low, f_high, f1, f2, fz):
    """Integral of |H|^2 df over the band, equation 13."""
    return response_integral(f_low, f_high, 0.0, f1, f2, fz)


def flicker_integral(f_low, f_high, f1, f2, fz, alpha=1.0):
    """Integral of |H|^2 / f^alpha df over the band, equation 14 for alpha of 1."""
    if f_low <= 0 or f_high <= f_low:
        raise ModelError("band must satisfy 0 < f_low < f_high")
    return response_integral(f_low, f_high, alpha, f1, f2, fz)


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
    other_uvrms: float = 0.0       # second stage, bias and vref, referred to the input
    band: tuple = field(default=BAND)

    @property
    def noise_gain(self):
        return (self.cin + self.cf + self.cp) / self.cin


def parts(channel):
    """Input-referred noise power of each source over the band, V^2, referred to the site."""
    f_low, f_high = channel.band
    pair, load = channel.pair, channel.load
    ratio = load.gm / pair.gm
    refer = channel.noise_gain ** 2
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
    per_node = current_integral(f_low, f_high, channel.cin)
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


# SPECTRA
# A density is a list of terms (coefficient, exponent), each coefficient / f^exponent, so that every
# referral is a scale and a shift of the exponent, and every band power stays in closed form.

FIT_EXPONENTS = np.arange(0.5, 2.5 + 1e-9, 0.005)
FIT_MISFIT = 0.05


def density(terms, f):
    f = np.asarray(f, dtype=float)
    return sum(coefficient * f ** -exponent for coefficient, exponent in terms)


def scaled(terms, factor, shift=0.0):
    """Terms times factor / f^shift."""
    return [(coefficient * factor, exponent + shift) for coefficient, exponent in terms]


def band_power(terms, band=BAND):
    """Integral of the density over the band."""
    return sum(coefficient * power_integral(band[0], band[1], exponent) for coefficient, exponent in terms)


def output_power(terms, gain, response, band=BAND):
    """Integral of gain^2 |H|^2 times the density over the band, with response = (f1, f2, fz)."""
    return gain**2 * sum(coefficient * response_integral(band[0], band[1], exponent, *response)
                         for coefficient, exponent in terms)


def fit_power_law(f, values, band=(1.0, 1e5)):
    """White floor, amplitude and exponent of values = white + amplitude / f^exponent within band.

    The exponent is searched on a fine grid, and for each one the two coefficients come from a
    non-negative least-squares fit of the relative error."""
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.shape != values.shape:
        raise ModelError(f"frequency and density must be 1-D of one length (have {f.shape} and {values.shape})")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise ModelError("frequency or density holds NaN or infinite values")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 10:
        raise ModelError(f"{np.count_nonzero(inside)} points from {band[0]:g} to {band[1]:g} Hz, at least 10 needed")
    f, values = f[inside], values[inside]
    if np.any(values <= 0):
        raise ModelError("density is zero or negative")

    best = None
    for exponent in FIT_EXPONENTS:
        basis = np.column_stack([np.ones_like(f), f ** -exponent]) / values[:, None]
        coefficients, _ = optimize.nnls(basis, np.ones_like(f))
        misfit = float(np.sqrt(np.mean((basis @ coefficients - 1) ** 2)))
        if best is None or misfit < best[0]:
            best = (misfit, coefficients, float(exponent))
    misfit, (white, amplitude), exponent = best
    if misfit > FIT_MISFIT:
        raise ModelError(f"density is not a white floor plus a power law (rms misfit {misfit:.3g})")
    return [(float(white), 0.0), (float(amplitude), exponent)]


def white_and_flicker(white, amplitude, alpha):
    return [(white, 0.0), (amplitude, alpha)]


# CHANNEL FROM BLOCK BENCHES

@dataclass
class Measured:
    """Parameters of one corner, each from a block simulation at that corner."""

    gm1: float                 # S, one input device
    gm3: float                 # S, one mirror device
    pair: list                 # drain-current densities of both input devices, A^2/Hz terms each
    load: list                 # drain-current densities of both mirror devices
    gain: float                # site to out at 1 kHz, V/V
    noise_gain: float          # OTA input to out at 1 kHz, V/V
    cf: dict                   # F by input node, 1 / (omega out / i) for a current injected there
    response: tuple            # f1, f2, fz of the closed loop, Hz
    midband: float             # V/V, the gain that the response scales, below its poles
    f_low: float               # Hz
    nodes: dict                # by part, then device: (current density terms into its node, that node's cf)
    second: list               # drain-current densities at out of the second stage
    out_impedance: float       # Ohm, closed-loop output impedance, flat over the band since 1 / gm6 sets it
    vref: list                 # density of vref, V^2/Hz terms
    band: tuple = field(default=BAND)


def input_terms(measured):
    """Input-referred densities of each part, V^2/Hz terms.

    The OTA's own noise reaches the output through the noise gain, and a current at an input node
    through 1 / (j omega Cf). Both are referred to the site by the signal gain at the same frequency."""
    ota = (measured.noise_gain / measured.gain / measured.gm1) ** 2
    out = (measured.out_impedance / measured.gain) ** 2

    def split(spectra, white):
        return [term for terms in spectra for term in terms if (term[1] == 0.0) == white]

    parts = {
        "pair_thermal": scaled(split(measured.pair, True), ota),
        "pair_flicker": scaled(split(measured.pair, False), ota),
        "load_thermal": scaled(split(measured.load, True), ota),
        "load_flicker": scaled(split(measured.load, False), ota),
    }
    for name, entries in measured.nodes.items():
        parts[name] = [term for terms, cf in entries.values()
                       for term in scaled(terms, 1 / (2 * np.pi * cf * measured.gain) ** 2, 2.0)]
    parts["second_stage"] = scaled([term for terms in measured.second for term in terms], out)
    parts["vref"] = scaled(measured.vref, 1 / measured.gain**2)
    return parts


def noise_figures(measured):
    """Input-referred noise of each part and in all, uVrms, and the output noise power, V^2."""
    parts = input_terms(measured)
    powers = {name: band_power(terms, measured.band) for name, terms in parts.items()}
    every = [term for terms in parts.values() for term in terms]
    total = sum(powers.values())
    output = output_power(every, measured.midband, measured.response, measured.band)
    return {name: 1e6 * np.sqrt(power) for name, power in powers.items()}, 1e6 * np.sqrt(total), output


# RESPONSE

def channel_response(f, gain, f_low, response):
    """Site to out: the high-pass of the input network and the closed loop's two poles and zero.

    The Miller zero lies in the right half plane, but it is two decades above the band, where its sign
    changes the spike's shape by nothing that a 3 ms window can see, so it is taken in the left."""
    f1, f2, fz = response
    s = 1j * np.asarray(f, dtype=float)
    high_pass = (s / f_low) / (1 + s / f_low)
    return gain * high_pass * (1 + s / fz) / ((1 + s / f1) * (1 + s / f2))


# SYNTHETIC SPIKE

SPIKE_TROUGH = 60e-6
SPIKE_WIDTH = 0.24e-3              # Gaussian 1/e half width, 0.4 ms at half depth
SPIKE_RETURN = 15e-6
SPIKE_RETURN_DELAY = 0.5e-3
SPIKE_RETURN_WIDTH = 0.3e-3
SPIKE_WINDOW = 3e-3


def synthetic_spike(t, t0):
    t = np.asarray(t, dtype=float)
    trough = -SPIKE_TROUGH * np.exp(-(((t - t0) / SPIKE_WIDTH) ** 2))
    positive = SPIKE_RETURN * np.exp(-(((t - t0 - SPIKE_RETURN_DELAY) / SPIKE_RETURN_WIDTH) ** 2))
    return trough + positive


def spike_snr(step, spike, response, noise_power, window=SPIKE_WINDOW):
    """Mean square of the amplified spike over a window centred on its trough, over the noise power.

    spike holds uniform samples step apart, long enough on both sides for the response to settle;
    response(f) gives the complex gain at the frequencies of its FFT."""
    spike = np.asarray(spike, dtype=float)
    if step <= 0 or spike.ndim != 1 or spike.size < 16 or not np.all(np.isfinite(spike)):
        raise ModelError("spike must be finite uniform samples at a positive step")
    if noise_power <= 0 or not np.isfinite(noise_power):
        raise ModelError(f"noise power must be positive, got {noise_power}")
    frequency = np.fft.rfftfreq(spike.size, step)
    gains = np.asarray(response(np.maximum(frequency, frequency[1] * 1e-6)), dtype=complex)
    output = np.fft.irfft(np.fft.rfft(spike) * gains, n=spike.size)

    trough = int(np.argmin(output))
    half = int(round(window / 2 / step))
    if trough - half < 0 or trough + half >= output.size:
        raise ModelError(f"the {window * 1e3:g} ms window around the trough runs off the record")
    mean_square = float(np.mean(output[trough - half:trough + half + 1] ** 2))
    return mean_square / noise_power


# CUBIC FROM A THD SWEEP

DISTORTION_FLOOR = 1e-6           # interpolation onto whole cycles leaves about 5e-9 on a pure tone


@dataclass
class Cubic:
    """out = a1 x + a2 x^2 + a3 x^3 for a site input x."""

    a1: float
    a2: float
    a3: float

    def harmonics(self, amplitude):
        """Peak amplitudes of the fundamental, second and third harmonic for x = amplitude sin(w t)."""
        first = abs(self.a1 * amplitude + 0.75 * self.a3 * amplitude**3)
        return first, abs(0.5 * self.a2 * amplitude**2), abs(0.25 * self.a3 * amplitude**3)

    def thd(self, amplitude):
        first, second, third = self.harmonics(amplitude)
        return np.hypot(second, third) / first if first > 0 else np.inf


def fit_cubic(amplitudes, tones):
    """Cubic of the channel from the output's tone at each input amplitude.

    a1, a2 and a3 are fitted together to the logarithm of the THD and to the fundamental's relative
    error, so that every amplitude of the sweep weighs alike and the cubic's own compression can follow
    the knee where the output runs out of room. The start takes the sign of a3 against a1 from the
    third harmonic's phase against three times the fundamental's, which is 0 or pi for a memoryless cubic."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size != len(tones) or amplitudes.size < 3:
        raise ModelError(f"a cubic needs at least three amplitudes, each with its tone (have {amplitudes.size} and {len(tones)})")
    if np.any(amplitudes <= 0) or len(set(amplitudes)) != amplitudes.size:
        raise ModelError("amplitudes must be positive and distinct")
    first = np.array([tone.amplitude[1] for tone in tones])
    second = np.array([tone.amplitude[2] for tone in tones])
    third = np.array([tone.amplitude[3] for tone in tones])
    if np.any(first <= 0):
        raise ModelError("a tone has no fundamental")
    distortion = np.array([measure.distortion_pct(tone) / 100 for tone in tones])
    if np.any(distortion < DISTORTION_FLOOR):
        raise ModelError(f"a tone has no harmonics above {DISTORTION_FLOOR:g} of its fundamental")

    strongest = int(np.argmax(third))
    tone = tones[strongest]
    sign = 1.0 if np.cos(tone.phase[3] - 3 * tone.phase[1]) >= 0 else -1.0
    smallest = int(np.argmin(amplitudes))
    gain = first[smallest] / amplitudes[smallest]
    start = [gain, 2 * second[strongest] / amplitudes[strongest] ** 2 / gain,
             sign * 4 * third[strongest] / amplitudes[strongest] ** 3 / gain]

    def cubic(values):
        a1, ratio2, ratio3 = values
        return Cubic(a1, a1 * ratio2, a1 * ratio3)

    def residuals(values):
        fitted = cubic(values)
        thd = np.array([fitted.thd(amplitude) for amplitude in amplitudes])
        if not np.all(np.isfinite(thd)):
            return np.full(2 * amplitudes.size, 1e3)
        fundamental = np.array([fitted.harmonics(amplitude)[0] for amplitude in amplitudes])
        return np.concatenate([np.log(np.maximum(thd, 1e-300) / distortion), fundamental / first - 1])

    result = optimize.least_squares(residuals, start, x_scale=np.abs(start) + 1e-30, max_nfev=2000)
    if not result.success:
        raise ModelError(f"cubic fit did not converge ({result.message})")
    return cubic(result.x)


def input_at_thd(cubic, level=0.01, most=1.0):
    """Input amplitude at which the cubic's THD reaches level, searched up to most."""
    if cubic.thd(most) < level:
        raise ModelError(f"the cubic stays under {100 * level:g} % THD up to {most:g} V")
    low, high = 1e-9, most
    for _ in range(200):
        middle = np.sqrt(low * high)
        if cubic.thd(middle) < level:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-12:
            break
    return float(np.sqrt(low * high))
