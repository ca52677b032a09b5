# moucam priority encoder

WORDS = 16


def priority(mm_lines):
    """Return (hit, address, multi_hit); bit w of mm_lines high means word w mismatched."""
    if type(mm_lines) is not int or not 0 <= mm_lines < 1 << WORDS:
        raise ValueError(f"MM lines must be an int from 0 to {(1 << WORDS) - 1}, not {mm_lines!r}")
    matches = [word for word in range(WORDS) if not mm_lines >> word & 1]
    if not matches:
        return False, 0, False
    return True, matches[0], len(matches) > 1
