"""Violations and slacks of the controller from the OpenROAD flow's logs."""
import re

from .waveform import WaveformError

ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise WaveformError(f"the route log has no {what}")
    return int(found[-1])


def route_violations(text):
    """Routing violations after the last detailed-route iteration, and antenna nets and pins
    from the last antenna check."""
    return (last_count(ROUTE, text, "detailed-route violation count"),
            last_count(ANTENNA_NETS, text, "antenna net count"),
            last_count(ANTENNA_PINS, text, "antenna pin count"))


def corner_slacks(text):
    """Corner name and its worst setup and hold slack in ns, from one corner's timing log."""
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise WaveformError(f"a timing log names {len(corners)} corners, not one")
    slacks = {}
    for check, value in SLACK.findall(text):
        if check in slacks:
            raise WaveformError(f"corner {corners[0]} reports two {check} slacks")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise WaveformError(f"corner {corners[0]}: {check} slack '{value}' is not a number") from None
        # An unconstrained design reports INF, which float() reads.
        if slacks[check] != slacks[check] or abs(slacks[check]) == float("inf"):
            raise WaveformError(f"corner {corners[0]}: {check} slack is {value}, so nothing was timed")
    for check in ("max", "min"):
        if check not in slacks:
            raise WaveformError(f"corner {corners[0]} has no worst {check} slack")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(texts):
    """Worst setup and hold slack over the corners' timing logs, with each corner's pair."""
    if len(texts) < 2:
        raise WaveformError("the flow is timed at slow and fast, so two corner logs are needed")
    corners = [corner_slacks(text) for text in texts]
    names = [name for name, _, _ in corners]
    if len(set(names)) != len(names):
        raise WaveformError(f"corner logs repeat a corner: {' '.join(names)}")
    setup = min(setup for _, setup, _ in corners)
    hold = min(hold for _, _, hold in corners)
    return setup, hold, corners
