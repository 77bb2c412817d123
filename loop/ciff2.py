import argparse
import collections
import math
import re
import sys
import textwrap

import numpy as np

# record and stimulus
SAMPLE_RATE = 2.5e6
OVERSAMPLING = 62.5
BAND = SAMPLE_RATE / (2.0 * OVERSAMPLING)
RECORD = 2 ** 16
SETTLING = 1024
TONE = 2.9e3
LEVEL_DBFS = -6.0

# quantizer and loop
# the quantizer is mid-rise, with its 16 levels at odd sixteenths of the full
# scale of 1, so a -6 dBFS sine has an amplitude of 0.501
FULL_SCALE = 1.0
BITS = 4
STEP = 2.0 * FULL_SCALE / 2 ** BITS
INTEGRATOR_GAINS = (2.0, 2.0)
ERROR_FEEDBACK = 0.85

COEFFICIENTS = ("a_in", "a_l1", "a_l2")
IDEAL = {"a_in": 1.0, "a_l1": 0.25, "a_l2": 0.25}
SEEDS = tuple(range(1, 129))

IMPULSE_LENGTH = 1024
IMPULSE_TAIL = 64

Run = collections.namedtuple("Run", "output peak overloads")
Measurement = collections.namedtuple("Measurement", "sqnr_db signal noise peak overloads records")


class CoefficientError(Exception):
    pass


class LoopError(Exception):
    pass


# loop
def run_loop(stimulus, coefficients, gains=INTEGRATOR_GAINS, feedback=ERROR_FEEDBACK,
             state=(0.0, 0.0, 0.0), injection=None):
    a_in, a_l1, a_l2 = (float(coefficients[name]) for name in COEFFICIENTS)
    gain1, gain2 = (float(gain) for gain in gains)
    feedback = float(feedback)
    y1, y2, error = (float(value) for value in state)
    inputs = np.asarray(stimulus, dtype=float).tolist()
    quantize = injection is None
    if quantize:
        injection = [0.0] * len(inputs)
    else:
        injection = np.asarray(injection, dtype=float).tolist()
        if len(injection) != len(inputs):
            raise ValueError("injection and stimulus differ in length")
    top = 2 ** (BITS - 1) - 1
    bottom = -2 ** (BITS - 1)
    step = STEP
    scale = 1.0 / STEP
    limit = FULL_SCALE
    output = []
    append = output.append
    peak = 0.0
    overloads = 0

    for u, x in zip(inputs, injection):
        w = a_in * u + a_l1 * y1 + a_l2 * y2 - feedback * error
        magnitude = abs(w)
        if magnitude > peak:
            peak = magnitude
        if magnitude > limit:
            overloads += 1

        if quantize:
            code = math.floor(w * scale)
            if code > top:
                code = top
            elif code < bottom:
                code = bottom
            v = (code + 0.5) * step
        else:
            v = w + x
        error = v - w
        append(v)

        y1 += gain1 * (u - v)
        y2 += gain2 * y1

    return Run(np.array(output), peak / FULL_SCALE, overloads)


# stimulus
def tone_bin(frequency=TONE, length=RECORD):
    return int(round(frequency * length / SAMPLE_RATE))


def band_bin(length=RECORD):
    return int(math.floor(BAND * length / SAMPLE_RATE))


# the seed draws the phase of the sine and the start value of the error
# feedback register, and the integrators start at zero
def stimulus_for(seed, settling=SETTLING, length=RECORD):
    generator = np.random.default_rng(seed)
    phase = generator.uniform(0.0, 2.0 * math.pi)
    error = generator.uniform(-STEP / 2.0, STEP / 2.0)
    amplitude = FULL_SCALE * 10.0 ** (LEVEL_DBFS / 20.0)
    n = np.arange(-settling, length)
    stimulus = amplitude * np.sin(2.0 * math.pi * tone_bin(length=length) * n / length + phase)
    return stimulus, (0.0, 0.0, error)


# in-band bins
# a periodic Hann window confines a bin-centred sine to its own bin and the
# two next to it, and DC to bins 0 and 1
def band_bins(length=RECORD, signal_bin=None):
    if signal_bin is None:
        signal_bin = tone_bin(length=length)
    last = band_bin(length)
    if signal_bin - 1 < 2 or signal_bin + 1 > last:
        raise ValueError("signal bin %d is not inside the band" % signal_bin)
    signal = np.arange(signal_bin - 1, signal_bin + 2)
    noise = np.concatenate((np.arange(2, signal_bin - 1), np.arange(signal_bin + 2, last + 1)))
    return signal, noise


