# ==============================================================================
# ratio.py    ratio parsing, interleaving and centroid orders for the arrays
# ==============================================================================

import re
from fractions import Fraction
from itertools import combinations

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


# ------------------------------------------------------------------------------
# centroid order in one row
# ------------------------------------------------------------------------------

def unit_counts(counts):
    counts = tuple(counts)
    if not counts:
        raise TechError("a unit order needs the unit count of at least one group")
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise TechError(f"every group needs a whole number of units, at least 1, got {list(counts)}")
    return counts


def palindrome(counts):
    """Group index of each unit, left to right, as spread halves mirrored about the centre."""
    counts = unit_counts(counts)
    half = spread([count // 2 for count in counts])
    odd = sorted((i for i, count in enumerate(counts) if count % 2), key=lambda i: (counts[i], i))
    centre = []
    for k, group in enumerate(odd):
        if k % 2 == len(odd) % 2:
            centre.insert(0, group)
        else:
            centre.append(group)
    return half + centre + half[::-1]


def centroid_offsets(order, groups):
    """Exact centroid of each group, in pitches from the row centre."""
    last = len(order) - 1
    sums, sizes = [0] * groups, [0] * groups
    for i, group in enumerate(order):
        sums[group] += 2 * i - last
        sizes[group] += 1
    return [Fraction(total, 2 * size) for total, size in zip(sums, sizes)]


def group_bounds(counts):
    """Least centroid offset of each group, in pitches, that the parity of its places allows."""
    counts = unit_counts(counts)
    even = sum(counts) % 2 == 0
    return [Fraction(1, 2 * count) if even and count % 2 else Fraction(0) for count in counts]


def parity_bound(counts):
    """Least centroid offset, in pitches, that the parity of the places allows."""
    return max(group_bounds(counts))


def least_offset_order(counts):
    """Unit order of one row with the least largest centroid offset, and that offset in pitches."""
    counts = unit_counts(counts)
    total = sum(counts)
    prefer = palindrome(counts)

    # each group on its own parity bound
    ideal = [1 if total % 2 == 0 and count % 2 else 0 for count in counts]
    order = _fill(counts, ideal, prefer)
    if order is not None:
        return order, max(abs(offset) for offset in centroid_offsets(order, len(counts)))

    # Otherwise bisect over every offset a group can take, between the parity bound and the
    # palindrome's own largest offset. Each probe is an exhaustive search, so the result is exact.
    best = prefer
    upper = max(abs(offset) for offset in centroid_offsets(prefer, len(counts)))
    lower = parity_bound(counts)
    candidates = sorted({Fraction(doubled, 2 * count) for count in counts
                         for doubled in range(count * (total - 1) % 2, int(2 * upper * count) + 1, 2)
                         if lower <= Fraction(doubled, 2 * count) < upper})
    while candidates:
        middle = len(candidates) // 2
        limit = candidates[middle]
        order = _fill(counts, [int(2 * limit * count) for count in counts], prefer)
        if order is None:
            candidates = candidates[middle + 1:]
            continue
        best = order
        upper = max(abs(offset) for offset in centroid_offsets(order, len(counts)))
        candidates = [value for value in candidates[:middle] if value < upper]
    return best, upper


def least_offset(counts):
    """Least largest centroid offset, in pitches, that one row allows for these counts."""
    return least_offset_order(counts)[1]


def least_offsets(counts):
    """Least centroid offset of each group, in pitches, that one row allows."""
    counts = unit_counts(counts)
    order, offset = least_offset_order(counts)
    own = group_bounds(counts)

    # Where no order puts every group on its own bound, the groups trade the centre among
    # themselves and no group has a least offset of its own, so each takes the shared one.
    if all(abs(value) == bound for value, bound in zip(centroid_offsets(order, len(counts)), own)):
        return own
    return [offset] * len(counts)


def has_common_centroid(counts):
    """True where the least centroid offset of one row equals the parity bound."""
    return least_offset(counts) == parity_bound(counts)


def _covered(spans):
    count, reach = 0, None
    for first, final in sorted(spans):
        if reach is not None:
            first = max(first, reach + 1)
        if final >= first:
            count += final - first + 1
            reach = final
    return count


def _fill(counts, windows, prefer):
    # Depth-first search over the places from the outside in, so that the places still open form
    # one run and each group's reachable sum is an interval. Sums are doubled place coordinates
    # 2 i - (N - 1), and a group must end with |sum| <= its window. Dead states are remembered.
    total = len(prefer)
    last = total - 1
    sequence = [step // 2 if step % 2 == 0 else last - step // 2 for step in range(total)]

    left = list(counts)
    sums = [0] * len(counts)
    order = [None] * total
    dead = set()

    def reachable(step):
        low, high = (step + 1) // 2, last - step // 2
        for group, window in enumerate(windows):
            remaining = left[group]
            least = remaining * (2 * low - last) + remaining * (remaining - 1)
            most = remaining * (2 * high - last) - remaining * (remaining - 1)
            if sums[group] + most < -window or sums[group] + least > window:
                return False

        # groups down to their last unit need as many distinct places
        spans = []
        for group, window in enumerate(windows):
            if left[group] == 1:
                first = max(low, -((sums[group] + window - last) // 2))
                final = min(high, (window - sums[group] + last) // 2)
                spans.append((first, final))
        for size in range(2, len(spans) + 1):
            for chosen in combinations(spans, size):
                if _covered(chosen) < size:
                    return False
        return True

    def choices(step):
        place = sequence[step]
        groups = [group for group in range(len(counts)) if left[group]]
        groups.sort(key=lambda group: (group != prefer[place], -Fraction(left[group], counts[group]), group))
        return groups

    if not reachable(0):
        return None
    pending = [choices(0)]
    while pending:
        step = len(pending) - 1
        if not pending[-1]:
            dead.add((tuple(left), tuple(sums)))
            pending.pop()
            if step == 0:
                return None
            place = sequence[step - 1]
            group = order[place]
            left[group] += 1
            sums[group] -= 2 * place - last
            order[place] = None
            continue
        group = pending[-1].pop(0)
        place = sequence[step]
        left[group] -= 1
        sums[group] += 2 * place - last
        order[place] = group
        if (tuple(left), tuple(sums)) not in dead and reachable(step + 1):
            if step + 1 == total:
                return order
            pending.append(choices(step + 1))
            continue
        left[group] += 1
        sums[group] -= 2 * place - last
        order[place] = None
    return None
