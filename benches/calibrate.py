"""Two-step calibration on transistors, with the second level and reference from the circuit at hand."""
import os
import re
import sys

from benches.deck import compose, set_param, simulate
from measure import calibration, cli, p1db
from measure.waveform import WaveformError, read_wrdata

TARGET_DB = 12.0
DEFAULT_STEPS = 40


# SECOND LEVEL FROM THE UNCALIBRATED CIRCUIT
def second_level():
    deck = compose("benches/calibrate_level.sp")
    simulate(deck, "calibrate_level")
    levels = calibration.sweep_levels(-20.0, -6.0, 14)
    vectors = read_wrdata(cli.path("calibrate_level.dat"))
    time, out = cli.differential(vectors)
    outputs = p1db.step_powers(time, out, cli.CARRIER, 10e-9, 20e-9, len(levels), 8e-9)
    at_input, level = calibration.second_level(levels, outputs)
    cli.show("gain_uncal_db", outputs[0] - levels[0])
    cli.show("p1db_uncal_in_dbm", at_input)
    return level


# TWO-STEP SEARCH
def search(level):
    reference = calibration.reference_for(level + TARGET_DB)
    cli.show("level2_dbm", level)
    cli.show("ref2_diff_v", reference)
    deck = compose("benches/calibrate.sp")
    set_param(deck, "level2_dbm", f"{level:.4f}")
    set_param(deck, "ref2_diff", f"{reference:.5f}")
    steps = int(float(os.environ.get("SIGNOFF_STEPS", DEFAULT_STEPS)))
    set_param(deck, "steps", str(steps))
    log = simulate(deck, "calibrate")
    for name in ("base_code", "gain_code"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if not found:
            raise WaveformError(f"calibrate.log has no {name}")
        cli.show(name, float(found[-1]))


def main():
    try:
        search(second_level())
    except (WaveformError, OSError, KeyError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return cli.main(["calibrate", "--vdd", os.environ.get("SIGNOFF_VDD", "1.8")])


if __name__ == "__main__":
    sys.exit(main())
