"""RD model over a waveform of phases"""

import math

import numpy as np

from ivshift import rd


def recovery_decay(lengths, ends, temperature, constants):
    """-log b of each recovery phase, b = β^(1/2n) by equation 2.8, for phases of lengths seconds ending
    ends seconds after the waveform began."""
    c = rd.diffusion(temperature, constants)
    lengths = np.asarray(lengths, dtype=float)
    ends = np.asarray(ends, dtype=float)
    lost = (2 * constants.xi1 * constants.te + np.sqrt(constants.xi2 * c * lengths)) / (
        2 * constants.tox + np.sqrt(c * ends))
    if lost.size and (float(lost.max()) >= 1 or float(lost.min()) <= 0):
        raise rd.RDError(f"recovery factor outside 0 to 1 at {temperature:g} C: "
                         f"{1 - float(lost.max()):.4g} to {1 - float(lost.min()):.4g}")
    return -np.log1p(-lost) / constants.power


def advance(w, first_stressed, lengths, ends, temperature, constants):
    """w after closed phases of alternating kind, the first stressed or not, where u = Kv·w and ΔVth = u^(2n).

    A stress phase adds √length to w (equation 2.7) and a recovery phase multiplies it by b. With D the
    running sum of -log b and D_j its value before stress phase j, the end value is
    e^(-D_end)·(w + Σ √length_j·e^(D_j)).
    """
    lengths = np.asarray(lengths, dtype=float)
    if lengths.size == 0:
        return w
    first_recovery = 1 if first_stressed else 0
    stress = lengths[1 - first_recovery::2]
    decay = recovery_decay(lengths[first_recovery::2], np.asarray(ends, dtype=float)[first_recovery::2],
                           temperature, constants)
    total = np.concatenate(([0.0], np.cumsum(decay)))
    if stress.size == 0:
        return w * math.exp(-float(total[-1]))

    # take every exponent from the last stress phase's D, so that none is positive: a term that
    # underflows to zero lies hundreds of decades below the last phase's own
    before = total[:stress.size] if first_stressed else total[1:stress.size + 1]
    last = float(before[-1])
    inside = w * math.exp(-last) + float(np.dot(np.sqrt(stress), np.exp(before - last)))
    return math.exp(last - float(total[-1])) * inside


class Integrator:
    """Full integration of a waveform fed piece by piece.

    The last phase fed stays open, and a piece that starts with the same kind continues it, so a
    waveform cut anywhere integrates as if it were fed whole.
    """

    def __init__(self, temperature, constants):
        self.temperature = temperature
        self.constants = constants
        self.w = 0.0
        self.kind = None
        self.start = 0.0
        self.length = 0.0
        self.phases = 0

    @property
    def time(self):
        return self.start + self.length

    def copy(self):
        other = Integrator(self.temperature, self.constants)
        other.w, other.kind, other.start, other.length, other.phases = (
            self.w, self.kind, self.start, self.length, self.phases)
        return other

    def feed(self, stressed, lengths):
        """Phases of alternating kind, stressed (bool) and lengths in seconds."""
        stressed = np.asarray(stressed, dtype=bool)
        lengths = np.asarray(lengths, dtype=float)
        if lengths.size and stressed[0] == self.kind:
            self.length += float(lengths[0])
            stressed, lengths = stressed[1:], lengths[1:]
        if lengths.size == 0:
            return
        if lengths.size > 1 and np.any(stressed[1:] == stressed[:-1]):
            raise ValueError("phases fed to the integrator must alternate between stress and recovery")

        # close the open phase and every new one but the last
        if self.kind is None:
            kinds, spans, origin = stressed[:-1], lengths[:-1], self.start
        else:
            kinds = np.concatenate(([self.kind], stressed[:-1]))
            spans = np.concatenate(([self.length], lengths[:-1]))
            origin = self.start
        ends = origin + np.cumsum(spans)
        self.w = advance(self.w, bool(kinds[0]) if kinds.size else True, spans, ends, self.temperature,
                         self.constants)
        self.phases += spans.size
        self.kind = bool(stressed[-1])
        self.start = float(ends[-1]) if ends.size else origin
        self.length = float(lengths[-1])

    def value(self):
        """w at the end of what was fed, with the open phase closed there."""
        if self.kind is None:
            return self.w
        return advance(self.w, self.kind, [self.length], [self.time], self.temperature, self.constants)


def runs(stressed):
    """Phases of a boolean waveform of whole periods: the kind of each run and its length in periods."""
    stressed = np.asarray(stressed, dtype=bool)
    if stressed.size == 0:
        return stressed, np.zeros(0, dtype=np.int64)
    edges = np.flatnonzero(stressed[1:] != stressed[:-1]) + 1
    bounds = np.concatenate(([0], edges, [stressed.size]))
    return stressed[bounds[:-1]], np.diff(bounds)


def shift(w, kv_value, constants):
    """ΔVth in volts from w."""
    return (kv_value * w) ** constants.power
