"""Hutloc behavioural model."""

import math

import numpy as np

from hutloc.measure import MeasureError

BOLTZMANN = 1.380649e-23


class ModelError(MeasureError):
    """A model input or solution that cannot give a trustworthy figure."""


def thermal_energy(celsius):
    """kT in joules at a temperature in degrees Celsius."""
    return BOLTZMANN * (celsius + 273.15)


# Fourier fundamental

def fundamental(time, value, frequency, cycles):
    """Complex amplitude X of the last whole cycles, for value = Re(X exp(j w t)).

    The samples must be uniform in time, as ngspice's linearize leaves them, and a whole number
    of them must span the cycles, so that the sum is an exact discrete Fourier transform.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-15:
        raise ModelError(f"the run holds fewer than {cycles} cycles at {frequency / 1e9:.4f} GHz")
    step = np.diff(time)
    if step.size < 16 * cycles or np.ptp(step) > 1e-3 * step.mean():
        raise ModelError("the drive run is not uniformly sampled, run linearize before wrdata")

    # Refuse a window that ends part way through a sample
    # A part sample biases the capacitance by about its share of the window, 0.1% at 2 ps.
    samples = cycles * period / step.mean()
    count = int(round(samples))
    if abs(samples - count) > 1e-3:
        raise ModelError(f"{cycles} cycles at {frequency / 1e9:.4f} GHz span {samples:.3f} samples, "
                         f"not a whole number: step the run by a whole fraction of the period")
    window = slice(time.size - count, time.size)
    phase = np.exp(-2j * math.pi * frequency * time[window])
    return 2.0 * np.sum(value[window] * phase) / count


def side_admittance(time, v_p, v_n, i_p, i_n, frequency, cycles):
    """Admittance of one tank node to the tank's midpoint under differential drive.

    i_p and i_n flow into the block at each tank node. In differential mode each side carries
    half the differential voltage, so one side's admittance is (i_p - i_n) / (v_p - v_n).
    """
    voltage = fundamental(time, np.asarray(v_p) - np.asarray(v_n), frequency, cycles)
    current = fundamental(time, np.asarray(i_p) - np.asarray(i_n), frequency, cycles)
    if abs(voltage) == 0.0:
        raise ModelError("the drive run has no differential voltage")
    return current / voltage


# Linear networks from AC runs

class Sweep:
    """A complex admittance against frequency, interpolated linearly."""

    def __init__(self, frequency, admittance):
        self.frequency = np.asarray(frequency, dtype=float)
        self.admittance = np.asarray(admittance, dtype=complex)
        if self.frequency.size < 2 or np.any(np.diff(self.frequency) <= 0):
            raise ModelError("an AC sweep must hold rising frequencies")

    def __call__(self, frequency):
        if np.any(np.asarray(frequency) < self.frequency[0]) or np.any(np.asarray(frequency) > self.frequency[-1]):
            raise ModelError(f"{np.asarray(frequency).max() / 1e9:.4f} GHz lies outside the AC sweep "
                             f"of {self.frequency[0] / 1e9:.3f} to {self.frequency[-1] / 1e9:.3f} GHz")
        real = np.interp(frequency, self.frequency, self.admittance.real)
        imaginary = np.interp(frequency, self.frequency, self.admittance.imag)
        return real + 1j * imaginary


# Oscillation amplitude and frequency

def resonance(susceptance, frequencies):
    """Lowest frequency at which a rising susceptance crosses zero, by linear interpolation."""
    values = susceptance(frequencies)
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if rising.size == 0:
        raise ModelError(f"the total susceptance does not cross zero between "
                         f"{frequencies[0] / 1e9:.3f} and {frequencies[-1] / 1e9:.3f} GHz")
    k = rising[0]
    return frequencies[k] - values[k] * (frequencies[k + 1] - frequencies[k]) / (values[k + 1] - values[k])


def total_susceptance(network, frequency, capacitance):
    """Susceptance of the linear network with the core's capacitance across it."""
    return network(frequency).imag + 2 * math.pi * frequency * capacitance


def loaded_frequency(network, capacitance, frequencies):
    """Resonance of the linear network loaded by the core's capacitance."""
    return resonance(lambda f: total_susceptance(network, f, capacitance), frequencies)