def band_powers(record, signal_bin=None):
    record = np.asarray(record, dtype=float)
    length = len(record)
    signal_bins, noise_bins = band_bins(length, signal_bin)
    window = 0.5 - 0.5 * np.cos(2.0 * math.pi * np.arange(length) / length)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    return float(np.sum(power[signal_bins])), float(np.sum(power[noise_bins]))


def decibels(ratio):
    if not ratio > 0.0 or not math.isfinite(ratio):
        raise LoopError("power ratio %r has no finite logarithm" % ratio)
    return 10.0 * math.log10(ratio)


# several records
# powers are summed over the records before the ratio is taken, so the
# figure is one estimate over all of them rather than a mean of logarithms
def measure(coefficients, seeds=SEEDS, gains=INTEGRATOR_GAINS, feedback=ERROR_FEEDBACK):
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    signal = 0.0
    noise = 0.0
    peaks = []
    overloads = 0
    for seed in seeds:
        stimulus, state = stimulus_for(seed)
        try:
            run = run_loop(stimulus, coefficients, gains, feedback, state)
        except (OverflowError, ValueError):
            raise LoopError("the quantizer input is not finite with seed %d" % seed)
        if not np.all(np.isfinite(run.output)):
            raise LoopError("the loop output is not finite with seed %d" % seed)
        record_signal, record_noise = band_powers(run.output[SETTLING:])
        signal += record_signal
        noise += record_noise
        peaks.append(run.peak)
        overloads += run.overloads
    return Measurement(decibels(signal / noise), signal, noise, greatest(peaks), overloads,
                       len(seeds))


