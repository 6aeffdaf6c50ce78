"""Correlated multiple sampling noise of a .noise spectrum.

The transfer functions and the alpha_TH and alpha_1/f figures follow
"Correlated Multiple Sampling impact analysis on 1/f^E noise for image
sensors", section "CMS analysis". The on and off windows of this design lie
(M + gap) sample periods apart, and gap = 0 gives the published form.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import simpson
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares, nnls

BOLTZMANN = 1.380649e-23
MINIMUM_POINTS = 10

LOG_POINTS_PER_DECADE = 400
POINTS_PER_RIPPLE = 32
TAIL_PERIODS = 64
TAIL_DECADES_ABOVE_FC = 4
BAND_BELOW_FC = 4
WALK_RMS_SLACK_DB = 0.005


class SpectrumError(ValueError):
    pass


@dataclass
class Spectrum:
    frequency: np.ndarray
    density: np.ndarray
    source: str = "spectrum"

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        _check_spectrum(self.frequency, self.density, self.source)

    @property
    def power(self):
        return self.density ** 2


def _check_spectrum(frequency, density, source):
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise SpectrumError(f"{source}: frequency and density columns differ in shape")
    if frequency.size < MINIMUM_POINTS:
        raise SpectrumError(
            f"{source}: {frequency.size} points, at least {MINIMUM_POINTS} are needed")
    if not np.all(np.isfinite(frequency)):
        raise SpectrumError(f"{source}: frequency is not finite")
    if np.any(frequency <= 0):
        raise SpectrumError(f"{source}: frequency must be positive")
    if np.any(np.diff(frequency) <= 0):
        index = int(np.argmax(np.diff(frequency) <= 0)) + 1
        raise SpectrumError(
            f"{source}: frequency is not increasing at point {index + 1} "
            f"({frequency[index]:g} Hz)")
    if not np.all(np.isfinite(density)):
        raise SpectrumError(f"{source}: density contains NaN or infinity")
    if np.any(density <= 0):
        raise SpectrumError(f"{source}: density must be positive")


def read_spectrum(path):
    """Read the output of ngspice `wrdata FILE onoise_spectrum`.

    The first column is frequency in Hz and the second the density in
    V/sqrt(Hz). A header line from `set wr_vecnames` is accepted.
    """
    path = str(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read ({error.strerror})") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        if not rows and tokens[0].lower() == "frequency":
            continue
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise SpectrumError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if len(values) < 2:
            raise SpectrumError(f"{path}: line {number} has fewer than two columns")
        rows.append(values[:2])

    if not rows:
        raise SpectrumError(f"{path}: no data (empty file)")
    data = np.array(rows)
    return Spectrum(data[:, 0], data[:, 1], source=path)


def read_figures(path, names):
    """Read "name = value" lines, as ngspice echo writes them, and return the named values."""
    path = str(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read ({error.strerror})") from error

    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or not name or value is None or not math.isfinite(value):
            raise SpectrumError(f"{path}: line {number} is not name = number: {line.strip()!r}")
        if name in values:
            raise SpectrumError(f"{path}: {name} is given twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise SpectrumError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def model_power(frequency, k_th, k_1f, exponent, fc):
    frequency = np.asarray(frequency, dtype=float)
    return (k_th + k_1f / frequency ** exponent) / (1.0 + (frequency / fc) ** 2)


@dataclass
class Fit:
    k_th: float
    k_1f: float
    exponent: float
    fc: float
    rms_db: float
    exponent_sigma: float = math.nan
    band_low: float = math.nan
    band_high: float = math.nan
    k_walk: float = 0.0

    def power(self, frequency):
        return model_power(frequency, self.k_th, self.k_1f, self.exponent, self.fc)

    @property
    def corner(self):
        """Frequency at which the 1/f part equals the thermal part."""
        return (self.k_1f / self.k_th) ** (1.0 / self.exponent)


def _log_model(parameters, log_frequency, fc, walk=False):
    log_k_th, log_k_1f, exponent = parameters[:3]
    log_fc = parameters[3] if fc is None else math.log(fc)
    numerator = np.logaddexp(log_k_th, log_k_1f - exponent * log_frequency)
    if walk:
        numerator = np.logaddexp(numerator, parameters[-1] - 2.0 * log_frequency)
    return numerator - np.log1p(np.exp(2.0 * (log_frequency - log_fc)))


def _fit_log(frequency, power, fc, walk=False):
    """Least-squares fit in log space from a grid of linear starts. Returns the result."""
    log_frequency = np.log(frequency)
    log_power = np.log(power)

    # linear starts on a grid of E and fC
    floor = 1e-12 * power.min()
    fc_starts = [fc] if fc is not None else np.geomspace(frequency[0], frequency[-1] * 10, 12)
    starts = []
    for exponent in (0.7, 1.0, 1.3):
        for fc_start in fc_starts:
            target = power * (1.0 + (frequency / fc_start) ** 2)
            columns = [np.ones_like(frequency), frequency ** -exponent]
            if walk:
                columns.append(frequency ** -2.0)
            basis = np.column_stack(columns) / target[:, None]
            solution, _ = nnls(basis, np.ones_like(frequency))
            k_th = max(solution[0], floor)
            k_1f = max(solution[1], floor * frequency[0] ** exponent)
            start = [math.log(k_th), math.log(k_1f), exponent]
            if fc is None:
                start.append(math.log(fc_start))
            if walk:
                start.append(math.log(max(solution[2], floor * frequency[0] ** 2)))
            residual = _log_model(start, log_frequency, fc, walk) - log_power
            starts.append((float(residual @ residual), start))
    starts.sort(key=lambda item: item[0])

    # refine the best starts
    lower = [-np.inf, -np.inf, 0.2]
    upper = [np.inf, np.inf, 3.0]
    if fc is None:
        lower.append(log_frequency[0] - math.log(10))
        upper.append(log_frequency[-1] + math.log(1000))
    if walk:
        lower.append(-np.inf)
        upper.append(np.inf)
    best = None
    for _, start in starts[:4]:
        start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
        result = least_squares(
            lambda p: _log_model(p, log_frequency, fc, walk) - log_power,
            start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    return best


def _exponent_sigma(result):
    """Standard error of E from the fit's covariance, scaled by the residual variance."""
    jacobian = result.jac
    freedom = jacobian.shape[0] - jacobian.shape[1]
    if freedom <= 0:
        return math.inf
    variance = 2.0 * result.cost / freedom
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) * variance
    except np.linalg.LinAlgError:
        return math.inf
    value = covariance[2, 2]
    return math.sqrt(value) if value >= 0 and math.isfinite(value) else math.inf


