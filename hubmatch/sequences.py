"""The cycles of each bench, with the stored patterns they search."""

from . import tcam
from .stimulus import Cycle

MASKED = "x" * tcam.WIDTH

# MACRO PATTERNS
# Entry 3 is written all (0,0) and must match only a fully masked key. Entry 10 has one (0,0) bit that a key
# masks. Entries 0 and 15 share a key, and entry 15 also matches a key that entry 0 misses.
MACRO_TABLE = [
    "1100101011110000",
    "0011010100001111",
    "1xxxxxxxxxxxxxx0",
    "nnnnnnnnnnnnnnnn",
    "0000000000000000",
    "1111111111111111",
    "10x0110x0101x011",
    "0101010101010101",
    "1010101010101010",
    "11110000xxxxxxxx",
    "n100110011001100",
    "0110100110010110",
    "1001011001101001",
    "xxxx1111xxxx0000",
    "0000111100001111",
    "110010101111xxxx",
]

BOTH_ENDS = "1100101011110000"
ONLY_LAST = "1100101011111111"
NONE = "0011001100110011"
UNDER_MASK = "x100110011001100"
SINGLE_BIT = "xxxxxxxxxxxxxxx0"
BOTH_LINES = "*xxxxxxxxxxxxxxx"

SHORT = dict(high_ns=10.0, low_ns=10.0)
LONG = dict(high_ns=25.0, low_ns=25.0)


def macro():
    """Write every entry, search the priority and masking cases, power down, wake into a write, search again."""
    cycles = []
    for entry, stored in enumerate(MACRO_TABLE):
        # the key pins carry a live key through every write
        cycles.append(Cycle(key=BOTH_ENDS if entry % 2 else NONE, write=entry, data=stored, label=f"write {entry}", **LONG))
    searches = [(BOTH_ENDS, "entries 0 and 15 match"), (ONLY_LAST, "only entry 15 matches"), (NONE, "no entry matches"),
                (MASKED, "fully masked key"), (UNDER_MASK, "(0,0) under a masked bit"), (SINGLE_BIT, "single unmasked bit"),
                (BOTH_LINES, "both search lines of one bit")]
    cycles += [Cycle(key=key, label=label, **SHORT) for key, label in searches]
    cycles += [Cycle(key=ONLY_LAST, label="one hit before a write", **SHORT),
               Cycle(key=BOTH_ENDS, write=4, data=MACRO_TABLE[4], label="write with a live key", **LONG),
               Cycle(key=MASKED, write=5, data="1111111100000000", label="back-to-back write", **SHORT),
               Cycle(key=ONLY_LAST, write=6, data=MACRO_TABLE[6], label="back-to-back write", **SHORT),
               Cycle(key="1111111100000000", label="full match of the first of two writes", **SHORT),
               Cycle(key=BOTH_ENDS, label="search before power-down", power_down_ns=100.0, **SHORT),
               Cycle(key=NONE, write=5, data=MACRO_TABLE[5], label="write right after wake-up", **SHORT),
               Cycle(key=BOTH_ENDS, label="first search after wake-up", **SHORT),
               Cycle(key=ONLY_LAST, label="second search after wake-up", **SHORT)]
    return cycles, [None] * tcam.ENTRIES


# SLICE PATTERNS
# The slice holds entries 13 to 15 in transistors and entry 14 is the victim. Entry 13 is the victim with its
# top bit written (0,0), entry 15 the victim with bit 0 flipped, so a full match of the victim is a single miss
# on both neighbours.
VICTIM = 14
SLICE = {13: "n100101011110000", 14: "1100101011110000", 15: "1100101011110001"}
FULL = SLICE[VICTIM]
LAST_ONLY_MISS = "xxxxxxxxxxxxxxx1"
TOP_ONLY_MISS = "0xxxxxxxxxxxxxxx"
ONE_BIT_MISS = "1100101011110001"
TOP_MASKED = "x100101011110000"
HOLD_LOW_NS = 200_000.0


def slice_table():
    return [SLICE.get(entry) for entry in range(tcam.ENTRIES)]


def search():
    """Long CLK-low holds from a cold start, the slowest misses, a miss before a match, and repeats for energy."""
    cycles = [Cycle(key=FULL, label="full match after a 200 us hold from a cold start", high_ns=10.0, low_ns=HOLD_LOW_NS),
              Cycle(key=LAST_ONLY_MISS, label="single miss, 15 bits masked, after a 200 us hold", **SHORT),
              Cycle(key=FULL, label="full match after a miss", **SHORT),
              Cycle(key=FULL, label="energy, full match", **SHORT),
              Cycle(key=ONE_BIT_MISS, label="single miss, every bit unmasked", **SHORT),
              Cycle(key=ONE_BIT_MISS, label="energy, single miss", **SHORT),
              Cycle(key=TOP_MASKED, label="(0,0) under a masked bit", **SHORT),
              Cycle(key=TOP_ONLY_MISS, label="single miss on the top bit, 15 bits masked", **SHORT),
              Cycle(key=MASKED, label="fully masked key", **SHORT)]
    return cycles, slice_table()


def wakeup():
    """Wake into a search, and wake into a write followed by searches."""
    cycles = [Cycle(key=FULL, label="first search after wake-up", **SHORT),
              Cycle(key=LAST_ONLY_MISS, label="search before the second power-down", power_down_ns=200.0, **SHORT),
              Cycle(key=FULL, write=0, data=MASKED, label="write right after wake-up", **SHORT),
              Cycle(key=LAST_ONLY_MISS, label="single miss after wake-up", **SHORT),
              Cycle(key=FULL, label="full match after wake-up", **SHORT)]
    return cycles, slice_table()


def mismatch():
    """The victim's decisions with live neighbours, short enough for 30 samples."""
    cycles = [Cycle(key=FULL, label="full match, neighbours single miss", **SHORT),
              Cycle(key=LAST_ONLY_MISS, label="single miss, 15 bits masked", **SHORT),
              Cycle(key=FULL, label="full match after a miss", **SHORT),
              Cycle(key=ONE_BIT_MISS, label="single miss, every bit unmasked", **SHORT),
              Cycle(key=TOP_ONLY_MISS, label="single miss on the top bit, 15 bits masked", **SHORT)]
    return cycles, slice_table()


# name: (sequence, live entries, power-down at the start in ns, CLK low at the start in ns, encoder in the bench)
BENCHES = {
    "macro": (macro, range(tcam.ENTRIES), 20.0, 5.0, True),
    "search": (search, sorted(SLICE), 0.0, HOLD_LOW_NS, False),
    "wakeup": (wakeup, sorted(SLICE), 50.0, 5.0, True),
    "mismatch": (mismatch, sorted(SLICE), 0.0, 5.0, False),
}
