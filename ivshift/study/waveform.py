"""Pseudo-random stress waveforms"""

import time
import zlib

import numpy as np

from ivshift.study.config import CHUNK, StudyError


def state_index(levels, inputs):
    """Index of an input state, input i of the cell's list on bit i."""
    return sum(int(levels[pin]) << bit for bit, pin in enumerate(inputs))


def stressed_states(points, inputs, device):
    """For every state index, whether the PMOS is stressed there, from one cell's stress table points."""
    if len(inputs) > 8:
        raise StudyError(f"a cell of {len(inputs)} inputs: the waveform packs at most 8 inputs into a state")
    lookup = np.zeros(1 << len(inputs), dtype=bool)
    seen = set()
    for point in points.values():
        index = state_index(point["levels"], inputs)
        lookup[index] = point["pmos"][device]["stressed"]
        seen.add(index)
    if len(seen) != lookup.size:
        raise StudyError(f"the stress table holds {len(seen)} of the {lookup.size} states of {', '.join(inputs)}")
    return lookup


class Waveform:
    """The input patterns of one cell, one draw per period and input, from one generator per cell.

    The generator is seeded from the study's seed and the cell's name, so a cell gets the same
    patterns whichever cells run with it. The doubles are taken period by period and input by input
    in the cell's order, so any cut into pieces gives the same waveform.
    """

    def __init__(self, cell, inputs, probability, seed):
        self.cell = cell
        self.inputs = list(inputs)
        self.probability = probability
        self.seed = seed

    def generator(self):
        return np.random.default_rng([self.seed, zlib.crc32(self.cell.encode())])

    def states(self, rng, count):
        draws = rng.random((count, len(self.inputs)))
        high = draws < self.probability
        return np.packbits(high, axis=1, bitorder="little")[:, 0]

    def pieces(self, lookup, length, breaks=(), chunk=CHUNK):
        """(first period, stressed flags, CPU seconds of the draw) of consecutive pieces to length periods,
        cut at every multiple of chunk and at each break."""
        rng = self.generator()
        cuts = sorted({b for b in breaks if 0 < b < length} | set(range(chunk, length, chunk)) | {length})
        start = 0
        for end in cuts:
            began = time.process_time()
            stressed = lookup[self.states(rng, end - start)]
            yield start, stressed, time.process_time() - began
            start = end

    def stressed(self, lookup, length, chunk=CHUNK):
        """The whole waveform at once, for short lengths."""
        return np.concatenate([piece for _, piece, _ in self.pieces(lookup, length, chunk=chunk)])
