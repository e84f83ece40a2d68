# ==============================================================================
# ratio.py    ratio parsing and group interleaving shared by the arrays
# ==============================================================================

import re

from ..tech import TechError

GROUPS = "abcd"


def parse_ratio(text):
    if text is None:
        return None
    if not re.fullmatch(r"\d+(:\d+)+", str(text)):
        raise TechError(f"ratio must read like 2:1 or 2:2:1, got '{text}'")
    parts = tuple(int(part) for part in str(text).split(":"))
    if min(parts) < 1:
        raise TechError(f"every part of the ratio must be at least 1, got '{text}'")
    if len(parts) > len(GROUPS):
        raise TechError(f"a ratio has at most {len(GROUPS)} groups, got '{text}'")
    return parts


def spread(counts):
    # greedy interleave: each step places the group furthest behind its share
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for step in range(total):
        lag = [count * (step + 0.5) / total - done for count, done in zip(counts, placed)]
        pick = max(range(len(counts)), key=lambda i: (lag[i], -i))
        placed[pick] += 1
        order.append(pick)
    return order