def fit_spectrum(spectrum, fc=None, band=None, walk=False):
    """Fit K_TH, K_1/f and E below the roll-off, with a first-order roll-off at fC.

    fC is held when given, and otherwise fitted first over the whole sweep. K_TH,
    K_1/f and E are then fitted over the band from the first point up to fC /
    BAND_BELOW_FC, or over band = (low, high) in Hz, because above that the loop's
    further poles bend the spectrum away from the model.

    walk adds a K_W/f^2 term to the fit, which is kept apart from the model. It
    takes up the gate current's shot noise integrating on an input node that has
    no dc path in the .noise run but is reset in every frame of the circuit. That
    term flattens at low frequency where the gate's own conductance takes over, so
    without a band the lower edge is searched: it is the lowest of 1, 2 and 5 per
    decade whose fit's rms error stays within 1.5 times that of the narrowest band,
    two decades wide, plus WALK_RMS_SLACK_DB. The uncertainty of E is then the larger
    of its standard error and its change when refitted from the next edge up.
    """
    frequency = spectrum.frequency
    power = spectrum.power
    if fc is not None and not (fc > 0 and math.isfinite(fc)):
        raise SpectrumError(f"{spectrum.source}: fc must be positive, got {fc}")

    if fc is None:
        whole = _fit_log(frequency, power, None)
        fc = math.exp(whole.x[3])
        # an unresolved roll-off leaves the tail above the sweep undefined
        if fc > frequency[-1] / 2:
            raise SpectrumError(
                f"{spectrum.source}: fitted fC of {fc:.4g} Hz is not resolved by a sweep "
                f"ending at {frequency[-1]:.4g} Hz (extend the sweep, give fC, or refer the "
                f"spectrum through the low-frequency gain so that it keeps its roll-off)")

    if band is None and walk:
        return _searched_band(spectrum, fc)
    low, high = band if band is not None else (frequency[0], fc / BAND_BELOW_FC)
    if not (0 < low < high):
        raise SpectrumError(f"{spectrum.source}: fit band {low:g} to {high:g} Hz is empty")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise SpectrumError(
            f"{spectrum.source}: {np.count_nonzero(inside)} points between {low:.4g} and "
            f"{high:.4g} Hz, at least {MINIMUM_POINTS} are needed for the fit")

    result = _fit_log(frequency[inside], power[inside], fc, walk)
    parameters = result.x
    rms_db = 10.0 / math.log(10) * math.sqrt(np.mean(result.fun ** 2))
    return Fit(math.exp(parameters[0]), math.exp(parameters[1]), float(parameters[2]),
               float(fc), rms_db, _exponent_sigma(result),
               float(frequency[inside][0]), float(frequency[inside][-1]),
               math.exp(parameters[-1]) if walk else 0.0)


