import numpy as np

from hush.rejection import rejection
from hush.wrdata import MeasurementError

BOLTZMANN = 1.380649e-23

# CONVERTER
# A 10-bit converter with a differential full scale of 1.4 Vpp (+-0.7 V). The 1.2 Vppd tone
# then sits 1.34 dB below full scale at gain 1, and stays inside it up to a gain of 1.167,
# above the specification's function bound of 1.15.
BITS = 10
FULL_SCALE = 1.4

# RECORD
# 2^16 samples at about 1 MS/s (the func bench's period), with 6553 tone periods: an odd
# count shares no factor with 2^16, so every sample falls on a new phase of the tone.
SAMPLES = 2 ** 16
TONE = 100e3
TONE_AMPLITUDE = 0.6  # V, differential peak at the output, 1.2 Vppd
PERIODS = 6553
SAMPLE_RATE = TONE * SAMPLES / PERIODS
SEED = 1


def feedback_resistors(ra, rb, rf, gain2):
    """Rin and Rf of the tapped string for the conducting pair.

    Gain 1 takes pair A on tap t1, so Rin = Ra + Rb and Rf = Rf. Gain 2 takes pair B on tap t2,
    so Rin = Ra and Rf = Rb + Rf.
    """
    if gain2:
        return ra, rb + rf
    return ra + rb, rf


def input_amplitude(gain2):
    """Differential peak at the input that gives the 1.2 Vppd tone at the nominal gain."""
    return TONE_AMPLITUDE / (2 if gain2 else 1)


def feedback_factor(source, rin, rf):
    """beta, the share of the differential output that returns to the pair gates."""
    return (source + rin) / (source + rin + rf)


def closed_loop_gain(dc_gain, source, rin, rf):
    """G = (Rf / (Rs + Rin)) / (1 + 1 / (A0 beta))."""
    beta = feedback_factor(source, rin, rf)
    return (rf / (source + rin)) / (1 + 1 / (dc_gain * beta))


def curvature(abscissa, ordinate, span, degree=5):
    """Polynomial of one DC transfer of the loaded core over |abscissa| <= span.

    The closed-loop driver swept at DC gives, beside its differential output vod, the
    first stage's output vo1 and the core's input vid that each output needs. Fitted as
    vo1 = P2(vod) and vid = P1(vo1), the linear terms are 1/A2 and 1/A1 in the loop's own
    loading.
    """
    abscissa = np.asarray(abscissa, dtype=float)
    ordinate = np.asarray(ordinate, dtype=float)
    inside = np.abs(abscissa) <= span
    if abscissa.min() > -span or abscissa.max() < span:
        raise MeasurementError(f"the DC sweep does not reach +-{span:g} V")
    if inside.sum() < 4 * (degree + 1):
        raise MeasurementError(f"the DC sweep holds too few points inside +-{span:g} V")
    return np.polynomial.polynomial.polyfit(abscissa[inside], ordinate[inside], degree)


def nonlinear_harmonics(coefficients, amplitude, orders=(2, 3)):
    """Amplitudes at the harmonics of a cosine of `amplitude` passed through the
    polynomial less its offset and linear terms, read from one period of 64 points."""
    phase = 2 * np.pi * np.arange(64) / 64
    nonlinear = np.array(coefficients, dtype=float)
    nonlinear[:2] = 0
    error = np.polynomial.polynomial.polyval(amplitude * np.cos(phase), nonlinear)
    spectrum = np.fft.rfft(error) / 32
    return {order: abs(spectrum[order]) for order in orders}


