"""Case 4 offset of the two ping-pong halves."""

import numpy

SAMPLES = 40
HALF_RMS_MV = 0.4
LIMIT_MV2 = 0.09
REPEATS = 1000
SEED = 1


def period_average(half_a, half_b):
    """Return the mean of the squared whole-period averages."""
    return numpy.mean(((half_a + half_b) / 2.0) ** 2, axis=-1)


def per_half(half_a, half_b):
    """Return the mean of both halves' squared offsets."""
    return numpy.mean((half_a**2 + half_b**2) / 2.0, axis=-1)


def main():
    generator = numpy.random.default_rng(SEED)

    # Draw one row
    print(f"case 4: {SAMPLES} samples, {HALF_RMS_MV} mV rms per half, seed {SEED}")
    half_a = generator.normal(0.0, HALF_RMS_MV, SAMPLES)
    half_b = generator.normal(0.0, HALF_RMS_MV, SAMPLES)

    # Print both row figures
    print(f"limit_mv2 = {LIMIT_MV2}")
    print(f"offset_sq_period_average_mv2 = {period_average(half_a, half_b):.4f}")
    print(f"offset_sq_per_half_mv2 = {per_half(half_a, half_b):.4f}")
    print(f"expected_period_average_mv2 = {HALF_RMS_MV**2 / 2:.4f}")
    print(f"expected_per_half_mv2 = {HALF_RMS_MV**2:.4f}")

    # Count passing rows
    print(f"case 4: {REPEATS} further rows of {SAMPLES} samples")
    rows_a = generator.normal(0.0, HALF_RMS_MV, (REPEATS, SAMPLES))
    rows_b = generator.normal(0.0, HALF_RMS_MV, (REPEATS, SAMPLES))
    passing_average = numpy.mean(period_average(rows_a, rows_b) < LIMIT_MV2)
    passing_per_half = numpy.mean(per_half(rows_a, rows_b) < LIMIT_MV2)
    print(f"pass_fraction_period_average = {passing_average:.3f}")
    print(f"pass_fraction_per_half = {passing_per_half:.3f}")

    # Print the clock-rate step
    # A user of the OTA alone sees this step at every phase swap.
    step_mv = numpy.sqrt(numpy.mean((half_a - half_b) ** 2))
    print(f"rms_half_to_half_step_mv = {step_mv:.4f}")


if __name__ == "__main__":
    main()