def _searched_band(spectrum, fc):
    high = fc / BAND_BELOW_FC
    edges = [spectrum.frequency[0]]
    decade = 10.0 ** math.floor(math.log10(spectrum.frequency[0]))
    while decade < high / 100:
        edges += [step * decade for step in (1, 2, 5) if spectrum.frequency[0] < step * decade <= high / 100]
        decade *= 10
    fits = [fit_spectrum(spectrum, fc, (low, high), walk=True) for low in edges]
    limit = 1.5 * fits[-1].rms_db + WALK_RMS_SLACK_DB
    index = next(index for index, fit in enumerate(fits) if fit.rms_db <= limit)
    chosen = fits[index]

    # the band's lower edge moves E by more than the covariance shows, so the refit from
    # the next edge up bounds the uncertainty as well
    if index + 1 < len(fits):
        chosen.exponent_sigma = max(chosen.exponent_sigma, abs(fits[index + 1].exponent - chosen.exponent))
    return chosen


def _dirichlet_squared(theta, m):
    sine = np.sin(theta)
    ratio = np.full(theta.shape, float(m * m))
    regular = np.abs(sine) > 1e-7
    ratio[regular] = (np.sin(m * theta[regular]) / sine[regular]) ** 2
    return ratio


def average_weight(frequency, m, t_cms):
    """|A(f)|^2 of an M-sample average with weights 1/M."""
    theta = np.pi * np.asarray(frequency, dtype=float) * t_cms
    return _dirichlet_squared(theta, m) / m ** 2


def cms_weight(frequency, m, t_cms, gap=1):
    """|H(f)|^2 of M on-samples minus M off-samples, windows (M + gap) T apart."""
    theta = np.pi * np.asarray(frequency, dtype=float) * t_cms
    return 4.0 * _dirichlet_squared(theta, m) / m ** 2 * np.sin((m + gap) * theta) ** 2


def _check_timing(m, t_cms, gap, f_low, f_high):
    if int(m) != m or m < 1:
        raise ValueError(f"M must be a positive integer, got {m}")
    if int(gap) != gap or gap < 0:
        raise ValueError(f"gap must be a non-negative integer, got {gap}")
    if not t_cms > 0:
        raise ValueError(f"T_CMS must be positive, got {t_cms}")
    if not 0 < f_low < f_high:
        raise ValueError(f"integration band {f_low:g} to {f_high:g} Hz is empty")


