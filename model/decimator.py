# =============================================================================
# decimator.py
# Bit-true reference of the decimation filter and the chain's designed response
# =============================================================================
#
# The same arithmetic as rtl/: the bit as +1 or -1, a sinc4 CIC by 8 in
# 14-bit registers that wrap, a 19-tap half-band by 2 with the generated
# integer taps, and the word rounded at bit FRAC. Bits are those registered
# after the release of reset, first one first (bit n integrates at edge n+1).
#
#   int1[t] = sum x[n], n < t;  int(k+1)[t] = sum intk[s], s < t     (t = 0..T)
#   cic[m]  = 4th difference of int4[8m + 7]                           (m = 0, 1, ..)
#   word    = (sum_k h[k] cic[m - k] + 2^(FRAC-1)) >> FRAC,  m odd
# A word is valid once m >= FILL_OUTPUT (its whole support follows the release).

import json
import math
import os

import numpy as np

from model import sndr

CIC_ORDER    = 4
CIC_RATIO    = 8
CIC_WIDTH    = 14
WORD_WIDTH   = 16
FULL_SCALE   = 24576          # word at the modulator's full scale, 0.75 x 2^15
FIRST_OUTPUT = 23             # first CIC output index that ends a valid word
RATIO        = 2 * CIC_RATIO
SYNC_PERIODS = 2              # periods from the release of rst_n to the first bit taken
LATENCY      = 196            # periods from the release of rst_n to the first valid word

TAPS_PATH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "halfband_taps.json")


class DecimatorError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def load_taps(path=TAPS_PATH):
    """(taps as 19 integers, frac) from the generated table."""
    table = load_taps_table(path)
    try:
        centre, side, frac = int(table["centre"]), [int(v) for v in table["side"]], int(table["frac"])
        offsets = [int(v) for v in table["odd_offsets"]]
    except (KeyError, TypeError, ValueError) as error:
        raise DecimatorError(f"{path}: tap table unreadable ({error})") from None
    return full_taps(centre, side, offsets), frac


def load_taps_table(path=TAPS_PATH):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise DecimatorError(f"{path}: no tap table ({error})") from None


def full_taps(centre, side, offsets=(1, 3, 5, 7, 9)):
    if len(side) != len(offsets):
        raise DecimatorError("one tap a side for each odd offset")
    half = max(offsets)
    taps = [0] * (2 * half + 1)
    taps[half] = centre
    for offset, value in zip(offsets, side):
        taps[half - offset] = taps[half + offset] = value
    return taps


