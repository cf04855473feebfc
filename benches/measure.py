"""Shared measurement code of the Piquad post scripts."""

import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
GROUP_WEIGHTS = (1, 2, 4, 8)
ROTATIONS = (1, 1j, -1, -1j)

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class MeasureError(Exception):
    pass


# Run folder and output

def run_folder(argv):
    if len(argv) > 2:
        raise MeasureError("usage: %s [RUN_FOLDER]" % os.path.basename(argv[0]))
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder: give one as the first argument or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise MeasureError("run folder %s does not exist" % folder)
    return folder


def note(text):
    """A remark on the figures that a script prints, such as one it holds back."""
    print("%s: note: %s" % (os.path.basename(sys.argv[0]), text), file=sys.stderr)


def main(measure, argv=None):
    """Run measure(folder) and print its figures, or fail with no figure at all."""
    argv = sys.argv if argv is None else argv
    name = os.path.basename(argv[0])
    try:
        figures = measure(run_folder(argv))
        for key, value in figures:
            if not math.isfinite(value):
                raise MeasureError("figure %s is not finite (%r)" % (key, value))
    except MeasureError as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        return 1
    for key, value in figures:
        print("%s = %.6g" % (key, value))
    return 0


# Parameter files

def read_lines(path):
    """Lines of a text file that ngspice or a bench wrote, which must be UTF-8 throughout."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise MeasureError("cannot read %s (%s)" % (path, error.strerror))
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = len((raw[:error.start].decode("utf-8") + "x").splitlines())
        raise MeasureError("%s line %d: byte 0x%02x does not decode as UTF-8"
                           % (path, line, raw[error.start]))
    if "\0" in text:
        line = len((text[:text.index("\0")] + "x").splitlines())
        raise MeasureError("%s line %d: holds a NUL byte" % (path, line))
    return text.splitlines()


def parse_number(text, where):
    if not NUMBER.match(text):
        raise MeasureError("%s: %r is not a number" % (where, text))
    return float(text)


class Params:
    def __init__(self, path):
        self.path = path
        self.values = {}
        lines = read_lines(path)
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            # ngspice's print writes "name = value", at the precision that echo does not give
            if len(fields) == 3 and fields[1] == "=":
                fields = [fields[0], fields[2]]
            if len(fields) != 2:
                raise MeasureError("%s line %d: expected 'name value', got %r" % (path, number, line))
            if fields[0] in self.values:
                raise MeasureError("%s line %d: %s given twice" % (path, number, fields[0]))
            self.values[fields[0]] = fields[1]

    def text(self, name):
        if name not in self.values:
            raise MeasureError("%s: parameter %s is missing" % (self.path, name))
        return self.values[name]

    def number(self, name, positive=False):
        value = parse_number(self.text(name), "%s: parameter %s" % (self.path, name))
        if positive and not value > 0:
            raise MeasureError("%s: parameter %s must be positive, got %g" % (self.path, name, value))
        return value

    def integer(self, name, low, high):
        value = self.number(name)
        if value != round(value) or not low <= value <= high:
            raise MeasureError("%s: parameter %s must be an integer from %d to %d, got %g"
                               % (self.path, name, low, high, value))
        return int(round(value))


# Data files written by wrdata

class Record:
    def __init__(self, path, scale="time"):
        self.path = path
        lines = read_lines(path)
        while lines and not lines[-1].strip():
            lines.pop()
        if not lines:
            raise MeasureError("%s is empty" % path)
        self.names = lines[0].split()
        if not self.names or self.names[0] != scale:
            raise MeasureError("%s: the first column must be %s, the header reads %r"
                               % (path, scale, lines[0].strip()))
        width = len(self.names)

        # Read fast, and look for the offending line only when numpy refuses
        rows = lines[1:]
        try:
            data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
        except ValueError:
            self._locate_bad_line(rows, width)
            raise MeasureError("%s: the data cannot be read" % path)
        if data.size == 0 or data.shape[0] < 2:
            raise MeasureError("%s: fewer than two rows of data" % path)
        if data.shape[1] != width:
            raise MeasureError("%s: %d columns of data under %d names" % (path, data.shape[1], width))
        bad = ~np.isfinite(data)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            raise MeasureError("%s: NaN or infinite value in column %s, data row %d"
                               % (path, self.names[column], row + 1))
        self.data = data
        self.scale = data[:, 0]
        steps = np.diff(self.scale)
        if scale == "time" and (steps < 0).any():
            row = int(np.argmax(steps < 0)) + 2
            raise MeasureError("%s: %s goes backwards at data row %d" % (path, scale, row))

    def _locate_bad_line(self, rows, width):
        for number, line in enumerate(rows, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise MeasureError("%s line %d: %d fields under %d names: %r"
                                   % (self.path, number, len(fields), width, line.strip()))
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError("%s line %d: cannot read %r" % (self.path, number, field))

    def column(self, name):
        # ngspice names a node voltage v(name) when the deck writes it without a let
        for key in (name, "v(%s)" % name):
            found = [i for i, text in enumerate(self.names) if text == key]
            if len(found) > 1:
                raise MeasureError("%s: column %s appears %d times" % (self.path, key, len(found)))
            if found:
                return self.data[:, found[0]]
        raise MeasureError("%s: column %s is missing (columns: %s)"
                           % (self.path, name, " ".join(self.names)))

    def baseband(self):
        v_i = self.column("bb_ip") - self.column("bb_in")
        v_q = self.column("bb_qp") - self.column("bb_qn")
        return v_i + 1j * v_q


# Windows of a record

def _coverage(t, t0, t1, where):
    if not t1 > t0:
        raise MeasureError("%s: empty window from %g to %g s" % (where, t0, t1))
    slack = 1e-6 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError("%s: window %g to %g s is not covered by the record (%g to %g s)"
                           % (where, t0, t1, t[0], t[-1]))
    return max(t0, t[0]), min(t1, t[-1])


def window_samples(t, y, t0, t1, where="record"):
    """Samples of y on [t0, t1], with both ends interpolated."""
    t0, t1 = _coverage(t, t0, t1, where)
    first = np.searchsorted(t, t0, side="right")
    last = np.searchsorted(t, t1, side="left")
    times = np.concatenate(([t0], t[first:last], [t1]))
    ends = np.interp([t0, t1], t, y)
    values = np.concatenate(([ends[0]], y[first:last], [ends[1]]))
    return times, values


def trapezoid(times, values):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))


def integral(t, y, t0, t1, where="record"):
    times, values = window_samples(t, y, t0, t1, where)
    return trapezoid(times, values)


def mean(t, y, t0, t1, where="record"):
    return integral(t, y, t0, t1, where) / (t1 - t0)


def check_whole_periods(span, tones, where):
    for name, frequency in tones:
        cycles = abs(frequency) * span
        if abs(cycles - round(cycles)) > 1e-5 * cycles + 1e-9:
            raise MeasureError("%s: the %g s window holds %.6f periods of %s (%g Hz), not a whole number"
                               % (where, span, cycles, name, frequency))


# Tone fits

def boxcar_response(frequency, period):
    """Response at frequency of the mean over the preceding period, as running_mean takes it."""
    x = 2j * np.pi * frequency * period
    return 1.0 if x == 0 else (1 - np.exp(-x)) / x


def fit_tones(t, y, frequencies, t0, span, where="record", smooth=None, residue=False):
    """Least-squares phasors of y on [t0, t0 + span], one for each frequency, in absolute time.

    A complex y is fitted by the sum of X_k exp(j 2 pi f_k t), with frequencies of either sign.
    A real y is fitted by the sum of Re(X_k exp(j 2 pi f_k t)), with f_k >= 0; the DC term is real.
    With smooth, y is first averaged over that period (an LO period), which takes out every
    harmonic of it, and the basis carries the same average, so the phasors are those of y.
    With residue, the RMS over the window of what the fit leaves is returned as well."""
    frequencies = [float(f) for f in frequencies]
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("%s: a tone fit was given the same frequency twice" % where)
    complex_signal = np.iscomplexobj(y)
    if not complex_signal and min(frequencies) < 0:
        raise MeasureError("%s: a real signal is fitted at positive frequencies only" % where)
    times, values = window_samples(t, y, t0, t0 + span, where)
    coarsest = np.max(np.diff(times))
    if smooth is not None:
        if span < 2 * smooth:
            raise MeasureError("%s: the %g s window is shorter than two smoothing periods" % (where, span))
        if coarsest > smooth / 8:
            raise MeasureError("%s: time step of %.3g s in the window at %.4g s is too coarse to average "
                               "over %.3g s" % (where, coarsest, t0, smooth))
        times, values = running_mean(times, values, smooth)
    highest = max(abs(f) for f in frequencies)
    if highest > 0 and coarsest > 0.125 / highest:
        raise MeasureError("%s: time step of %.3g s in the window at %.4g s is too coarse for %.6g Hz"
                           % (where, coarsest, t0, highest))

    # Columns in time from the window start, for a well-scaled system
    local = times - t0
    columns, labels = [], []
    for k, f in enumerate(frequencies):
        gain = 1.0 if smooth is None else boxcar_response(f, smooth)
        wave = gain * np.exp(2j * np.pi * f * local)
        if complex_signal:
            columns.append(wave)
            labels.append((k, 1.0))
        elif f == 0:
            columns.append(np.real(wave))
            labels.append((k, 1.0))
        else:
            columns += [np.real(wave), -np.imag(wave)]
            labels += [(k, 1.0), (k, 1j)]
    basis = np.column_stack(columns)

    # Trapezoid weights, so that the fit stands for the integral over the window
    steps = np.diff(times)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    root = np.sqrt(weights / np.sum(weights))[:, None]
    scaled = basis * root
    singular = np.linalg.svd(scaled, compute_uv=False)
    if singular[-1] < 1e-3 * singular[0]:
        raise MeasureError("%s: the tones %s cannot be told apart in the %g s window at %g s"
                           % (where, ", ".join("%.6g Hz" % f for f in frequencies), span, t0))
    solution = np.linalg.lstsq(scaled, values * root[:, 0], rcond=None)[0]

    phasors = np.zeros(len(frequencies), dtype=complex)
    for (k, unit), value in zip(labels, solution):
        phasors[k] += unit * value
    phasors = phasors * np.exp(-2j * np.pi * np.array(frequencies) * t0)
    if not residue:
        return phasors
    left = values * root[:, 0] - scaled @ solution
    return phasors, float(np.sqrt(np.sum(np.abs(left) ** 2)))


# Gain, match and angles

def baseband_fit(record, f_lo, f_bb, t0, span):
    """Phasors of v(t) at +f_bb, its image and DC over whole LO periods, and the RMS the fit leaves."""
    check_whole_periods(span, [("the LO", f_lo)], record.path)
    tones = [f_bb, -f_bb, 0.0]
    return fit_tones(record.scale, record.baseband(), tones, t0, span, record.path, smooth=1 / f_lo, residue=True)


def baseband_phasor(record, f_lo, f_bb, t0, span):
    """Phasor of v(t) at +f_bb over whole LO periods, fitted together with its image and DC."""
    return baseband_fit(record, f_lo, f_bb, t0, span)[0][0]


def baseband_residue(record, f_lo, f_bb, t0, span):
    """RMS of what the fit of baseband_phasor leaves in its window, against the tone's amplitude."""
    phasors, left = baseband_fit(record, f_lo, f_bb, t0, span)
    if abs(phasors[0]) == 0:
        raise MeasureError("%s: no baseband tone at %g Hz in the window at %g s" % (record.path, f_bb, t0))
    return left / abs(phasors[0])


