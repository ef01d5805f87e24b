"""Bias loop settling at two levels of the circuit at hand: 3 dB below its input P1dB and its 7 dBm level."""
import sys

from benches.deck import compose, set_param, simulate
from measure import calibration, cli, p1db, settle
from measure.waveform import WaveformError, read_wrdata

SWEEP = dict(small=-20.0, low=-9.0, count=15, first=10e-9, step=20e-9, window=8e-9)
FIRST_STEP = 20e-9
HOLD = 100e-9


# LEVELS FROM A SWEEP AT THE SAME CODES
def levels():
    simulate(compose("benches/settle_level.sp"), "settle_level")
    inputs = calibration.sweep_levels(SWEEP["small"], SWEEP["low"], SWEEP["count"])
    time, out = cli.differential(read_wrdata(cli.path("settle_level.dat")))
    outputs = p1db.step_powers(time, out, cli.CARRIER, SWEEP["first"], SWEEP["step"], len(inputs),
                               SWEEP["window"])
    gain, at_input, backoff, compress = settle.step_levels(inputs, outputs)
    cli.show("gain_ss_db", gain)
    cli.show("input_p1db_dbm", at_input)
    cli.show("backoff_dbm", backoff)
    cli.show("compress_dbm", compress)
    return backoff, compress


# STEPS TO BOTH LEVELS
def steps(backoff, compress):
    deck = compose("benches/settle.sp")
    set_param(deck, "backoff_dbm", f"{backoff:.4f}")
    set_param(deck, "compress_dbm", f"{compress:.4f}")
    set_param(deck, "t1", f"{FIRST_STEP:g}")
    set_param(deck, "hold", f"{HOLD:g}")
    simulate(deck, "settle")


def main():
    try:
        steps(*levels())
    except (WaveformError, OSError, KeyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    times = [FIRST_STEP + index * HOLD for index in range(4)]
    return cli.main(["settle", "--steps", *(f"{at:g}" for at in times), "--levels", "backoff", "compress"])


if __name__ == "__main__":
    sys.exit(main())