def integrate_weighted(power, weight, t_cms, harmonic, f_low, f_high):
    """Integrate weight(f) * power(f) from f_low to f_high.

    weight must repeat every 1/t_cms and ripple no faster than
    harmonic / t_cms. power must be smooth on a log scale.
    """
    period = 1.0 / t_cms
    ripple = period / harmonic
    knee = ripple / 8
    tail = TAIL_PERIODS * period
    total = 0.0

    # below the first ripple
    if f_low < knee:
        stop = min(knee, f_high)
        count = max(int(LOG_POINTS_PER_DECADE * math.log10(stop / f_low)), 16) | 1
        frequency = np.geomspace(f_low, stop, count)
        total += simpson(weight(frequency) * power(frequency) * frequency, x=np.log(frequency))

    # rippled band
    start, stop = max(f_low, knee), min(f_high, tail)
    if start < stop:
        count = int(math.ceil((stop - start) / ripple * POINTS_PER_RIPPLE)) | 1
        frequency = np.linspace(start, stop, count)
        total += simpson(weight(frequency) * power(frequency), x=frequency)

    # far above 1/T the spectrum is flat over one period of the weight, so
    # the weight is replaced by its mean over a period
    start = max(f_low, tail)
    if start < f_high:
        samples = 64 * (harmonic + 1)
        mean = float(np.mean(weight((np.arange(samples) + 0.5) / samples * period)))
        count = max(int(LOG_POINTS_PER_DECADE * math.log10(f_high / start)), 16) | 1
        frequency = np.geomspace(start, f_high, count)
        total += mean * simpson(power(frequency) * frequency, x=np.log(frequency))
    return total


def cms_variance(power, m, t_cms, gap, f_low, f_high):
    _check_timing(m, t_cms, gap, f_low, f_high)
    return integrate_weighted(
        power, lambda f: cms_weight(f, m, t_cms, gap), t_cms, m + gap + 1, f_low, f_high)


def average_variance(power, m, t_cms, f_low, f_high):
    _check_timing(m, t_cms, 0, f_low, f_high)
    return integrate_weighted(
        power, lambda f: average_weight(f, m, t_cms), t_cms, m + 1, f_low, f_high)


def _lowpass(fc):
    return lambda f: 1.0 / (1.0 + (np.asarray(f) / fc) ** 2)


def alpha_th(m, t_cms, fc, gap=0):
    """alpha_TH of equation (4), by numerical integration."""
    variance = cms_variance(_lowpass(fc), m, t_cms, gap, 1e-9 * fc, fc * 10 ** 6)
    return m / (math.pi * fc) * variance


def alpha_1f(m, t_cms, fc, exponent, gap=0):
    """alpha_1/f of equation (4), by numerical integration."""
    lowpass = _lowpass(fc)
    variance = cms_variance(lambda f: lowpass(f) / f ** exponent,
                            m, t_cms, gap, 1e-9 * fc, fc * 10 ** 6)
    return fc ** (exponent - 1) * variance


def ktc_variance(capacitors, temperature_k):
    """Sum of n kT/C over (C, n) pairs, in V^2."""
    if not temperature_k > 0:
        raise ValueError(f"temperature must be above 0 K, got {temperature_k} K")
    total = 0.0
    for capacitance, count in capacitors:
        if not capacitance > 0:
            raise ValueError(f"capacitance must be positive, got {capacitance}")
        if int(count) != count or count < 1:
            raise ValueError(f"capacitor count must be a positive integer, got {count}")
        total += count * BOLTZMANN * temperature_k / capacitance
    return total


def measured_power(spectrum, fit):
    """Power density interpolated in log-log inside the sweep, the fit outside it."""
    interpolate = PchipInterpolator(np.log(spectrum.frequency), np.log(spectrum.power))
    first, last = spectrum.frequency[0], spectrum.frequency[-1]

    def power(frequency):
        frequency = np.asarray(frequency, dtype=float)
        result = fit.power(frequency)
        inside = (frequency >= first) & (frequency <= last)
        result[inside] = np.exp(interpolate(np.log(frequency[inside])))
        return result

    return power


