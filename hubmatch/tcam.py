"""Ternary CAM behaviour: pattern encoding, match vector, priority encoder."""

WIDTH = 16
ENTRIES = 16

# key character -> (SLP, SLN)
KEY_LINES = {"1": (1, 0), "0": (0, 1), "x": (0, 0), "*": (1, 1)}

# stored character -> (W1, W0), that is (ACCEPT1, ACCEPT0)
STORED_LINES = {"1": (1, 0), "0": (0, 1), "x": (1, 1), "n": (0, 0)}


def _bits(text, table, what):
    """Per-bit pairs of a pattern written most significant bit first, so index i is bit i."""
    if len(text) != WIDTH or any(char not in table for char in text):
        raise ValueError(f"{what} {text!r} needs {WIDTH} characters of {''.join(table)}")
    return [table[char] for char in reversed(text)]


def key_lines(key):
    return _bits(key, KEY_LINES, "key")


def stored_lines(stored):
    return _bits(stored, STORED_LINES, "stored pattern")


def bit_misses(search, accept):
    """A key bit misses when it searches a value the cell does not accept."""
    (search_one, search_zero), (accept_one, accept_zero) = search, accept
    return bool(search_one and not accept_one or search_zero and not accept_zero)


def matches(key, stored):
    return not any(bit_misses(search, accept) for search, accept in zip(key_lines(key), stored_lines(stored)))


def match_vector(key, table):
    """MATCH bits of every entry; an entry never written is None and can't be predicted."""
    return [None if stored is None else int(matches(key, stored)) for stored in table]


def encode(vector):
    """VALID and ADDR of the priority encoder: the lowest matching entry wins, ADDR is 0 when none."""
    hits = [index for index, bit in enumerate(vector) if bit]
    return (1, hits[0]) if hits else (0, 0)
