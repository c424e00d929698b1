"""The cycles of each bench, with the stored patterns they search."""

from dataclasses import dataclass
from typing import Callable, Sequence

from . import tcam
from .stimulus import SCHEMATIC_LATCH, Cycle, every_bit

MASKED = "x" * tcam.WIDTH

# MACRO PATTERNS
# The macro bench holds entry 15 in transistors and, of every other entry, the cell of bit 15 with the sense path,
# so only bit 15 decides entries 0 to 14. Their bit 15 is never a don't care, and entry 15's is, so a key with
# (1,1) in bit 15 can match entry 15 alone. Entry 3 is all (0,0) and entry 10 has (0,0) in bit 15.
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
    "0xxx1111xxxx0000",
    "0000111100001111",
    "x100101011110000",
]
CRITICAL_ENTRY = 15
CRITICAL_BIT = 15
WRITTEN = (0, 3, 10, 15)

BOTH_ENDS = "1100101011110000"
ONLY_LAST = "*100101011110000"
NONE = "*100101011110001"
UNDER_MASK = "x100101011110000"
TOP_ZERO = "0xxxxxxxxxxxxxxx"
BOTH_LINES = "*xxxxxxxxxxxxxxx"
FIRST_WRITE = "1010010110100101"
SECOND_WRITE = "0101101001011010"

SHORT = dict(high_ns=10.0, low_ns=10.0)
LONG = dict(high_ns=25.0, low_ns=25.0)


def macro_bits(entry):
    return range(tcam.WIDTH) if entry == CRITICAL_ENTRY else (CRITICAL_BIT,)


def macro():
    """Write four entries, search the priority and masking cases, write back to back, match every entry and power
    down, wake into a write."""
    cycles = [Cycle(key=BOTH_ENDS if entry % 2 else NONE, write=entry, data=MACRO_TABLE[entry], label=f"write {entry}", **LONG)
              for entry in WRITTEN]
    searches = [(BOTH_ENDS, "entries 0 and 15 match"), (ONLY_LAST, "only entry 15 matches"), (NONE, "no entry matches"),
                (MASKED, "fully masked key"), (UNDER_MASK, "(0,0) under a masked bit"), (TOP_ZERO, "single unmasked bit"),
                (BOTH_LINES, "both search lines of one bit")]
    cycles += [Cycle(key=key, label=label, **SHORT) for key, label in searches]
    cycles += [Cycle(key=ONLY_LAST, label="one hit before a write", **SHORT),
               Cycle(key=BOTH_ENDS, write=4, data=MACRO_TABLE[4], label="write with a live key", **LONG),
               Cycle(key=MASKED, write=15, data=FIRST_WRITE, label="back-to-back write", **SHORT),
               Cycle(key=FIRST_WRITE, write=14, data=SECOND_WRITE, label="back-to-back write", **SHORT),
               Cycle(key=FIRST_WRITE, label="full match of the first of two writes", **SHORT),
               Cycle(key=SECOND_WRITE, data=FIRST_WRITE, label="every write-data pin changes in a search", **SHORT),
               # The fully masked key leaves every SR latch at Q=1 in either view of entry 15, so the power-down
               # must reset all 16, and MATCH must stay low from its release to the first SAE.
               Cycle(key=MASKED, label="every entry matches", power_down_ns=100.0, **SHORT),
               Cycle(key=NONE, write=15, data=MACRO_TABLE[15], label="write right after wake-up", **SHORT),
               Cycle(key=BOTH_ENDS, label="first search after wake-up", **SHORT),
               Cycle(key=ONLY_LAST, label="second search after wake-up", **SHORT)]
    table = [None if entry in WRITTEN else stored for entry, stored in enumerate(MACRO_TABLE)]
    return cycles, table


# SLICE PATTERNS
# The slice holds entries 13 to 15 in transistors and entry 14 is the victim. Entry 13 is the victim with its
# top bit written (0,0), and entry 15 cares about bit 0 alone, so a full match of the victim is a single miss on
# both neighbours. Entry 15 also carries the heaviest cases: a (1,1) key over its 15 don't-care bits turns on
# both search devices of every one of them and hangs 30 floating inner nodes on its ML.
VICTIM = 14
HEAVY = 15
PROBED = (VICTIM, HEAVY)
SLICE = {13: "n100101011110000", 14: "1100101011110000", 15: "xxxxxxxxxxxxxxx1"}
FULL = SLICE[VICTIM]
LAST_ONLY_MISS = "xxxxxxxxxxxxxxx1"
TOP_ONLY_MISS = "0xxxxxxxxxxxxxxx"
ONE_BIT_MISS = "1100101011110001"
TOP_MASKED = "x100101011110000"
HEAVY_MISS = "***************0"
HEAVY_MATCH = "***************1"
HOLD_LOW_NS = 200_000.0


