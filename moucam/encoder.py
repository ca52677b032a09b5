"""moucam priority encoder"""

WORDS = 16


def priority(mm):
    """Return (hit, address, multi_hit) for the MM lines, where bit w high means word w mismatched.

    The lowest matching address wins, and the address is 0 when no word matches.
    """
    if type(mm) is not int or not 0 <= mm < 1 << WORDS:
        raise ValueError(f"MM must be an int from 0 to {(1 << WORDS) - 1}, not {mm!r}")

    matches = [word for word in range(WORDS) if not mm >> word & 1]
    if not matches:
        return False, 0, False
    return True, matches[0], len(matches) > 1