def emf_phasor(record, frequency, t0, span, others=()):
    """Phasor of the source EMF, the voltage of the port's ideal source behind its 50 ohm."""
    tones = [frequency] + list(others) + [0.0]
    return fit_tones(record.scale, record.column("emf"), tones, t0, span, record.path)[0]


def conversion_gain(record, f_lo, f_rf, t0, span, others=()):
    """Baseband phasor at f_lo - f_rf over half the source EMF, the voltage a matched load gets.

    others are the source's other tones, fitted alongside."""
    emf = emf_phasor(record, f_rf, t0, span, others)
    if abs(emf) == 0:
        raise MeasureError("%s: no source EMF at %g Hz in the window at %g s" % (record.path, f_rf, t0))
    return baseband_phasor(record, f_lo, f_lo - f_rf, t0, span) / (emf / 2)


def s11(record, frequency, t0, span, others=(), reference=50.0):
    """Reflection at frequency of rf_in against the reference, with the other tones fitted alongside."""
    tones = [frequency] + list(others) + [0.0]
    voltage = fit_tones(record.scale, record.column("rf_in"), tones, t0, span, record.path)[0]
    current = fit_tones(record.scale, record.column("i_port"), tones, t0, span, record.path)[0]
    if abs(current) == 0:
        raise MeasureError("%s: no port current at %g Hz in the window at %g s" % (record.path, frequency, t0))
    impedance = voltage / current
    return (impedance - reference) / (impedance + reference)


