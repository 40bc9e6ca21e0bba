"""Ratios and common-centroid orders shared by the matched primitives."""

from ..errors import ParameterError


def parse_ratio(ratio, members, example):
    """Unit counts of a ratio such as 1:2:2; members names what the counts are (branches, resistors)."""
    words = str(ratio).split(":")
    try:
        counts = tuple(int(word) for word in words)
    except ValueError:
        raise ParameterError(f"ratio {ratio!r} must be whole numbers joined by ':', such as {example}") from None
    if len(counts) < 2 or min(counts) < 1:
        raise ParameterError(f"ratio {ratio!r} needs two or more {members} of at least one unit each")
    return counts


def centred_order(counts):
    """Member index of every slot, left to right, with every member centred on the middle slot.

    An odd member takes the middle; mirrored pairs are then dealt outward, forward and back in turn,
    so that 1:1 over eight slots gives ABBAABBA.
    """
    total = sum(counts)
    slots = [None] * total
    pairs = [count // 2 for count in counts]
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ParameterError(f"counts {counts} can't be centred on one row: at most one may be odd")
    if odd:
        slots[total // 2] = odd[0]

    inner = total // 2 - 1
    outer = total - 1 - inner
    turn = list(range(len(counts)))
    while any(pairs):
        for index in turn:
            if pairs[index]:
                slots[inner], slots[outer] = index, index
                inner, outer = inner - 1, outer + 1
                pairs[index] -= 1
        turn.reverse()
    return slots
