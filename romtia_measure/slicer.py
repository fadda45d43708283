"""Bit decisions on the differential output, as the MAC's slicer takes them."""

from .patterns import BIT_TIME, PREAMBLE_BITS
from .waveform import interpolate

PHASES_PER_BIT = 32
LATENCY_BITS = 3
LEARNING_BITS = 8
DELIMITER_BITS = 8


def _samples(times, values, burst, indices, phase):
    return [interpolate(times, values, burst.bit_start(k) + phase) for k in indices]


def _preamble(times, values, burst, phase):
    indices = range(PREAMBLE_BITS - LEARNING_BITS, PREAMBLE_BITS)
    samples = _samples(times, values, burst, indices, phase)
    ones = [v for k, v in zip(indices, samples) if burst.bits[k]]
    zeros = [v for k, v in zip(indices, samples) if not burst.bits[k]]
    threshold = (sum(ones) / len(ones) + sum(zeros) / len(zeros)) / 2
    return min(ones) - max(zeros), threshold


def _right(times, values, burst, indices, phase, threshold):
    samples = _samples(times, values, burst, indices, phase)
    return sum(1 for k, v in zip(indices, samples) if (v > threshold) == bool(burst.bits[k]))


def learn(times, values, burst):
    """Sampling phase, threshold and preamble eye opening of one burst.

    The threshold comes from the second half of the 1010 preamble. A 1010
    preamble can't tell sampling phases two bits apart, so the phase is the one
    whose threshold also frames the first payload bits (the MAC frames on its
    delimiter the same way), with the widest preamble eye among those.
    """
    delimiter = range(PREAMBLE_BITS, PREAMBLE_BITS + DELIMITER_BITS)
    best = None
    for step in range(LATENCY_BITS * PHASES_PER_BIT):
        phase = step * BIT_TIME / PHASES_PER_BIT
        opening, threshold = _preamble(times, values, burst, phase)
        framed = _right(times, values, burst, delimiter, phase, threshold)
        if best is None or (framed, opening) > best[0]:
            best = ((framed, opening), phase, threshold)
    (_, opening), phase, threshold = best
    return phase, threshold, opening


def payload_eye(times, values, burst):
    """Vertical eye of the payload at the slicer's phase: lowest one less highest zero."""
    phase, _, _ = learn(times, values, burst)
    indices = range(PREAMBLE_BITS, len(burst.bits))
    samples = _samples(times, values, burst, indices, phase)
    ones = [v for k, v in zip(indices, samples) if burst.bits[k]]
    zeros = [v for k, v in zip(indices, samples) if not burst.bits[k]]
    return min(ones) - max(zeros)


def decide(times, values, burst):
    """Payload bits decided right, and the preamble eye opening."""
    phase, threshold, opening = learn(times, values, burst)
    # a closed preamble eye leaves the slicer unlocked: no bit counts as right
    if opening <= 0:
        return 0, opening
    indices = range(PREAMBLE_BITS, len(burst.bits))
    return _right(times, values, burst, indices, phase, threshold), opening