def db20(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasureError("cannot take the level of zero")
    return 20 * math.log10(magnitude)


def wrap_deg(angle):
    """Angles in degrees, wrapped to (-180, 180]."""
    wrapped = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def circular_mean(values):
    """Angle in radians of the mean of the unit phasors of values."""
    values = np.asarray(values, dtype=complex)
    if (values == 0).any():
        raise MeasureError("a zero vector has no phase")
    return np.angle(np.sum(values / np.abs(values)))


def rotation_errors(gains):
    """Errors in degrees of the four quadrant codes' gains against 0, 90, 180 and 270 degrees."""
    derotated = np.asarray(gains, dtype=complex) * np.conj(ROTATIONS)
    reference = circular_mean(derotated)
    return wrap_deg(np.degrees(np.angle(derotated * np.exp(-1j * reference))))


# Ideal grid of the code word

def grid_point(code):
    return sum(w * ROTATIONS[(code >> (2 * g)) & 3] for g, w in enumerate(GROUP_WEIGHTS))


def outer_ring(code):
    z = grid_point(code)
    return abs(z.real + z.imag) == 15 or abs(z.real - z.imag) == 15


def constellation_errors(codes, values):
    """RMS phase error of the outer ring (degrees) and RMS gain error of all codes (dB)."""
    codes = [int(c) for c in codes]
    if sorted(codes) != list(range(256)):
        raise MeasureError("the constellation needs each of the 256 codes exactly once")
    values = np.asarray(values, dtype=complex)
    ideal = np.array([grid_point(c) for c in codes])
    ring = np.array([outer_ring(c) for c in codes])

    reference = circular_mean(values[ring] / ideal[ring])
    phase = wrap_deg(np.degrees(np.angle(values / ideal * np.exp(-1j * reference))))
    rms_phase = math.sqrt(np.mean(phase[ring] ** 2))

    scale = np.sum(values * np.conj(ideal)) / np.sum(np.abs(ideal) ** 2)
    gain = 20 * np.log10(np.abs(values) / (abs(scale) * np.abs(ideal)))
    rms_gain = math.sqrt(np.mean(gain ** 2))
    return rms_phase, rms_gain


def superposition_codes():
    """The thirteen codes that superposition reads: all groups at 0, then each group alone at 1, 2 and 3."""
    return [0] + [rotation << (2 * group) for group in range(4) for rotation in (1, 2, 3)]


def superposition(segments):
    """Every code's gain from the gains of the thirteen superposition codes, in that order."""
    if len(segments) != 13:
        raise MeasureError("superposition needs 13 segments, got %d" % len(segments))
    base = segments[0]
    steps = [[0j] + [segments[1 + 3 * g + r - 1] - base for r in (1, 2, 3)] for g in range(4)]
    return np.array([base + sum(steps[g][(c >> (2 * g)) & 3] for g in range(4)) for c in range(256)])


# Settling

def falling_edge(t, x, level):
    """First time x falls through level, interpolated."""
    above = x >= level
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        return None
    i = edges[0]
    return t[i] + (x[i] - level) / (x[i] - x[i + 1]) * (t[i + 1] - t[i])


def running_mean(t, y, span):
    """Mean of y over [t - span, t] at each sample time from t[0] + span on."""
    if t[-1] - t[0] < span:
        raise MeasureError("the record is shorter than the %g s running-mean span" % span)
    steps = np.diff(t)
    cumulative = np.concatenate(([0], np.cumsum(0.5 * (y[1:] + y[:-1]) * steps)))
    valid = t >= t[0] + span
    start = t[valid] - span
    k = np.clip(np.searchsorted(t, start, side="right") - 1, 0, len(t) - 2)
    gap = start - t[k]
    width = steps[k]
    slope = np.where(width > 0, (y[k + 1] - y[k]) / np.where(width > 0, width, 1), 0)
    head = cumulative[k] + 0.5 * (2 * y[k] + slope * gap) * gap
    return t[valid], (cumulative[valid] - head) / span


def last_outside(t, deviation, limit, inclusive=True):
    """Last time at which deviation is outside the limit, interpolated to where it enters.

    Returns None when no sample is outside."""
    outside = deviation >= limit if inclusive else deviation > limit
    found = np.nonzero(outside)[0]
    if found.size == 0:
        return None
    i = found[-1]
    if i == len(t) - 1:
        return t[i]
    return t[i] + (deviation[i] - limit) / (deviation[i] - deviation[i + 1]) * (t[i + 1] - t[i])


# Two-port stability

def edwards_sinsky(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if (denominator == 0).any():
        raise MeasureError("the stability factor is undefined where S22 = Delta conj(S11) and S12 S21 = 0")
    return (1 - np.abs(s11) ** 2) / denominator


# Noise of a 25% mixer read differentially

def dsb_noise_factor(onoise, inoise_fundamental, r_source, temp_k):
    """onoise maps each odd harmonic n to the output density at n f_lo."""
    spot = inoise_fundamental ** 2 / (4 * BOLTZMANN * temp_k * r_source)
    folded = sum(onoise[n] ** 2 / n ** 2 for n in onoise) / onoise[1] ** 2
    return spot * folded, spot