def excitation_power(pin, dump, dump_power):
    """Excitation part of the pin spectrum, as a power density function.

    The difference of the two runs is clipped at zero and kept as a ratio to
    the dump spectrum, because rounding leaves small negative differences
    where the excitation adds nothing. Outside the sweep the ratio is held at
    its end value.
    """
    if pin.frequency.shape != dump.frequency.shape or not np.allclose(
            pin.frequency, dump.frequency, rtol=1e-6, atol=0):
        raise SpectrumError(f"{pin.source} and {dump.source} have different frequency points")
    difference = pin.power - dump.power
    if np.sum(np.clip(-difference, 0, None)) > np.sum(np.clip(difference, 0, None)):
        raise SpectrumError(
            f"{pin.source} lies below {dump.source}; the excitation-on-pin and "
            f"excitation-on-dump spectra look swapped")
    log_frequency = np.log(pin.frequency)
    ratio = np.clip(difference, 0, None) / dump.power

    def power(frequency):
        frequency = np.asarray(frequency, dtype=float)
        return np.interp(np.log(frequency), log_frequency, ratio) * dump_power(frequency)

    return power


def frame_samples(m, t_cms, gap=1, hold_cycles=8, hold_gain=1.0):
    """Times and weights at which the integrator's own noise enters a reading.

    Times are counted from the end of the auto-zero. The frame runs RESET,
    SETTLE_ON, M on-samples, gap settle cycles, M off-samples, the last
    transfer and hold_cycles of HOLD, and every sample is transferred one
    cycle after it is taken. Each of the 2M transfers freezes the summing
    node's error with weight 1/M, the ADC reads the hold at the end of HOLD
    with the hold's gain, and the error left on the offset store enters every
    transfer and the hold with the opposite sign, so the weights sum to zero.
    """
    _check_timing(m, t_cms, gap, 1.0, 2.0)
    if int(hold_cycles) != hold_cycles or hold_cycles < 1:
        raise ValueError(f"hold cycles must be a positive integer, got {hold_cycles}")
    if not hold_gain > 0:
        raise ValueError(f"hold gain must be positive, got {hold_gain}")
    on = np.arange(3, m + 3)
    off = np.arange(m + 3 + gap, 2 * m + 3 + gap)
    hold = 2 * m + 2 + gap + hold_cycles
    cycles = np.concatenate(([0], on, off, [hold]))
    weights = np.concatenate(([-(2.0 + hold_gain)], np.full(2 * m, 1.0 / m), [hold_gain]))
    return cycles * t_cms, weights


def frame_weight(frequency, times, weights):
    """|W(f)|^2 / sum(w^2): 1 on average far above the frame rate, 0 at dc."""
    frequency = np.asarray(frequency, dtype=float)
    phase = -2j * np.pi * np.multiply.outer(frequency, times)
    response = np.exp(phase) @ weights
    return np.abs(response) ** 2 / np.sum(weights ** 2)


def sampled_power(spectrum):
    """Power density of a .noise spectrum, interpolated in log-log.

    Below the sweep the first point is held. Above it the density falls as
    1/f, a first-order roll-off, which needs the sweep to end falling.
    """
    frequency, power = spectrum.frequency, spectrum.power
    top = frequency[-1]
    below = power[frequency <= top / 10]
    if below.size == 0 or power[-1] >= below[-1]:
        raise SpectrumError(
            f"{spectrum.source}: the density does not fall over the sweep's last decade, "
            f"so the band above {top:g} Hz is not known")
    interpolate = PchipInterpolator(np.log(frequency), np.log(power))

    def result(f):
        f = np.asarray(f, dtype=float)
        inside = np.clip(f, frequency[0], top)
        value = np.exp(interpolate(np.log(inside)))
        return np.where(f > top, power[-1] * (top / np.maximum(f, top)) ** 2, value)

    return result


def frame_variance(spectrum, m, t_cms, gap=1, hold_cycles=8, hold_gain=1.0, f_low=1.0):
    """Integral of a spectrum weighted by frame_weight, in V^2."""
    times, weights = frame_samples(m, t_cms, gap, hold_cycles, hold_gain)
    power = sampled_power(spectrum)
    f_high = spectrum.frequency[-1] * 1e3
    _check_timing(m, t_cms, gap, f_low, f_high)
    harmonic = int(round(times[-1] / t_cms)) + 1
    return integrate_weighted(power, lambda f: frame_weight(f, times, weights),
                              t_cms, harmonic, f_low, f_high)