def greatest(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    top = values[0]
    for value in values[1:]:
        if value > top:
            top = value
    return top


def sqnr_loss(coefficients, seeds=SEEDS):
    ideal = measure(IDEAL, seeds)
    given = measure(coefficients, seeds)
    return ideal, given, ideal.sqnr_db - given.sqnr_db


# transfer functions
# with the quantizer replaced by an additive input the error register holds
# exactly that input, so the response to an impulse in it is the NTF
def impulse_response(coefficients, path, gains=INTEGRATOR_GAINS, feedback=ERROR_FEEDBACK,
                     length=IMPULSE_LENGTH):
    impulse = [1.0] + [0.0] * (length - 1)
    silence = [0.0] * length
    if path == "noise":
        run = run_loop(silence, coefficients, gains, feedback, injection=impulse)
    elif path == "signal":
        run = run_loop(impulse, coefficients, gains, feedback, injection=silence)
    else:
        raise ValueError("path must be noise or signal, not %r" % path)
    response = run.output
    if not np.all(np.isfinite(response)):
        raise LoopError("the impulse response is not finite")
    tail = np.max(np.abs(response[-IMPULSE_TAIL:]))
    if not tail <= 1e-12 * np.max(np.abs(response)):
        raise LoopError("the impulse response has not decayed after %d samples" % length)
    return response


def transfer(coefficients, frequencies, path="noise", gains=INTEGRATOR_GAINS,
             feedback=ERROR_FEEDBACK):
    response = impulse_response(coefficients, path, gains, feedback)
    n = np.arange(len(response))
    return [complex(np.sum(response * np.exp(-2j * math.pi * frequency / SAMPLE_RATE * n)))
            for frequency in frequencies]


def transfer_db(coefficients, frequencies, path="noise", gains=INTEGRATOR_GAINS,
                feedback=ERROR_FEEDBACK):
    return [20.0 * math.log10(abs(value))
            for value in transfer(coefficients, frequencies, path, gains, feedback)]


# linear loop with white error
def linear_sqnr_db(coefficients, gains=INTEGRATOR_GAINS, feedback=ERROR_FEEDBACK):
    signal_bins, noise_bins = band_bins()
    noise_response = impulse_response(coefficients, "noise", gains, feedback)
    signal_response = impulse_response(coefficients, "signal", gains, feedback)
    noise = np.abs(np.fft.rfft(noise_response, RECORD)) ** 2
    signal = np.abs(np.fft.rfft(signal_response, RECORD)) ** 2
    amplitude = FULL_SCALE * 10.0 ** (LEVEL_DBFS / 20.0)
    error_power = STEP ** 2 / 12.0
    tone = signal[tone_bin()] * amplitude ** 2 / 2.0
    band_noise = float(np.sum(noise[noise_bins])) * error_power * 2.0 / RECORD
    return decibels(tone / band_noise)


def linear_loss(coefficients, gains=INTEGRATOR_GAINS, feedback=ERROR_FEEDBACK):
    return linear_sqnr_db(IDEAL, gains, feedback) - linear_sqnr_db(coefficients, gains, feedback)


# coefficient file
NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NUMBER = r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?"
ASSIGNMENT = re.compile(r"\s*(%s)\s*=\s*(%s)\s*" % (NAME, NUMBER))
VERDICT = "coef: PASS"


def read_coefficients(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        raise CoefficientError("cannot read the coefficient file %s: %s" % (path, problem))

    values = {}
    verdicts = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() == VERDICT:
            verdicts += 1
            if verdicts > 1:
                raise CoefficientError("%s line %d repeats the verdict" % (path, number))
            continue
        match = ASSIGNMENT.fullmatch(line)
        if match is None:
            raise CoefficientError("%s line %d is neither name = number nor %s: %r"
                                   % (path, number, VERDICT, line))
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise CoefficientError("%s line %d repeats %s" % (path, number, name))
        values[name] = value

    coefficients = {}
    for name in COEFFICIENTS:
        if name not in values:
            raise CoefficientError("%s holds no %s" % (path, name))
        value = values[name]
        if not math.isfinite(value) or value <= 0.0:
            raise CoefficientError("%s gives %s = %r, not a finite positive number"
                                   % (path, name, value))
        coefficients[name] = value
    return coefficients


# command line
DESCRIPTION = (
    "In-band SQNR of the second-order CIFF loop with ideal and with given summing "
    "coefficients, and the loss between them. The loop runs at %.1f MHz with a %d-bit "
    "mid-rise quantizer of full scale %g and error feedback 1 - %g z^-1, driven by a "
    "%g dBFS sine at %.1f Hz. Each SQNR sums the %g kHz band of %d Hann-windowed records "
    "of %d samples, one for each of the seeds %d to %d."
    % (SAMPLE_RATE / 1e6, BITS, FULL_SCALE, ERROR_FEEDBACK, LEVEL_DBFS,
       tone_bin() * SAMPLE_RATE / RECORD, BAND / 1e3, len(SEEDS), RECORD, SEEDS[0], SEEDS[-1]))

OUTPUT = """printed lines:
  sqnr_ideal_db        in-band SQNR with a_in = 1, a_l1 = a_l2 = 0.25
  sqnr_db              in-band SQNR with the given coefficients
  sqnr_loss_db         sqnr_ideal_db - sqnr_db, negative when the given loop is better
  sqnr_loss_linear_db  the same loss from the loop's own NTF and STF with a white
                       quantization error, free of the scatter of the records
  records              records summed into each SQNR
  w_peak_fs            largest |w| at the quantizer over the given loop's records,
                       relative to the full scale of 1
  overload_samples     samples of those records with |w| above the full scale

exit status: 0 with the figures, 2 for an unreadable or invalid coefficient
file, 1 when the loop is unstable or gives no finite figure"""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ciff2",
        description=textwrap.fill(DESCRIPTION, 79, break_on_hyphens=False),
        epilog=OUTPUT, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--coefficients", required=True, metavar="FILE",
                        help="lines of name = number holding a_in, a_l1 and a_l2, and "
                             "optionally the line coef: PASS")
    arguments = parser.parse_args(argv)

    try:
        coefficients = read_coefficients(arguments.coefficients)
    except CoefficientError as problem:
        sys.stderr.write("ciff2: %s\n" % problem)
        return 2

    try:
        linear = linear_loss(coefficients)
        ideal, given, loss = sqnr_loss(coefficients)
    except LoopError as problem:
        sys.stderr.write("ciff2: %s\n" % problem)
        return 1

    print("sqnr_ideal_db = %.4f" % ideal.sqnr_db)
    print("sqnr_db = %.4f" % given.sqnr_db)
    print("sqnr_loss_db = %.4f" % loss)
    print("sqnr_loss_linear_db = %.4f" % linear)
    print("records = %d" % given.records)
    print("w_peak_fs = %.4f" % given.peak)
    print("overload_samples = %d" % given.overloads)
    return 0


if __name__ == "__main__":
    sys.exit(main())