class Oscillator:
    """One side of the differential oscillator: a linear network and the core's describing function.

    network(f) is the admittance of the tank half, the buffer input and the routing loads.
    The core is given on a grid of differential peak amplitude as a conductance and a capacitance
    at the drive frequency, so its susceptance at f is 2 pi f C(A).
    """

    def __init__(self, network, amplitudes, conductance, capacitance, frequencies):
        self.network = network
        self.amplitudes = np.asarray(amplitudes, dtype=float)
        self.conductance = np.asarray(conductance, dtype=float)
        self.capacitance = np.asarray(capacitance, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if np.any(np.diff(self.amplitudes) <= 0):
            raise ModelError("the drive amplitudes must rise")

    def core(self, amplitude):
        conductance = np.interp(amplitude, self.amplitudes, self.conductance)
        capacitance = np.interp(amplitude, self.amplitudes, self.capacitance)
        return conductance, capacitance

    def frequency(self, amplitude):
        """Frequency at which the total susceptance is zero for a given amplitude."""
        return loaded_frequency(self.network, self.core(amplitude)[1], self.frequencies)

    def net_conductance(self, amplitude):
        """Total conductance at the amplitude's own frequency, negative while the swing grows."""
        return self.network(self.frequency(amplitude)).real + self.core(amplitude)[0]

    def solve(self, tolerance=1e-5):
        """Amplitude where the core's negative conductance cancels the loss, and its frequency."""
        net = [self.net_conductance(amplitude) for amplitude in self.amplitudes]
        if net[0] >= 0:
            raise ModelError(f"no oscillation: the loss exceeds the core's conductance by "
                             f"{net[0] * 1e3:.3f} mS at {self.amplitudes[0]:.3f} V")
        crossing = [k for k in range(len(net) - 1) if net[k] < 0 <= net[k + 1]]
        if not crossing:
            raise ModelError(f"the amplitude lies above the grid's {self.amplitudes[-1]:.3f} V")

        # Bisect the bracketing interval
        low, high = self.amplitudes[crossing[0]], self.amplitudes[crossing[0] + 1]
        while high - low > tolerance:
            middle = 0.5 * (low + high)
            if self.net_conductance(middle) < 0:
                low = middle
            else:
                high = middle
        amplitude = 0.5 * (low + high)
        return amplitude, self.frequency(amplitude)

    def loss(self, amplitude, passive_core):
        """Conductance of the tank's losses at the solution: network plus the core's passive part."""
        frequency = self.frequency(amplitude)
        return self.network(frequency).real + passive_core(frequency).real

    def susceptance_slope(self, amplitude, relative_step=1e-3):
        """dB/dw of the whole resonator at the solution, the core held at its amplitude."""
        frequency = self.frequency(amplitude)
        capacitance = self.core(amplitude)[1]
        step = frequency * relative_step
        rise = (total_susceptance(self.network, frequency + step, capacitance)
                - total_susceptance(self.network, frequency - step, capacitance))
        return rise / (4 * math.pi * step)


def loaded_q(frequency, conductance, susceptance_slope):
    """Q = (w0 / 2G) dB/dw of a parallel resonator."""
    return math.pi * frequency * susceptance_slope / conductance


# Phase noise

def rael_abidi_factor(kt, tank_resistance, amplitude, tail_current, pair_gamma, tail_density):
    """Noise factor F of Rael and Abidi, Physical Processes of Phase Noise in Differential LC
    Oscillators, Section IV: F = 2 + 8 gamma I R / (pi V0) + (8/9) gamma g_mbias R.

    R is one side's parallel loss resistance, V0 the differential peak amplitude and I the tail
    current. The tail's gamma g_mbias is taken from its noise current density near twice the
    oscillation frequency, S = 4 k T gamma g_mbias.
    """
    if min(tank_resistance, amplitude, tail_current) <= 0 or pair_gamma < 0 or tail_density < 0:
        raise ModelError("the noise factor needs positive resistance, amplitude and current")
    tank = 2.0
    pair = 8 * pair_gamma * tail_current * tank_resistance / (math.pi * amplitude)
    tail = 8.0 / 9.0 * tail_density / (4 * kt) * tank_resistance
    return tank + pair + tail, {"tank": tank, "pair": pair, "tail": tail}


def leeson(offset, frequency, q, factor, kt, tank_resistance, amplitude):
    """Single-sideband phase noise (linear, per hertz) of Leeson's expression in the form of
    Rael and Abidi: 4 F k T R / V0^2 (1 + (f0 / (2 Q df))^2)."""
    if min(offset, frequency, q, factor, amplitude) <= 0:
        raise ModelError("Leeson's expression needs positive offset, frequency, Q, F and amplitude")
    return 4 * factor * kt * tank_resistance / amplitude ** 2 * (1 + (frequency / (2 * q * offset)) ** 2)


def topology_floor(offset, frequency, q, kt, tank_resistance, current, pair_gamma, amplitude_limit):
    """Leeson's term at the floor of this topology, and the amplitude and noise factor it takes.

    The tail is noiseless and the pair keeps its own gamma. The differential amplitude is the
    current-limited one, V0 = (4 / pi) I R, or amplitude_limit where the device limit allows less.
    Then F = 2 + 8 gamma I R / (pi V0), which is 2 + 2 gamma while the current limits.
    """
    if min(current, tank_resistance, amplitude_limit) <= 0 or pair_gamma < 0:
        raise ModelError("the floor needs positive current, resistance and amplitude limit")
    amplitude = min(4 / math.pi * current * tank_resistance, amplitude_limit)
    factor, _ = rael_abidi_factor(kt, tank_resistance, amplitude, current, pair_gamma, 0.0)
    return leeson(offset, frequency, q, factor, kt, tank_resistance, amplitude), amplitude, factor


def frequency_modulation(offset, slope, density):
    """Single-sideband phase noise of a voltage of density S (V^2/Hz) that moves the frequency
    by slope (Hz/V): S_f = slope^2 S, so L = S_f / (2 df^2)."""
    if offset <= 0:
        raise ModelError("the offset must be positive")
    return slope ** 2 * density / (2 * offset ** 2)


def dbc(linear):
    if linear <= 0 or not math.isfinite(linear):
        raise ModelError(f"phase noise {linear!r} is not a positive number")
    return 10 * math.log10(linear)


def density_allowed(offset, slope, transfer, phase_noise, penalty_db=1.0):
    """Noise density of an input that raises the phase noise by penalty_db at offset.

    The input reaches a quantity that moves the frequency by slope through transfer: vref
    reaches both varactor gates in common mode at the full tuning slope, and iref reaches the
    tail current through the mirror at the tail's frequency sensitivity.
    """
    if slope == 0 or transfer == 0:
        raise ModelError("an input with no path to the frequency has no noise limit")
    extra = phase_noise * (10 ** (penalty_db / 10) - 1)
    return extra * 2 * offset ** 2 / (slope * abs(transfer)) ** 2


# Tuning slope

def slope_peak(tunes, frequencies):
    """Tune voltage of the steepest tuning slope, and that slope with its sign.

    The slope is the central difference at each inner point of the sweep and the one-sided
    second-order difference at its ends. An inner peak is placed at the vertex of the parabola
    through the steepest point and its neighbours, and the slope returned is the steepest point's.
    """
    tunes = np.asarray(tunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if tunes.size < 3 or tunes.size != frequencies.size or np.any(np.diff(tunes) <= 0):
        raise ModelError("a tune sweep needs three or more rising tune voltages, one frequency each")
    if not np.all(np.isfinite(frequencies)):
        raise ModelError("a tune sweep holds a frequency that is not a number")
    slopes = np.gradient(frequencies, tunes, edge_order=2)
    k = int(np.argmax(np.abs(slopes)))
    if k == 0 or k == tunes.size - 1:
        return float(tunes[k]), float(slopes[k])
    fit = np.polyfit(tunes[k - 1:k + 2], np.abs(slopes[k - 1:k + 2]), 2)
    vertex = -fit[1] / (2 * fit[0]) if fit[0] < 0 else tunes[k]
    return float(np.clip(vertex, tunes[k - 1], tunes[k + 1])), float(slopes[k])


# Amplitude guess

def current_limited_amplitude(current, resistance):
    """Differential peak amplitude (4/pi) I R of a pair that switches the whole tail current
    into one side's parallel loss resistance R."""
    if current <= 0 or resistance <= 0:
        raise ModelError("the amplitude guess needs a positive current and resistance")
    return 4 / math.pi * current * resistance


# Frequency sensitivity to a current step

def rising_crossings(time, value):
    """Times at which value rises through zero, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_frequency(crossings, start, stop, least):
    """Mean frequency from the rising crossings between start and stop, and the window's centre."""
    chosen = crossings[(crossings >= start) & (crossings <= stop)]
    if chosen.size - 1 < least:
        raise ModelError(f"only {max(chosen.size - 1, 0)} cycles between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns, {least} needed")
    return (chosen.size - 1) / (chosen[-1] - chosen[0]), 0.5 * (chosen[0] + chosen[-1])


def drift_rate(crossings, start, stop, least):
    """Slope in Hz/s of a straight line fitted to the cycle-by-cycle frequency between start and stop."""
    chosen = crossings[(crossings >= start) & (crossings <= stop)]
    if chosen.size - 1 < least:
        raise ModelError(f"only {max(chosen.size - 1, 0)} cycles to fit the drift between "
                         f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns, {least} needed")
    centres = 0.5 * (chosen[1:] + chosen[:-1])
    return float(np.polyfit(centres - centres.mean(), 1.0 / np.diff(chosen), 1)[0])


def step_sensitivity(time, value, current, up, down, settle, window, baseline, least=5):
    """Frequency change per unit current, df/dI, with its sign, from a run whose current steps
    from its bias to bias + current at up and to bias - current at down.

    The frequency is read over window after settle from each step, and the difference of the
    two levels, over twice the current, cancels the curvature of f(I). The drift of the
    frequency is fitted over baseline before up and taken out of both levels. Returns df/dI
    and the two drift-corrected frequency changes from the bias, in Hz.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if current <= 0 or not up + settle + window <= down:
        raise ModelError("the current steps must be positive and the high window must end before the step down")
    if time[-1] < down + settle + window:
        raise ModelError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the window after the step "
                         f"down ends at {(down + settle + window) * 1e9:.2f} ns")
    crossings = rising_crossings(time, value)
    rate = drift_rate(crossings, up - baseline, up, least)
    rest, rest_time = window_frequency(crossings, up - baseline, up, least)
    high, high_time = window_frequency(crossings, up + settle, up + settle + window, least)
    low, low_time = window_frequency(crossings, down + settle, down + settle + window, least)
    rise = high - rest - rate * (high_time - rest_time)
    fall = low - rest - rate * (low_time - rest_time)
    return (rise - fall) / (2 * current), rise, fall