def check_bits(bits):
    """Bits as an int array of 0 and 1; anything else fails."""
    try:
        array = np.asarray(bits)
    except Exception as error:   # noqa: BLE001 - any unreadable input is garbled
        raise DecimatorError(f"bits are not an array ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise DecimatorError(f"bits have shape {array.shape}, not a non-empty record")
    if array.dtype.kind not in "iub" or not np.all((array == 0) | (array == 1)):
        raise DecimatorError("bits must be 0 or 1")
    return array.astype(np.int64)


def read_bits(path):
    """One 0 or 1 a line, as the benches write them."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DecimatorError(f"{path}: {error.strerror}") from None
    if not lines or any(line not in ("0", "1") for line in lines):
        raise DecimatorError(f"{path}: a line is not 0 or 1")
    return np.array([int(line) for line in lines], dtype=np.int64)


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

def wrap(values, width):
    """Two's complement of the given width."""
    half = 1 << (width - 1)
    return ((np.asarray(values, dtype=np.int64) + half) % (1 << width)) - half


def cic(bits, width=CIC_WIDTH):
    """CIC outputs cic[m] for every m whose int4[8m + 7] exists."""
    x = 2 * check_bits(bits) - 1
    state = np.concatenate(([0], np.cumsum(x)))            # int1[0..T]
    for _ in range(CIC_ORDER - 1):
        state = wrap(np.concatenate(([0], np.cumsum(state)[:-1])), width)
    samples = state[CIC_RATIO - 1::CIC_RATIO]
    for _ in range(CIC_ORDER):
        samples = wrap(samples - np.concatenate(([0], samples[:-1])), width)
    return samples


def halfband(outputs, taps, frac):
    """(m, word) for each odd m, from the CIC outputs with zeros before m = 0."""
    outputs = np.asarray(outputs, dtype=np.int64)
    padded = np.concatenate((np.zeros(len(taps) - 1, dtype=np.int64), outputs))
    sums = np.convolve(padded, np.asarray(taps, dtype=np.int64), mode="valid")
    index = np.arange(1, outputs.size, 2)
    words = wrap((sums[index] + (1 << (frac - 1))) >> frac, WORD_WIDTH)
    return index, words


def words(bits, taps=None, frac=None, width=CIC_WIDTH):
    """The valid words that the RTL gives for these bits, in order."""
    if taps is None:
        taps, frac = load_taps()
    index, values = halfband(cic(bits, width), taps, frac)
    return values[index >= FIRST_OUTPUT]


def due_words(bits, release, end):
    """{period: word} of the valid words due before period end, for a release
    of rst_n in period release; bits[k] is the bit taken in period k."""
    values = words(np.asarray(bits[release + SYNC_PERIODS:end]))
    periods = release + LATENCY + RATIO * np.arange(values.size)
    return {int(period): int(value) for period, value in zip(periods, values) if period < end}


def word_mismatches(expected, got):
    """Words that differ, are missing or come at another period ({period: word} each)."""
    return sum(expected.get(period) != got.get(period) for period in set(expected) | set(got))


def settled_words(run_length):
    """Word indices, from the first valid one, whose bits all lie in the first run."""
    first = FIRST_OUTPUT
    span = impulse_response().size
    last_bit = CIC_RATIO * (first + 2 * np.arange(run_length)) + CIC_RATIO // 2 - 1
    return np.flatnonzero((last_bit - span + 1 >= 0) & (last_bit < run_length))


def first_valid_bit():
    """Index of the last bit that the first valid word takes."""
    return CIC_RATIO * FIRST_OUTPUT + CIC_RATIO // 2 - 1


# -----------------------------------------------------------------------------
# Designed response
# -----------------------------------------------------------------------------

def impulse_response(taps=None, frac=None):
    """Whole chain at fs, from +-1 bits to the word before rounding."""
    if taps is None:
        taps, frac = load_taps()
    box = np.ones(CIC_RATIO)
    sinc = np.array([1.0])
    for _ in range(CIC_ORDER):
        sinc = np.convolve(sinc, box)
    spread = np.zeros(CIC_RATIO * (len(taps) - 1) + 1)
    spread[::CIC_RATIO] = np.asarray(taps, dtype=float) / 2 ** frac
    return np.convolve(sinc, spread)


def group_delay_bits(taps=None, frac=None):
    """Delay of the linear-phase chain at fs, in bits."""
    return (impulse_response(taps, frac).size - 1) / 2


def l1_bound(taps=None, frac=None):
    """Largest word magnitude any bitstream can give, before rounding."""
    return float(np.abs(impulse_response(taps, frac)).sum())


def response(freq, taps=None, frac=None):
    """|H| of the chain at freq (cycles a bit), 1 at DC."""
    h = impulse_response(taps, frac)
    n = np.arange(h.size)
    values = np.abs(np.exp(-2j * np.pi * np.outer(np.atleast_1d(freq), n)) @ h)
    return values / h.sum()


def droop_db(freq, taps=None, frac=None):
    return float(-20.0 * math.log10(response(freq, taps, frac)[0]))


# -----------------------------------------------------------------------------
# SNDR of the words against the bitstream
# -----------------------------------------------------------------------------

class WordBins:
    """Bins of a word record: the bitstream's band and tone at 1/16 the length."""

    def __init__(self, length, tone):
        self.length = length
        self.tone = tone
        self.band = (sndr.BAND_BINS[0], length // 4)
        self.signal = (tone - sndr.SIGNAL_HALF, tone + sndr.SIGNAL_HALF)


def word_powers(record, tone, taps=None, frac=None):
    """Signal and noise power of a word record, each bin divided by |H|^2."""
    record = np.asarray(record, dtype=float)
    bins = WordBins(record.size, tone)
    power = np.abs(np.fft.rfft(record * sndr.hann(record.size))) ** 2
    band = np.arange(bins.band[1] + 1)
    power[band] /= response(band / (RATIO * record.size), taps, frac) ** 2
    signal, noise = sndr.split(power, bins)
    return signal, noise.sum()


def sndr_loss(bit_records, word_records, tone, taps=None, frac=None):
    """(bitstream SNDR, word SNDR, loss) in dB, powers averaged over records."""
    if not bit_records or len(bit_records) != len(word_records):
        raise DecimatorError("one word record for each bit record")
    length = len(word_records[0])
    bit_bins = sndr.Bins(RATIO * length, tone)
    pairs = [sndr.powers(2.0 * np.asarray(bits) - 1.0, bit_bins) for bits in bit_records]
    bits_db = 10.0 * math.log10(sum(p[0] for p in pairs) / sum(p[1] for p in pairs))
    pairs = [word_powers(words, tone, taps, frac) for words in word_records]
    words_db = 10.0 * math.log10(sum(p[0] for p in pairs) / sum(p[1] for p in pairs))
    return bits_db, words_db, bits_db - words_db


def matching_window(bits, count):
    """The bits that the first count valid words stand for, centred by the group delay."""
    start = first_valid_bit() - int(group_delay_bits())
    window = np.asarray(bits)[start:start + RATIO * count]
    if window.size != RATIO * count:
        raise DecimatorError(f"{len(bits)} bits do not cover {count} words")
    return window