def harmonic_distortion(second_stage, first_stage, amplitude, loop_at_harmonic,
                        open_loop_at_harmonic, order=3):
    """Closed-loop harmonic over the tone at the output, in dBc.

    The second stage's curvature is an error h at o1 worth h A2 at the output. The tone and
    its harmonics lie far above the dominant pole, where Cc sets o1's impedance, so the
    stage's own Miller loop divides that error by 1 + A2 and the outer loop by 1 + T(f) at
    the harmonic. The first stage's curvature is an error e at the gates, which reaches the
    output as e A(f) / (1 + T(f)). The two are added in magnitude.
    """
    h = nonlinear_harmonics(second_stage, amplitude, (order,))[order]
    a2 = abs(1 / second_stage[1])
    e = nonlinear_harmonics(first_stage, amplitude / a2, (order,))[order]
    returned = abs(1 + loop_at_harmonic)
    output = h * a2 / ((1 + a2) * returned) + e * abs(open_loop_at_harmonic) / returned
    return 20 * np.log10(output / amplitude)


def supply_rejection(frequency, ripple, transconductance, at, output_ripple=None,
                     output_admittance=None, first_admittance=None, second_stage=None):
    """VDD-to-output-CM rejection from the CM currents into the held o1 and outputs.

    Every term is a CM current that the circuit drives into a node held for AC, with 1 V on
    VDD (i_r into o1, i_o into the outputs), on the outputs (Gcm into o1, y_o into the
    outputs) or on o1 (y_1 into o1, g_2 into the outputs). In the driver both nodes are free.
    The second stage holds the outputs by moving o1 by v_1 = -(i_o + y_o vcm)/g_2, and o1 then
    draws y_1 v_1 beside i_r, which the CM loop must cancel:

        vcm/vdd = -(i_r - y_1 i_o / g_2) / (Gcm - y_1 y_o / g_2)

    Without the output terms o1 is taken as still, and vcm/vdd = -i_r/Gcm.
    """
    ripple = np.asarray(ripple, dtype=complex)
    transconductance = np.asarray(transconductance, dtype=complex)
    output_terms = (output_ripple, output_admittance, first_admittance, second_stage)
    if all(term is None for term in output_terms):
        transfer = -ripple / transconductance
    elif any(term is None for term in output_terms):
        raise MeasurementError("the output ripple term needs i_o, y_o, y_1 and g_2 together")
    else:
        output_ripple, output_admittance, first_admittance, second_stage = (
            np.asarray(term, dtype=complex) for term in output_terms)
        if np.any(second_stage == 0):
            raise MeasurementError("the second stage's CM transconductance is exactly zero")
        share = first_admittance / second_stage
        transfer = -(ripple - share * output_ripple) / (transconductance - share * output_admittance)
    return transfer, rejection(frequency, transfer, at)


def integrated_noise(frequency, density):
    """RMS of a noise density (V/rtHz) over the sweep, trapezoidal in linear frequency."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    return float(np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def quantise(samples, bits=BITS, full_scale=FULL_SCALE):
    """Ideal mid-rise quantiser, clipped to its codes, returning the reconstructed levels."""
    step = full_scale / 2 ** bits
    codes = np.clip(np.floor(samples / step), -(2 ** (bits - 1)), 2 ** (bits - 1) - 1)
    return (codes + 0.5) * step


def record(gain, harmonics_dbc, noise_rms, samples=SAMPLES, periods=PERIODS,
           amplitude=TONE_AMPLITUDE, seed=SEED):
    """The sampled differential output for a coherent tone: gain, harmonics and white noise."""
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    signal = gain * amplitude * np.sin(phase)
    for order, level_dbc in harmonics_dbc.items():
        signal += gain * amplitude * 10 ** (level_dbc / 20) * np.sin(order * phase)
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, samples)
    return signal + noise


def sndr(samples, periods=PERIODS):
    """Signal to noise and distortion of a coherent record, in dB, DC left out."""
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    spectrum[0] = 0
    signal = spectrum[periods]
    return 10 * np.log10(signal / (spectrum.sum() - signal))


def dynamic_range(noise_rms, bits=BITS, full_scale=FULL_SCALE):
    """Full-scale sine power over the quantisation noise and the sampled noise, in dB."""
    step = full_scale / 2 ** bits
    signal = (full_scale / 2) ** 2 / 2
    return 10 * np.log10(signal / (step ** 2 / 12 + noise_rms ** 2))
