"""The controller's upward code search, as pa_ctrl steps it."""
LAST_CODE = 31


def upward(reached):
    """First code from 0 whose decision says the output reached the reference.

    Past the last code the search holds it and fails. Returns (code, failed).
    """
    for code in range(LAST_CODE + 1):
        if reached(code):
            return code, False
    return LAST_CODE, True
