"""Test-mode decode of the channel: what TEST sets, as the model and the logic bench read it."""

# Control outputs of test_ctrl, in port order after TEST
CONTROLS = ("s2", "s2b", "s3", "s3b", "en", "enb")

# TEST level -> control levels. S2 forces VC from VFORCE, S3 routes VENV to ATEST,
# and EN keeps the loop filter running; each has its complement for the transmission gates.
MODE_TABLE = {
    0: {"s2": 0, "s2b": 1, "s3": 0, "s3b": 1, "en": 1, "enb": 0},
    1: {"s2": 1, "s2b": 0, "s3": 1, "s3b": 0, "en": 0, "enb": 1},
}

# An open TEST pin is held low by the pull-down in test_mux
OPEN_PIN_LEVEL = 0


def controls(test):
    """Control levels for a TEST level of 0 or 1."""
    if test not in MODE_TABLE:
        raise ValueError(f"TEST must be 0 or 1, not {test!r}")
    return dict(MODE_TABLE[test])
