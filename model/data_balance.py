"""Bit-exact twin of rtl/data_balance.sv, one call per word clock, for one lane or many at once."""

import numpy as np

BLOCK_WORDS = 32
LOW_ONES = 64
HIGH_ONES = 192


def decisions(word):
    """A 32-bit data word as its 32 decisions, bit j first at j."""
    if not isinstance(word, (int, np.integer)) or not 0 <= int(word) < 1 << 32:
        raise ValueError(f"data word {word!r} does not fit 32 bits")
    return (int(word) >> np.arange(32)) & 1 == 1


class DataBalance:
    """Ones of each data sampler over a block of words. The flag is the verdict of the last whole
    block: set when a sampler read one on fewer than LOW_ONES or more than HIGH_ONES samples. A
    restart clears the flag and begins a block."""

    def __init__(self, runs=1, block_words=BLOCK_WORDS, low=LOW_ONES, high=HIGH_ONES):
        self.block_words = block_words
        self.low = low
        self.high = high
        self.words = 0
        self.ones = np.zeros((runs, 4), dtype=int)
        self.unbalanced = np.zeros(runs, dtype=bool)

    def word(self, data, restart=False):
        """Take one word of data decisions, (runs, 32) booleans or one 32-bit word for a single lane,
        at a word clock, with the restart input of the same clock. Returns the flag that the filter
        sees at that clock, which is the one from before it."""
        single = not isinstance(data, np.ndarray)
        data = decisions(data)[None] if single else np.asarray(data, dtype=bool)
        if data.shape != (len(self.ones), 32):
            raise ValueError(f"need {len(self.ones)} rows of 32 decisions, not {data.shape}")
        seen = self.unbalanced.copy()
        # bit 4 i + k of a word is sample i of data sampler k
        total = self.ones + data.reshape(-1, 8, 4).sum(axis=1)
        if restart:
            self.unbalanced[:] = False
            self.ones[:] = 0
            self.words = 0
        elif self.words == self.block_words - 1:
            self.unbalanced = np.any((total < self.low) | (total > self.high), axis=1)
            self.ones[:] = 0
            self.words = 0
        else:
            self.ones = total
            self.words += 1
        return bool(seen[0]) if single else seen
