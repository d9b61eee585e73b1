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


class SndrError(ValueError):
    pass


def hann(length=RECORD_LENGTH):
    """Periodic Hann window: a tone on a bin spreads over exactly three bins."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)


WINDOW = hann()


# -----------------------------------------------------------------------------
# One record
# -----------------------------------------------------------------------------

def powers(record):
    """Signal and noise-plus-distortion power of one record (FFT units)."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != RECORD_LENGTH:
        raise SndrError(f"record has shape {record.shape}, not ({RECORD_LENGTH},)")
    if not np.all(np.isfinite(record)):
        raise SndrError("record has non-finite values")

    spectrum = np.abs(np.fft.rfft(record * WINDOW)) ** 2
    signal = spectrum[SIGNAL_BINS[0]:SIGNAL_BINS[1] + 1].sum()
    noise = (spectrum[BAND_BINS[0]:SIGNAL_BINS[0]].sum()
             + spectrum[SIGNAL_BINS[1] + 1:BAND_BINS[1] + 1].sum())

    signal_bins = SIGNAL_BINS[1] - SIGNAL_BINS[0] + 1
    noise_bins = BAND_BINS[1] - BAND_BINS[0] + 1 - signal_bins
    if noise <= 0 or signal <= TONE_MARGIN * noise * signal_bins / noise_bins:
        raise SndrError(f"no tone in bins {SIGNAL_BINS[0]} to {SIGNAL_BINS[1]}")
    return signal, noise


def sndr_db(record):
    signal, noise = powers(record)
    return 10.0 * math.log10(signal / noise)


# -----------------------------------------------------------------------------
# Several records
# -----------------------------------------------------------------------------

def record_list(records):
    records = list(records)
    if not records:
        raise SndrError("no records")
    return records


def record_sndrs(records):
    return [sndr_db(record) for record in record_list(records)]


def averaged_sndr_db(records):
    """SNDR of the signal and noise powers averaged over records."""
    pairs = [powers(record) for record in record_list(records)]
    signal = sum(pair[0] for pair in pairs) / len(pairs)
    noise = sum(pair[1] for pair in pairs) / len(pairs)
    return 10.0 * math.log10(signal / noise)


def worst_record(records):
    """(index, SNDR) of the lowest single record; the first on a tie."""
    values = record_sndrs(records)
    index = min(range(len(values)), key=values.__getitem__)
    return index, values[index]
