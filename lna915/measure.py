"""Measurements on ngspice vectors."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


# Input checks
def _vector(name, values, allow_complex=False):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.dtype == object or not np.issubdtype(array.dtype, np.number):
        raise MeasureError(f"{name} is not numeric")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if np.iscomplexobj(array) and not allow_complex:
        # ngspice gives the AC frequency scale as complex with zero imaginary part
        if np.any(array.imag):
            raise MeasureError(f"{name} is complex")
        array = array.real
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf")
    if np.iscomplexobj(array):
        return array.astype(complex)
    return array.astype(float)


def _scalar(name, value):
    if value is None:
        raise MeasureError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a real number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _axis(x_name, x, y_name, y, allow_complex=False, minimum_points=2):
    x = _vector(x_name, x)
    y = _vector(y_name, y, allow_complex)
    if x.size != y.size:
        raise MeasureError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum_points:
        raise MeasureError(f"{x_name} needs at least {minimum_points} points, has {x.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{x_name} is not strictly increasing")
    return x, y


def _within(name, value, x):
    if not x[0] <= value <= x[-1]:
        raise MeasureError(f"{name} = {value:g} is outside {x[0]:g} to {x[-1]:g}")


def _interpolate(x, y, x0):
    if np.iscomplexobj(y):
        return complex(np.interp(x0, x, y.real), np.interp(x0, x, y.imag))
    return float(np.interp(x0, x, y))


def _window(x, y, x_lo, x_hi, x_name="x"):
    """Points of y inside [x_lo, x_hi], with both edges interpolated."""
    x_lo = _scalar(f"{x_name} lower edge", x_lo)
    x_hi = _scalar(f"{x_name} upper edge", x_hi)
    if not x_lo < x_hi:
        raise MeasureError(f"window {x_lo:g} to {x_hi:g} is empty")
    _within(f"{x_name} lower edge", x_lo, x)
    _within(f"{x_name} upper edge", x_hi, x)
    inside = (x > x_lo) & (x < x_hi)
    xs = np.concatenate(([x_lo], x[inside], [x_hi]))
    ys = np.concatenate(([_interpolate(x, y, x_lo)], y[inside], [_interpolate(x, y, x_hi)]))
    return xs, ys


def _result(values, scalar_input):
    return float(values[0]) if scalar_input else values


# Gain and interpolation
def gain_db(vout_diff, emf):
    """Port-to-output voltage gain, where a matched input sees emf/2."""
    scalar_input = np.ndim(vout_diff) == 0
    vout = _vector("vout_diff", np.atleast_1d(vout_diff), allow_complex=True)
    source = _vector("emf", np.atleast_1d(emf), allow_complex=True)
    if source.size not in (1, vout.size):
        raise MeasureError(f"emf has {source.size} points but vout_diff has {vout.size}")
    if np.any(np.abs(source) == 0):
        raise MeasureError("emf is zero")
    if np.any(np.abs(vout) == 0):
        raise MeasureError("vout_diff is zero, gain has no dB value")
    return _result(20 * np.log10(2 * np.abs(vout) / np.abs(source)), scalar_input)


def value_at(x, y, x0):
    x, y = _axis("x", x, "y", y, allow_complex=True)
    x0 = _scalar("x0", x0)
    _within("x0", x0, x)
    return _interpolate(x, y, x0)


def band_min(freq, y, f_lo, f_hi):
    freq, y = _axis("freq", freq, "y", y)
    return float(np.min(_window(freq, y, f_lo, f_hi, "band")[1]))


# Peak and bandwidth
def peak(freq, gain_db):
    """(f_peak, g_peak) from a parabola through the highest point and its neighbours."""
    freq, gain = _axis("freq", freq, "gain_db", gain_db, minimum_points=3)
    index = int(np.argmax(gain))
    if index == 0 or index == freq.size - 1:
        raise MeasureError(f"peak lies at the end of the sweep ({freq[index]:g} Hz)")

    offsets = freq[index - 1:index + 2] - freq[index]
    a, b, c = np.polyfit(offsets, gain[index - 1:index + 2], 2)
    if a >= 0:
        return float(freq[index]), float(gain[index])
    shift = -b / (2 * a)
    return float(freq[index] + shift), float(c - b * b / (4 * a))


def band_edges_3db(freq, gain_db):
    """Lower and upper -3 dB frequencies on either side of the peak."""
    freq, gain = _axis("freq", freq, "gain_db", gain_db, minimum_points=3)
    _, g_peak = peak(freq, gain)
    level = g_peak - 3.0
    index = int(np.argmax(gain))

    below = np.nonzero(gain[:index] < level)[0]
    if below.size == 0:
        raise MeasureError(f"no -3 dB crossing below the peak inside the sweep (level {level:.3f} dB)")
    lo = below[-1]
    f_lo = freq[lo] + (level - gain[lo]) * (freq[lo + 1] - freq[lo]) / (gain[lo + 1] - gain[lo])

    above = np.nonzero(gain[index + 1:] < level)[0]
    if above.size == 0:
        raise MeasureError(f"no -3 dB crossing above the peak inside the sweep (level {level:.3f} dB)")
    hi = index + 1 + above[0]
    f_hi = freq[hi - 1] + (level - gain[hi - 1]) * (freq[hi] - freq[hi - 1]) / (gain[hi] - gain[hi - 1])
    return float(f_lo), float(f_hi)


def bandwidth_3db(freq, gain_db):
    f_lo, f_hi = band_edges_3db(freq, gain_db)
    return f_hi - f_lo


def rejection_db(freq, gain_db, f_reject=775e6):
    """Peak gain over the gain at f_reject, positive when f_reject is rejected."""
    _, g_peak = peak(freq, gain_db)
    return g_peak - value_at(freq, gain_db, f_reject)


# Input match
def s11_db(zin, z0=100.0):
    scalar_input = np.ndim(zin) == 0
    impedance = _vector("zin", np.atleast_1d(zin), allow_complex=True)
    z0 = _scalar("z0", z0)
    if z0 <= 0:
        raise MeasureError(f"z0 = {z0:g} must be positive")
    if np.any(impedance == -z0):
        raise MeasureError("zin = -z0 has no reflection coefficient")
    reflection = np.abs((impedance - z0) / (impedance + z0))
    with np.errstate(divide="ignore"):
        return _result(20 * np.log10(reflection), scalar_input)


def s11_max_db(freq, zin, f_lo=902e6, f_hi=928e6, z0=100.0):
    freq, impedance = _axis("freq", freq, "zin", zin, allow_complex=True)
    _, band = _window(freq, impedance, f_lo, f_hi, "band")
    return float(np.max(s11_db(band, z0)))


# Noise
def noise_figure_db(onoise_v_per_rthz, gain_v_per_v, r_source=100.0, temp_k=290.0):
    """Noise figure from the output noise density and the gain from the differential EMF."""
    scalar_input = np.ndim(onoise_v_per_rthz) == 0 and np.ndim(gain_v_per_v) == 0
    noise = _vector("onoise", np.atleast_1d(onoise_v_per_rthz))
    gain = _vector("gain", np.atleast_1d(gain_v_per_v), allow_complex=True)
    if gain.size not in (1, noise.size) and noise.size != 1:
        raise MeasureError(f"onoise has {noise.size} points but gain has {gain.size}")
    r_source = _scalar("r_source", r_source)
    temp_k = _scalar("temp_k", temp_k)
    if r_source <= 0 or temp_k <= 0:
        raise MeasureError("r_source and temp_k must be positive")
    if np.any(noise <= 0):
        raise MeasureError("onoise must be positive")
    if np.any(np.abs(gain) == 0):
        raise MeasureError("gain is zero")
    source_noise = 4 * BOLTZMANN * temp_k * r_source * np.abs(gain) ** 2
    return _result(10 * np.log10(noise ** 2 / source_noise), scalar_input)


def noise_sources(names):
    """The names of whole-device contributions among an ngspice noise plot's vectors.

    ngspice gives each device's total as onoise_DEVICE and its generators as onoise_DEVICE_PART,
    so a name that extends another by an underscore is a part and is left out, with the spectra.
    """
    names = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not names:
        raise MeasureError("the noise plot holds no device contributions")

    def is_part(name):
        start = len("onoise_")
        cuts = [index for index in range(start, len(name)) if name[index] == "_"]
        return any(name[:index] in names for index in cuts)

    return sorted(name for name in names if not is_part(name))


def noise_shares(densities, group_of, reference):
    """Output noise power of each group over reference, from each device's output density.

    group_of names a device's group and raises MeasureError for a device it cannot place.
    """
    reference = _scalar("reference", reference)
    if reference <= 0:
        raise MeasureError(f"reference = {reference:g} must be positive")
    if not densities:
        raise MeasureError("no noise densities")
    shares = {}
    for name, density in densities.items():
        density = _scalar(name, density)
        if density < 0:
            raise MeasureError(f"{name} has a negative density")
        group = group_of(name)
        shares[group] = shares.get(group, 0.0) + density ** 2 / reference
    return shares


# Tank and Q trim
def tank_conductance(freq, y_diff, f_near=915e6):
    """(f_res, g_real) where Im(Y) rises through zero, the crossing nearest f_near."""
    freq, admittance = _axis("freq", freq, "y_diff", y_diff, allow_complex=True)
    f_near = _scalar("f_near", f_near)
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError("Im(y_diff) never rises through zero, no resonance in the sweep")

    crossings = []
    for index in rising:
        step = (0 - susceptance[index]) / (susceptance[index + 1] - susceptance[index])
        f_res = freq[index] + step * (freq[index + 1] - freq[index])
        crossings.append(f_res)
    f_res = min(crossings, key=lambda f: abs(f - f_near))
    return float(f_res), float(np.interp(f_res, freq, admittance.real))


def tank_capacitance(freq, y_side, f_near=915e6):
    """Capacitance per side at resonance: half the slope of the susceptance against omega."""
    f_res, _ = tank_conductance(freq, y_side, f_near)
    freq, admittance = _axis("freq", freq, "y_side", y_side, allow_complex=True)
    slope = np.gradient(admittance.imag, 2 * np.pi * freq)
    capacitance = 0.5 * float(np.interp(f_res, freq, slope))
    if not capacitance > 0:
        raise MeasureError(f"susceptance does not rise at {f_res:g} Hz")
    return capacitance


def onset_code(codes, conductances):
    """Lowest code with a negative tank conductance, or None."""
    codes = _vector("codes", codes)
    conductances = _vector("conductances", conductances)
    if codes.size != conductances.size:
        raise MeasureError(f"{codes.size} codes but {conductances.size} conductances")
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes must be integers")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must be sorted and unique")
    negative = np.nonzero(conductances < 0)[0]
    return int(codes[negative[0]]) if negative.size else None


def fractional_onset(codes, conductances):
    """Code at which the tank conductance crosses zero, interpolated between codes."""
    codes = _vector("codes", codes)
    conductances = _vector("conductances", conductances)
    if codes.size != conductances.size or codes.size < 2:
        raise MeasureError(f"{codes.size} codes and {conductances.size} conductances")
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("codes must be sorted and unique")
    negative = np.nonzero(conductances < 0)[0]
    if negative.size == 0:
        raise MeasureError("no negative conductance, so no crossing")
    index = negative[0]
    if index == 0:
        raise MeasureError(f"conductance is already negative at code {codes[0]:g}")
    above, below = conductances[index - 1], conductances[index]
    return float(codes[index - 1] + (codes[index] - codes[index - 1]) * above / (above - below))


# Two-tone arithmetic
def emf_peak_from_dbm(p_dbm, r_source=100.0):
    """Peak EMF of one tone whose available power into r_source is p_dbm."""
    p_dbm = _scalar("p_dbm", p_dbm)
    r_source = _scalar("r_source", r_source)
    if r_source <= 0:
        raise MeasureError(f"r_source = {r_source:g} must be positive")
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def iip3_dbm(p_in_dbm, fund_db, im3_db):
    p_in_dbm = _scalar("p_in_dbm", p_in_dbm)
    return p_in_dbm + (_scalar("fund_db", fund_db) - _scalar("im3_db", im3_db)) / 2


def iip3_two_levels(p_lo, fund_lo, im3_lo, p_hi, fund_hi, im3_hi):
    """(lower of the two intercepts, IM3 slope between the levels in dB/dB)."""
    p_lo = _scalar("p_lo", p_lo)
    p_hi = _scalar("p_hi", p_hi)
    if not p_lo < p_hi:
        raise MeasureError(f"p_lo = {p_lo:g} must be below p_hi = {p_hi:g}")
    intercept_lo = iip3_dbm(p_lo, fund_lo, im3_lo)
    intercept_hi = iip3_dbm(p_hi, fund_hi, im3_hi)
    slope = (_scalar("im3_hi", im3_hi) - _scalar("im3_lo", im3_lo)) / (p_hi - p_lo)
    return min(intercept_lo, intercept_hi), slope


# Transient
def tone_amplitude(t, v, f, t0, t1):
    """Amplitude of the tone at f over the whole periods that fit before t1."""
    t, v = _axis("t", t, "v", v)
    f = _scalar("f", f)
    if f <= 0:
        raise MeasureError(f"f = {f:g} must be positive")
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    _within("t0", t0, t)
    _within("t1", t1, t)

    # The small allowance keeps a window of exactly n periods from rounding down to n - 1
    periods = math.floor((t1 - t0) * f * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window {t0:g} to {t1:g} s holds no whole period of {f:g} Hz")
    start = max(t0, t1 - periods / f)
    points_inside = np.count_nonzero((t >= start) & (t <= t1))
    samples = max(32 * periods, 2 * points_inside)
    grid = start + np.arange(samples) * (periods / f) / samples
    uniform = np.interp(grid, t, v)
    return float(2 * np.abs(np.mean(uniform * np.exp(-2j * np.pi * f * grid))))


def tone_fit(t, v, freqs, t0, t1):
    """Amplitudes of the given tones over t0 to t1, by least squares on the raw samples.

    Resampling a simulator's uneven time points onto a grid leaves spurs near -80 dBc, which
    hide a weak IM3 product; a joint fit of every expected tone does not resample.
    """
    t, v = _axis("t", t, "v", v)
    freqs = _vector("freqs", freqs)
    if np.any(freqs <= 0) or np.unique(freqs).size != freqs.size:
        raise MeasureError("frequencies must be positive and distinct")
    window = (t >= _scalar("t0", t0)) & (t <= _scalar("t1", t1))
    _within("t0", t0, t)
    _within("t1", t1, t)
    span = t1 - t0
    if span * np.min(np.diff(np.sort(np.concatenate(([0.0], freqs))))) < 1:
        raise MeasureError(f"a {span:g} s window cannot part tones this close")
    times = t[window] - t0
    if times.size < 2 * freqs.size + 1:
        raise MeasureError(f"{times.size} samples for {freqs.size} tones")
    phase = 2 * np.pi * np.outer(times, freqs)
    basis = np.hstack([np.ones((times.size, 1)), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, v[window], rcond=None)[0]
    return np.hypot(coefficients[1:1 + freqs.size], coefficients[1 + freqs.size:])


def peak_to_peak(t, v, t0, t1):
    t, v = _axis("t", t, "v", v)
    window = _window(t, v, t0, t1, "t")[1]
    return float(np.max(window) - np.min(window))


def ringdown_db(t, v, f, t_stop, delay=300e-9, window=50e-9):
    """Tone level in the window ending at t_stop over the one starting at t_stop + delay."""
    t_stop = _scalar("t_stop", t_stop)
    before = tone_amplitude(t, v, f, t_stop - window, t_stop)
    after = tone_amplitude(t, v, f, t_stop + delay, t_stop + delay + window)
    if before == 0:
        raise MeasureError("no tone before t_stop")
    if after == 0:
        raise MeasureError("tone after t_stop is exactly zero, ringdown has no dB value")
    return 20 * math.log10(before / after)


def first_crossing(t, v, level, t0):
    """First time after t0 at which v rises through level, or None."""
    t, v = _axis("t", t, "v", v)
    level = _scalar("level", level)
    t0 = _scalar("t0", t0)
    _within("t0", t0, t)
    later = t > t0
    times = np.concatenate(([t0], t[later]))
    values = np.concatenate(([float(np.interp(t0, t, v))], v[later]))
    rising = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if rising.size == 0:
        return None
    index = rising[0]
    step = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + step * (times[index + 1] - times[index]))


# Free ring of the tank
def ring_peaks(t, v, t0):
    """Times and magnitudes of the ring's peaks after t0, both polarities, parabola-refined."""
    t, v = _axis("t", t, "v", v, minimum_points=5)
    t0 = _scalar("t0", t0)
    _within("t0", t0, t)
    size = np.abs(v)
    inner = np.arange(1, t.size - 1)
    peaks = inner[(size[inner] >= size[inner - 1]) & (size[inner] > size[inner + 1])
                  & (t[inner] > t0)]
    if peaks.size < 3:
        raise MeasureError(f"fewer than 3 ring peaks after {t0:g} s")
    times, values = [], []
    for index in peaks:
        left, centre, right = size[index - 1], size[index], size[index + 1]
        bend = left - 2 * centre + right
        shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
        shift = min(max(shift, -0.5), 0.5)
        step = 0.5 * (t[index + 1] - t[index - 1])
        times.append(t[index] + shift * step)
        values.append(centre - 0.25 * (left - right) * shift)
    return np.array(times), np.array(values)


def decay_time(times, peaks, level, span=0.25):
    """Envelope time constant where the ring passes level, fitted on peaks within +-span of it."""
    times, peaks = _axis("times", times, "peaks", peaks)
    level = _scalar("level", level)
    if level <= 0 or not 0 < span < 1:
        raise MeasureError(f"level {level:g} and span {span:g} must be positive, span below 1")
    if np.any(peaks <= 0):
        raise MeasureError("peaks must be positive")
    near = (peaks >= level * (1 - span)) & (peaks <= level * (1 + span))
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than 3 peaks within {span:.0%} of {level:g}")
    slope = np.polyfit(times[near], np.log(peaks[near]), 1)[0]
    if not slope < 0:
        raise MeasureError(f"the ring does not decay near {level:g}")
    return -1.0 / slope
