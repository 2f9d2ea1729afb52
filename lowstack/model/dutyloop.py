"""The duty loop's search and check rule in Python, as the RTL runs it."""

# cause codes of the status register
RANGE_FAILURE, CHECK_FAILURE = 2, 5


def duty_training(decide):
    """The duty loop rule in Python: decide(code, pattern) gives DCD_OUT, called in strobe order.

    Each byte's search result c inside the range is asked again twice at c - 1,
    where the detector must ask for a higher code, and once at c + 2 (31 for a
    result of 30), where it must ask for a lower one. Returns a dict of code_55,
    code_aa, trim, cause and strobes.
    """
    codes, strobes, checked = [], [], True
    for pattern in (0x55, 0xAA):

        def higher(code):
            out = decide(code, pattern)
            strobes.append((code, pattern))
            return (not out) if pattern == 0x55 else bool(out)

        code = 0
        for bit in range(4, -1, -1):
            code |= 1 << bit
            if not higher(code):
                code &= ~(1 << bit)
        codes.append(code)
        if code not in (0, 31):
            below, again, above = higher(code - 1), higher(code - 1), higher(min(code + 2, 31))
            checked = checked and below and again and not above

    if any(code in (0, 31) for code in codes):
        cause = RANGE_FAILURE
    elif not checked:
        cause = CHECK_FAILURE
    else:
        cause = 0
    return dict(code_55=codes[0], code_aa=codes[1], trim=(codes[0] + codes[1] + 1) >> 1, cause=cause, strobes=strobes)


def duty_search(decide):
    """duty_training() as (code_55, code_aa, trim, failed)."""
    result = duty_training(decide)
    return result["code_55"], result["code_aa"], result["trim"], result["cause"] != 0
