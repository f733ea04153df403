"""Fits of the Verilog-A model to the block runs, and the two-tone measurement."""

import numpy as np
from scipy.optimize import least_squares, nnls

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
GIGAHERTZ = 1e9


class FitError(Exception):
    pass


def _checked(frequency, *responses, least=4):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < least:
        raise FitError(f"{len(frequency)} frequency points, at least {least} needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("the frequencies must be positive and rising")
    checked = []
    for response in responses:
        response = np.asarray(response)
        if response.shape != frequency.shape:
            raise FitError(f"{response.shape[0] if response.ndim else 0} values for {len(frequency)} frequencies")
        if not np.all(np.isfinite(response)):
            raise FitError("a value is not finite")
        checked.append(response)
    return (frequency, *checked)


# input admittance
def admittance(params, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    series = s * params["cser"] / (1 + s * params["rser"] * params["cser"])
    return 1 / params["rin"] + s * params["cin"] + series


def fit_admittance(frequency, measured):
    """rin || cin with a series rser-cser branch, fitted to the input admittance."""
    frequency, measured = _checked(frequency, measured)
    omega = 2 * np.pi * frequency
    capacitance = measured.imag / omega
    if np.any(measured.real <= 0) or np.any(capacitance <= 0):
        raise FitError("the input admittance must have a positive conductance and capacitance")

    # the series branch carries what the capacitance loses and the conductance gains over the band
    cin = capacitance[-1]
    cser = max(capacitance[0] - capacitance[-1], 1e-3 * cin)
    gain = max(measured.real[-1] - measured.real[0], 1e-3 * measured.real[0])
    start = np.log([1 / measured.real[0], cin, 1 / gain, cser])

    def unpack(logs):
        return dict(zip(("rin", "cin", "rser", "cser"), np.exp(logs)))

    def residual(logs):
        error = (admittance(unpack(logs), frequency) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    # bounds keep the search among physical values, where the exponentials cannot overflow
    lower = np.log([1.0, 1e-16, 1.0, 1e-16])
    upper = np.log([1e5, 1e-10, 1e6, 1e-10])
    result = least_squares(residual, np.clip(start, lower + 1e-9, upper - 1e-9), bounds=(lower, upper))
    params = unpack(result.x)
    error = np.abs(admittance(params, frequency) - measured) / np.abs(measured)
    return params, float(np.max(error))


# output node
def fit_output(frequency, impedance):
    """r || c fitted to an output impedance, by linear least squares on its admittance."""
    frequency, impedance = _checked(frequency, impedance)
    measured = 1 / impedance
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(measured.real))
    capacitance = float(np.dot(omega, measured.imag) / np.dot(omega, omega))
    if conductance <= 0 or capacitance < 0:
        raise FitError(f"output conductance {conductance:.3g} S and capacitance {capacitance:.3g} F are not physical")
    fitted = conductance + 1j * omega * capacitance
    return {"r": 1 / conductance, "c": capacitance}, float(np.max(np.abs(fitted - measured) / np.abs(measured)))


def output_impedance(params, frequency):
    return params["r"] / (1 + 2j * np.pi * np.asarray(frequency) * params["r"] * params["c"])


# transconductance of a path
def path_response(params, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return params["g"] * (1 + s * params["tz"]) / (1 + s * params["tau"])


def fit_path(frequency, transconductance):
    """g (1 + s tz) / (1 + s tau): a linear start on Gm (1 + s tau) = g + s g tz, then least squares."""
    frequency, measured = _checked(frequency, transconductance)
    omega = 2 * np.pi * frequency

    # unknowns g, g tz and tau
    rows = np.vstack([
        np.column_stack([np.ones_like(omega), np.zeros_like(omega), omega * measured.imag]),
        np.column_stack([np.zeros_like(omega), omega, -omega * measured.real]),
    ])
    target = np.concatenate([measured.real, measured.imag])
    (g, gtz, tau), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if g == 0:
        raise FitError("the path has no transconductance")
    start = [g, gtz / g, max(tau, 0.0)]
    scale = np.array([abs(g), 1e-12, 1e-12])

    def residual(x):
        values = dict(zip(("g", "tz", "tau"), x * scale))
        error = (path_response(values, frequency) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.array(start) / scale,
                           bounds=([-np.inf, -np.inf, 0], [np.inf, np.inf, np.inf]))
    params = dict(zip(("g", "tz", "tau"), result.x * scale))

    # a pole beyond 1 THz is no pole of this circuit
    if params["tau"] < 1.6e-13:
        params["tau"] = 0.0
    error = np.abs(path_response(params, frequency) - measured) / np.abs(measured)
    return params, float(np.max(error))


# input-referred noise
def noise_shape(params, frequency):
    ratio = np.asarray(frequency) / GIGAHERTZ
    return params["nflat"] + params["nrise"] * ratio ** 2 + params["nfall"] / ratio ** 2


def fit_noise(frequency, density):
    """Flat, rising (f^2) and falling (1/f^2) parts of a noise density in V^2/Hz, none negative."""
    frequency, density = _checked(frequency, density)
    if np.any(density <= 0):
        raise FitError("a noise density is not positive")
    ratio = frequency / GIGAHERTZ
    basis = np.column_stack([np.ones_like(ratio), ratio ** 2, 1 / ratio ** 2])

    # relative error, so that each frequency counts alike
    weights = 1 / density
    solution, _ = nnls(basis * weights[:, None], density * weights)
    params = dict(zip(("nflat", "nrise", "nfall"), solution))
    return params, float(np.max(np.abs(noise_shape(params, frequency) / density - 1)))


def noise_figure_db(input_noise, resistance=50.0):
    """Noise figure from the input-referred noise voltage of a noiseless source resistor, in V/sqrt(Hz)."""
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(~np.isfinite(input_noise)) or np.any(input_noise < 0):
        raise FitError("an input noise value is negative or not finite")
    return 10 * np.log10(1 + input_noise ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * resistance))


# two tones
def phasor(time, signal, frequency, start, period):
    """Complex amplitude at frequency over whole periods, so that x = Re(a exp(j w t))."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise FitError("time and signal differ in length")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) <= 0):
        raise FitError("the waveform is not finite or its time does not rise")
    stop = start + period
    if time[0] > start or time[-1] < stop:
        raise FitError(f"the waveform from {time[0]:.3g} to {time[-1]:.3g} s does not cover {start:.3g} to {stop:.3g} s")
    cycles = frequency * period
    if abs(cycles - round(cycles)) > 1e-6:
        raise FitError(f"{frequency:.6g} Hz does not fit whole cycles in {period:.6g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 16 * max(round(cycles), 1):
        raise FitError(f"{np.count_nonzero(inside)} points in the window, too few for {cycles:.0f} cycles")

    # the window's edges by interpolation, since the simulator's points need not fall on them
    window = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    product = values * np.exp(-2j * np.pi * frequency * window)
    return 2 * np.trapezoid(product, window) / period


def tone_frequencies(first, second):
    """The two tones and their third-order products below and above."""
    return {"first": first, "second": second, "low": 2 * first - second, "high": 2 * second - first}


def fit_cubic(tones, products, load_low, load_high):
    """Cubic k3 of an output load, i = v / r + k3 v^3, from the tones and third-order products at that output.

    A load current k3 v^3 puts -Z (3/4) k3 a1^2 conj(a2) on the node at 2 f1 - f2, and its mirror
    image at 2 f2 - f1; k3 is the real least-squares fit to both products."""
    first, second = tones
    low, high = products
    basis = np.array([-load_low * 0.75 * first ** 2 * np.conj(second),
                      -load_high * 0.75 * second ** 2 * np.conj(first)])
    measured = np.array([low, high])
    if not np.all(np.isfinite(basis)) or not np.all(np.isfinite(measured)):
        raise FitError("a tone or product is not finite")
    norm = np.sum(np.abs(basis) ** 2)
    if norm == 0:
        raise FitError("the tones are zero")
    return float(np.real(np.sum(np.conj(basis) * measured)) / norm)


def available_dbm(emf, resistance=50.0):
    """Available power of a source of peak emf behind its resistance."""
    if emf <= 0:
        raise FitError("the tone amplitude must be positive")
    return 10 * np.log10(emf ** 2 / (8 * resistance) / 1e-3)


def intercept_dbm(input_dbm, tones, products):
    """Input third-order intercept, the worse of the products below and above the tones."""
    tone_low, tone_high = (abs(value) for value in tones)
    product_low, product_high = (abs(value) for value in products)
    if min(tone_low, tone_high, product_low, product_high) <= 0:
        raise FitError("a tone or product is zero")
    below = input_dbm + 10 * np.log10(tone_low / product_low)
    above = input_dbm + 10 * np.log10(tone_high / product_high)
    return float(min(below, above))
