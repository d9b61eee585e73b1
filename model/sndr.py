# =============================================================================
# sndr.py
# SNDR of modulator records, single and averaged
# =============================================================================

import math

import numpy as np

RECORD_LENGTH = 65536
TONE_BIN      = 341
SIGNAL_BINS   = (338, 344)     # inclusive
BAND_BINS     = (3, 1024)      # inclusive, oversampling ratio 32
TONE_MARGIN   = 10.0           # tone bins over the noise expected in them
OVERSAMPLING  = 32
SIGNAL_HALF   = 3              # signal bins either side of the tone
HARMONIC_HALF = 1              # a harmonic on a bin spreads over three


class SndrError(ValueError):
    pass


class Bins:
    """Record length, tone bin, signal bins and band bins (inclusive).

    The model's record is 65536 samples with the tone in bin 341. A shorter
    record keeps the band's lowest bin, its upper edge at length / 64 and the
    signal bins at the tone +-3.
    """

    def __init__(self, length=RECORD_LENGTH, tone=TONE_BIN):
        if length % (2 * OVERSAMPLING) or length < 16 * OVERSAMPLING:
            raise SndrError(f"record length {length} is not a multiple of {2 * OVERSAMPLING} "
                            f"of at least {16 * OVERSAMPLING}")
        self.length = length
        self.tone = tone
        self.band = (BAND_BINS[0], length // (2 * OVERSAMPLING))
        self.signal = (tone - SIGNAL_HALF, tone + SIGNAL_HALF)
        if self.signal[0] <= self.band[0] or self.signal[1] >= self.band[1]:
            raise SndrError(f"tone bin {tone} is not inside band bins {self.band[0]} to {self.band[1]}")


MODEL_BINS = Bins()


def hann(length=RECORD_LENGTH):
    """Periodic Hann window: a tone on a bin spreads over exactly three bins."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)


WINDOW = hann()


# -----------------------------------------------------------------------------
# One record
# -----------------------------------------------------------------------------

def spectrum(record, bins=MODEL_BINS):
    """Power in each bin of the windowed record (FFT units)."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != bins.length:
        raise SndrError(f"record has shape {record.shape}, not ({bins.length},)")
    if not np.all(np.isfinite(record)):
        raise SndrError("record has non-finite values")
    window = WINDOW if bins.length == RECORD_LENGTH else hann(bins.length)
    return np.abs(np.fft.rfft(record * window)) ** 2


def split(power, bins):
    """Signal power and the noise-plus-distortion bins of the band."""
    signal = power[bins.signal[0]:bins.signal[1] + 1].sum()
    noise = np.concatenate((power[bins.band[0]:bins.signal[0]],
                            power[bins.signal[1] + 1:bins.band[1] + 1]))
    if noise.sum() <= 0 or signal <= TONE_MARGIN * noise.mean() * (bins.signal[1] - bins.signal[0] + 1):
        raise SndrError(f"no tone in bins {bins.signal[0]} to {bins.signal[1]}")
    return signal, noise


def powers(record, bins=MODEL_BINS):
    """Signal and noise-plus-distortion power of one record (FFT units)."""
    signal, noise = split(spectrum(record, bins), bins)
    return signal, noise.sum()


def sndr_db(record, bins=MODEL_BINS):
    signal, noise = powers(record, bins)
    return 10.0 * math.log10(signal / noise)


def harmonic_bins(bins, order):
    centre = order * bins.tone
    return range(centre - HARMONIC_HALF, centre + HARMONIC_HALF + 1)


def distortion(record, bins, orders=(2, 3)):
    """SNR (dB) and each harmonic's level (dBc) of one record.

    A harmonic is the power in its three bins. SNR leaves out the bins of the
    harmonics that fall in band and scales the rest to the whole band's bins.
    """
    power = spectrum(record, bins)
    signal, _ = split(power, bins)
    levels = {}
    keep = np.zeros(power.size, dtype=bool)
    keep[bins.band[0]:bins.band[1] + 1] = True
    keep[bins.signal[0]:bins.signal[1] + 1] = False
    counted = np.count_nonzero(keep)
    for order in orders:
        harmonic = [k for k in harmonic_bins(bins, order) if k < power.size]
        if not harmonic:
            raise SndrError(f"harmonic {order} of bin {bins.tone} is above the record's bins")
        levels[order] = 10.0 * math.log10(power[harmonic].sum() / signal)
        keep[harmonic] = False
    noise = power[keep].sum() * counted / np.count_nonzero(keep)
    return 10.0 * math.log10(signal / noise), levels


# -----------------------------------------------------------------------------
# Several records
# -----------------------------------------------------------------------------

def record_list(records):
    records = list(records)
    if not records:
        raise SndrError("no records")
    return records


def record_sndrs(records, bins=MODEL_BINS):
    return [sndr_db(record, bins) for record in record_list(records)]


def averaged_sndr_db(records, bins=MODEL_BINS):
    """SNDR of the signal and noise powers averaged over records."""
    pairs = [powers(record, bins) for record in record_list(records)]
    signal = sum(pair[0] for pair in pairs) / len(pairs)
    noise = sum(pair[1] for pair in pairs) / len(pairs)
    return 10.0 * math.log10(signal / noise)


def worst_record(records, bins=MODEL_BINS):
    """(index, SNDR) of the lowest single record; the first on a tie."""
    values = record_sndrs(records, bins)
    index = min(range(len(values)), key=values.__getitem__)
    return index, values[index]
