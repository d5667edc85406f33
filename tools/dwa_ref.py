#!/usr/bin/env python3
# ============================================================================
# dwa_ref.py  --  reference model of the DWA rotation
# ============================================================================
"""Cycle model of rtl/dwa.sv: modulo-7 pointer, cell selection and code.

The flash word and the pointer are registered together on the rising edge
of ckf. sel is the held word turned left by the pointer, so a bubble selects
the cells of its own bits. The ones of the word give the pointer for the
next word and, on the falling edge of clk, dout. pd clears the flash word,
the pointer and dout.
"""

import sys
from dataclasses import dataclass

CELLS = 7
MASK = (1 << CELLS) - 1


def ones(therm):
    """Number of ones in a 7-bit thermometer word, bubbles included."""
    if not 0 <= therm <= MASK:
        raise ValueError(f"therm {therm} is not a {CELLS}-bit word")
    return bin(therm).count("1")


def thermometer(count):
    """Thermometer word with the lowest count bits set."""
    if not 0 <= count <= CELLS:
        raise ValueError(f"count {count} outside 0..{CELLS}")
    return (1 << count) - 1


def rotate(word, pointer):
    """Bit k of word moved to cell (k + pointer) modulo 7."""
    if not 0 <= word <= MASK:
        raise ValueError(f"word {word} is not a {CELLS}-bit word")
    if not 0 <= pointer < CELLS:
        raise ValueError(f"pointer {pointer} outside 0..{CELLS - 1}")
    return ((word << pointer) | (word >> (CELLS - pointer))) & MASK


def selection(pointer, count):
    """Cells pointer, pointer + 1, ... pointer + count - 1 modulo 7."""
    return rotate(thermometer(count), pointer)


def bits(word):
    """sel[6] ... sel[0] as a string."""
    return format(word, f"0{CELLS}b")


@dataclass
class Cycle:
    count: int
    pointer: int
    sel: int
    next_pointer: int
    dout: int


class Dwa:
    def __init__(self):
        self.reset()

    def reset(self):
        self.pointer = 0
        self.dout = 0

    def step(self, therm, pd=False):
        """One clock cycle for a flash word, with pd held through it."""
        count = ones(therm)
        if pd:
            self.reset()
            return Cycle(count=0, pointer=0, sel=0, next_pointer=0, dout=0)
        before = self.pointer
        sel = rotate(therm, before)
        self.pointer = (before + count) % CELLS
        self.dout = count
        return Cycle(count=count, pointer=before, sel=sel,
                     next_pointer=self.pointer, dout=self.dout)

    def run(self, counts):
        return [self.step(thermometer(count)) for count in counts]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    model = Dwa()
    print("count pointer sel     next dout")
    for cycle in model.run(int(word) for word in argv):
        print(f"{cycle.count:5d} {cycle.pointer:7d} {bits(cycle.sel)} "
              f"{cycle.next_pointer:4d} {cycle.dout:4d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
