#!/usr/bin/env python3
# ============================================================================
# dwa_ref.py  --  reference model of the DWA rotation
# ============================================================================
"""Cycle model of rtl/dwa.sv: modulo-7 pointer, cell selection and code.

The flash word is registered in the high half, and sel follows it and the
pointer combinationally. On the falling edge the pointer moves on by n and
dout takes n. pd clears the flash register and holds the pointer and dout
at 0.
"""

import sys
from dataclasses import dataclass

CELLS = 7


def ones(therm):
    """Number of ones in a 7-bit thermometer word, bubbles included."""
    if not 0 <= therm < (1 << CELLS):
        raise ValueError(f"therm {therm} is not a {CELLS}-bit word")
    return bin(therm).count("1")


def thermometer(count):
    """Thermometer word with the lowest count bits set."""
    if not 0 <= count <= CELLS:
        raise ValueError(f"count {count} outside 0..{CELLS}")
    return (1 << count) - 1


def selection(pointer, count):
    """Cells pointer, pointer + 1, ... pointer + count - 1 modulo 7."""
    if not 0 <= pointer < CELLS:
        raise ValueError(f"pointer {pointer} outside 0..{CELLS - 1}")
    if not 0 <= count <= CELLS:
        raise ValueError(f"count {count} outside 0..{CELLS}")
    word = 0
    for offset in range(count):
        word |= 1 << ((pointer + offset) % CELLS)
    return word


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
        count = 0 if pd else ones(therm)
        if pd:
            self.reset()
        sel = selection(self.pointer, count)
        before = self.pointer
        if not pd:
            self.pointer = (self.pointer + count) % CELLS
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