def sampled_variance(spectrum, m, t_cms, gap=1, f_low=1.0):
    """CMS-weighted variance of a reference that every sample takes, in V^2."""
    power = sampled_power(spectrum)
    return cms_variance(power, m, t_cms, gap, f_low, spectrum.frequency[-1] * 1e3)


@dataclass
class Estimate:
    fit: Fit
    cms: float
    cms_model: float
    excitation: float = None
    ktc: float = None
    vzero: float = None
    transfer: float = None
    hold: float = None
    store: float = None

    @property
    def total(self):
        terms = [self.cms, self.excitation, self.ktc, self.vzero, self.transfer, self.hold, self.store]
        return math.sqrt(sum(term ** 2 for term in terms if term is not None))


def estimate(spectrum, m, t_cms=5e-6, gap=1, f_low=1.0, fc=None, excitation_on=None,
             gain=8.0, capacitors=(), temperature_c=None, walk=False, vzero=None,
             transfer=None, hold=None, store=None, hold_gain=None, hold_cycles=8):
    """Input-referred rms noise of one CMS reading, in volts.

    spectrum is taken with the excitation on the dump and excitation_on, if
    given, with the excitation on the pin. Both must be referred to the input
    through the low-frequency gain so that they keep the roll-off.

    vzero, transfer, hold and store are output spectra in V/sqrt(Hz), each
    referred to the input through gain: vzero as the banks sample it, the
    voltage across the units that move in one transfer, the reading at the
    ADC's capacitors in HOLD, and the offset store's voltage in auto-zero. The
    last three need hold_gain, the gain from the OTA's input to the reading in
    HOLD.
    """
    _check_timing(m, t_cms, gap, f_low, math.inf)
    fit = fit_spectrum(spectrum, fc, walk=walk)
    f_high = max(fit.fc * 10 ** TAIL_DECADES_ABOVE_FC, 10 * TAIL_PERIODS / t_cms,
                 spectrum.frequency[-1])
    dump_power = measured_power(spectrum, fit)

    cms = math.sqrt(cms_variance(dump_power, m, t_cms, gap, f_low, f_high))
    cms_model = math.sqrt(cms_variance(fit.power, m, t_cms, gap, f_low, f_high))
    result = Estimate(fit, cms, cms_model)

    # the excitation flows in the on-samples only
    if excitation_on is not None:
        power = excitation_power(excitation_on, spectrum, dump_power)
        result.excitation = math.sqrt(average_variance(power, m, t_cms, f_low, f_high))

    if capacitors:
        if temperature_c is None:
            raise ValueError("kT/C needs a temperature")
        if not gain > 0:
            raise ValueError(f"gain must be positive, got {gain}")
        variance = ktc_variance(capacitors, temperature_c + 273.15)
        result.ktc = math.sqrt(variance) / gain

    if vzero is not None:
        result.vzero = math.sqrt(sampled_variance(vzero, m, t_cms, gap, f_low)) / gain
    own = {"transfer": transfer, "hold": hold, "store": store}
    if any(value is not None for value in own.values()):
        if hold_gain is None:
            raise ValueError("the integrator's terms need the hold gain")
        timing = dict(m=m, t_cms=t_cms, gap=gap, hold_cycles=hold_cycles,
                      hold_gain=hold_gain, f_low=f_low)
        # each of 2m transfers moves 16/m units onto a 16-unit Cf, 1/m of the frozen voltage
        if transfer is not None:
            result.transfer = math.sqrt(2.0 / m * frame_variance(transfer, **timing)) / gain
        if hold is not None:
            result.hold = math.sqrt(frame_variance(hold, **timing)) / gain
        # the store's error reaches vout through the 2m transfers and again in hold
        if store is not None:
            result.store = (2.0 + hold_gain) * math.sqrt(frame_variance(store, **timing)) / gain
    return result
