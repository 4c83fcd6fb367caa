"""Time slicing and waveform compression"""

import math

import numpy as np

from ivshift.study.config import StudyError
from ivshift.study.phases import Integrator, runs

# pairs of regenerated runs drawn at once, at most
BATCH = 500_000


def feed_marked(integrator, stressed, lengths, marks, record):
    """Feed phases, and record w at each mark (seconds from the start) that the phases reach.

    A phase that holds a mark is fed in two parts, which the integrator joins again into one phase.
    """
    stressed = np.asarray(stressed, dtype=bool)
    lengths = np.asarray(lengths, dtype=float)
    if lengths.size == 0:
        return
    origin = integrator.time
    ends = origin + np.cumsum(lengths)
    first = 0
    for mark in marks:
        if mark in record or not origin < mark <= ends[-1]:
            continue
        index = int(np.searchsorted(ends, mark, side="left"))
        head = lengths[first:index + 1].copy()
        rest = float(ends[index] - mark)
        head[-1] -= rest
        integrator.feed(stressed[first:index + 1], head)
        record[mark] = integrator.value()
        if rest > 0:
            lengths = lengths.copy()
            lengths[index] = rest
            first = index
        else:
            first = index + 1
    integrator.feed(stressed[first:], lengths[first:])


def full_piece(integrator, stressed, period, marks, record):
    """Every stress and recovery run of a piece of whole periods."""
    kinds, counts = runs(stressed)
    feed_marked(integrator, kinds, counts * period, marks, record)


def window_phases(counts, sizes):
    """One stress phase of each window's stressed periods followed by one recovery phase of the rest,
    with empty phases dropped and neighbours of one kind joined, in periods."""
    counts = np.asarray(counts, dtype=float)
    lengths = np.empty(2 * counts.size)
    lengths[0::2] = counts
    lengths[1::2] = np.asarray(sizes, dtype=float) - counts
    kinds = np.tile([True, False], counts.size)
    keep = lengths > 0
    kinds, lengths = kinds[keep], lengths[keep]
    if lengths.size == 0:
        return kinds, lengths
    starts = np.flatnonzero(np.concatenate(([True], kinds[1:] != kinds[:-1])))
    return kinds[starts], np.add.reduceat(lengths, starts)


class Slicer:
    """Time slicing of Online NBTI Wear-out Estimation, Section 5.1: every k periods merged into one
    stress phase and one recovery phase.

    A scored time inside a slice is read from a copy that ends with that slice cut short at the
    time, so every method is read at exactly the same times.
    """

    def __init__(self, k, period, temperature, constants):
        self.k = k
        self.period = period
        self.integrator = Integrator(temperature, constants)
        self.ended = False

    def feed(self, start, stressed, marks, record):
        """A piece of flags from period start, a whole multiple of k, with marks in seconds. Only the last
        piece may end inside a slice, which is then read at its marks alone."""
        k, done = self.k, 0
        if start % k or self.ended:
            raise StudyError(f"a piece of {stressed.size} periods from {start} straddles slices of {k}")
        self.ended = bool(stressed.size % k)
        counts = stressed[:stressed.size - stressed.size % k].reshape(-1, k).sum(axis=1)
        for mark in marks:
            local = int(round(mark / self.period)) - start
            if mark in record or not 0 < local <= stressed.size:
                continue
            whole = local // k
            self._slices(counts[done:whole])
            done = whole
            if local % k:
                branch = self.integrator.copy()
                part = stressed[whole * k:local]
                kinds, lengths = window_phases([part.sum()], [part.size])
                branch.feed(kinds, lengths * self.period)
                record[mark] = branch.value()
            else:
                record[mark] = self.integrator.value()
        self._slices(counts[done:])

    def _slices(self, counts):
        kinds, lengths = window_phases(counts, np.full(counts.size, self.k))
        self.integrator.feed(kinds, lengths * self.period)


def statistics(stressed):
    """Mean and population standard deviation of the stress and recovery run lengths of a window, in
    periods, with the kind of its first run. The last run is cut by the window's end and is left out."""
    kinds, counts = runs(stressed)
    if kinds.size == 0:
        raise StudyError("an empty window has no runs")
    result = {"first_stressed": bool(kinds[0])}
    kinds, counts = kinds[:-1], counts[:-1]
    for name, kind in (("stress", True), ("recovery", False)):
        lengths = counts[kinds == kind].astype(float)
        if lengths.size == 0:
            raise StudyError(f"no whole {name} run in the first {stressed.size} periods: compression needs one")
        result[name] = {"runs": int(lengths.size), "mean": float(lengths.mean()), "sd": float(lengths.std())}
    return result


def positive_normal(rng, mean, sd, count):
    """Normal draws of which every one at or below zero is drawn again from the same generator, with the
    count of draws taken again for each."""
    values = rng.normal(mean, sd, count)
    redraws = np.zeros(count, dtype=np.int64)
    bad = np.flatnonzero(values <= 0)
    while bad.size:
        redraws[bad] += 1
        values[bad] = rng.normal(mean, sd, bad.size)
        bad = bad[values[bad] <= 0]
    return values, redraws


def regenerate(stats, rng, period, marks, record, integrator, mean_only=False, batch=BATCH):
    """Waveform compression of Online NBTI Wear-out Estimation, Section 6.1: stress and recovery runs
    drawn from normal distributions of the measured means and deviations, alternating from the measured
    first kind, to the last mark. mean_only gives every run its mean. Returns the count of redraws in
    the runs used."""
    stress, recovery = stats["stress"], stats["recovery"]
    end, redraws = max(marks), 0
    first = stats["first_stressed"]
    pair = (stress["mean"] + recovery["mean"]) * period
    while True:
        # draw about as many pairs as the rest of the waveform needs
        count = min(batch, int((end - integrator.time) / pair * 1.05) + 64)
        if mean_only:
            stressing, recovering = np.full(count, stress["mean"]), np.full(count, recovery["mean"])
            again = np.zeros(2 * count, dtype=np.int64)
        else:
            stressing, stress_again = positive_normal(rng, stress["mean"], stress["sd"], count)
            recovering, recovery_again = positive_normal(rng, recovery["mean"], recovery["sd"], count)
            again = np.empty(2 * count, dtype=np.int64)
            again[0::2], again[1::2] = (stress_again, recovery_again) if first else (recovery_again, stress_again)
        lengths = np.empty(2 * count)
        lengths[0::2], lengths[1::2] = (stressing, recovering) if first else (recovering, stressing)
        lengths *= period
        kinds = np.tile([first, not first], count)

        # cut the batch at the last mark
        ends = integrator.time + np.cumsum(lengths)
        last = ends[-1] >= end
        if last:
            cut = int(np.searchsorted(ends, end, side="left"))
            lengths, kinds, again = lengths[:cut + 1], kinds[:cut + 1], again[:cut + 1]
            lengths[-1] -= ends[cut] - end
        redraws += int(again.sum())
        feed_marked(integrator, kinds, lengths, marks, record)
        if last:
            break

    # the sum of the phases can fall short of the last mark by rounding alone
    if not math.isclose(integrator.time, end, rel_tol=1e-9):
        raise StudyError(f"the regenerated waveform ends at {integrator.time:.9g} s, not at {end:.9g} s")
    record.setdefault(end, integrator.value())
    return redraws