def slice_table():
    return [SLICE.get(entry) for entry in range(tcam.ENTRIES)]


def search():
    """Long CLK-low holds from a cold start, the slowest misses, matches after misses, and repeats for energy."""
    cycles = [Cycle(key=FULL, label="full match after a 200 us hold from a cold start", high_ns=10.0, low_ns=HOLD_LOW_NS),
              Cycle(key=LAST_ONLY_MISS, label="single miss, 15 bits masked, after a 200 us hold", **SHORT),
              Cycle(key=FULL, label="full match after a miss", **SHORT),
              Cycle(key=FULL, label="energy, full match", **SHORT),
              Cycle(key=ONE_BIT_MISS, label="single miss, every bit unmasked", **SHORT),
              Cycle(key=ONE_BIT_MISS, label="energy, single miss", **SHORT),
              Cycle(key=TOP_MASKED, label="(0,0) under a masked bit", **SHORT),
              Cycle(key=TOP_ONLY_MISS, label="single miss on the top bit, 15 bits masked", **SHORT),
              Cycle(key=HEAVY_MISS, label="heaviest single miss, (1,1) over 15 don't-care bits", **SHORT),
              Cycle(key=HEAVY_MATCH, label="heaviest match, right after a miss on its care bit", **SHORT),
              Cycle(key=HEAVY_MATCH, label="heaviest match, twice in a row", **SHORT),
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
    """The decisions of the victim and the heavy entry with live neighbours, and a wake-up into a write, short enough
    for 30 samples."""
    cycles = [Cycle(key=FULL, label="full match, neighbours single miss", **SHORT),
              Cycle(key=LAST_ONLY_MISS, label="single miss, 15 bits masked", **SHORT),
              Cycle(key=FULL, label="full match after a miss", **SHORT),
              Cycle(key=HEAVY_MISS, label="heaviest single miss, (1,1) over 15 don't-care bits", **SHORT),
              Cycle(key=HEAVY_MATCH, label="heaviest match, right after a miss on its care bit", power_down_ns=40.0,
                    **SHORT),
              Cycle(key=FULL, write=0, data=MASKED, label="write right after wake-up", **SHORT),
              Cycle(key=FULL, label="full match after wake-up", **SHORT)]
    return cycles, slice_table()


def row():
    """The drawn row alone: its heaviest miss and match, in both orders, and a masked key."""
    cycles = [Cycle(key=HEAVY_MATCH, label="heaviest match", **SHORT),
              Cycle(key=HEAVY_MISS, label="heaviest single miss, (1,1) over 15 don't-care bits", **SHORT),
              Cycle(key=HEAVY_MATCH, label="heaviest match, right after a miss on its care bit", **SHORT),
              Cycle(key=ONE_BIT_MISS, label="match, every bit unmasked", **SHORT),
              Cycle(key=FULL, label="single miss, 15 search devices on", **SHORT),
              Cycle(key=MASKED, label="fully masked key", **SHORT)]
    return cycles, [SLICE[HEAVY] if entry == HEAVY else None for entry in range(tcam.ENTRIES)]


@dataclass(frozen=True)
class Bench:
    """What a bench's stimulus needs: its sequence, the entries whose MATCH it sees, the power-down and CLK-low time
    at the start, whether it holds the encoder, the bits in transistors of each entry, the instance path of its
    array in the deck, and the SR latches that start at Q=1 by .ic, each with its entry."""
    sequence: Callable
    live: Sequence[int]
    power_down_ns: float
    start_ns: float
    encoder: bool
    bits: Callable = every_bit
    array_path: str = ""
    latched: Sequence[tuple] = ()


BENCHES = {
    "macro": Bench(macro, range(tcam.ENTRIES), 20.0, 5.0, True, macro_bits, "xdut.xarray."),
    "search": Bench(search, sorted(SLICE), 0.0, HOLD_LOW_NS, False),
    "wakeup": Bench(wakeup, sorted(SLICE), 50.0, 5.0, True, latched=((VICTIM, SCHEMATIC_LATCH),)),
    "mismatch": Bench(mismatch, sorted(SLICE), 0.0, 5.0, False),
    "row": Bench(row, (HEAVY,), 0.0, 5.0, False),
}
