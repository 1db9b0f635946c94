"""Design constants shared by the benches, the model and the logic's pins."""

# Drive and timing of the whole-circuit benches
FREQUENCY = 2.4e9
BAND = (2.3e9, 2.5e9)
DRIVE_DBM = -25.0
SOURCE_OHM = 50.0
CLOCK_PERIOD = 25e-9

# State weights w_1..w_7 of the state-code law, tied to the weight pins
# Mean of the S21 weights of scripts/corner_table.py --extracted at the corners that reach both
# calibration points (tt and ff_cold); the extracted core moved them by 1 to 2 from the schematic's.
WEIGHTS = [80, 128, 160, 183, 201, 217, 233]

# Node that every deck probes to show it sees the same mismatch draw
# The DAC's replica bias sits outside the drawn core, so its name survives extraction.
DRAW_PROBE = "xdut.xcore.xbias.rb"


def source_emf(power_dbm=DRIVE_DBM):
    """Peak open-circuit voltage of the source that gives an available power into a matched input."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return 2 * (2 * power * SOURCE_OHM) ** 0.5


def weight_bits(weights=WEIGHTS):
    """Levels of the weight pins, w1_7 first, as 0 or 1."""
    if len(weights) != 7 or not all(0 <= w <= 255 for w in weights):
        raise ValueError("seven weights of 0 to 255 are needed")
    return [(w >> bit) & 1 for w in weights for bit in range(7, -1, -1)]

# Reference-state code at typical, for the benches that run without the logic
REFERENCE_CODE = 202
