"""Supply power SP_max"""

import operator

# Figures are in units of VDD * I_ref and follow eq. 14 to 17 of "A Low Power
# Current-Mode 12-bit ADC using 4-bit ADC in cascade structure", section III.


def count(value, name):
    # Refuse bool explicitly, because operator.index passes it as an int. Floats such
    # as 8.5 and 8.0 are refused alike by operator.index.
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    try:
        number = operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be a positive integer, got {value!r}") from None
    if number <= 0:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return number


def stage(bits):
    # Sum comparator currents (eq. 14)
    bits = count(bits, "bits")
    return bits + 2.0 ** -bits - 1


def cascade(bits, stage_bits=4):
    bits = count(bits, "bits")
    stage_bits = count(stage_bits, "stage_bits")
    if bits % stage_bits:
        raise ValueError(f"bits must be a multiple of stage_bits = {stage_bits}, got {bits}")
    stages = bits // stage_bits

    # Scale each stage by its input full scale (eq. 16)
    scales = [2.0 ** -(index * stage_bits) for index in range(stages)]
    comparators = stage(stage_bits) * sum(scales)

    # Add resetting current of every stage but the last (eq. 15)
    resetting = sum(scales[:-1])
    return comparators + resetting


def without_resetting(bits):
    # Treat the converter as one chain of comparators (eq. 17)
    return stage(bits)


def main():
    print(f"SP_max 12-bit cascade (3 x 4 bit):  {cascade(12):.2f} VDD*I_ref")
    print(f"SP_max 12-bit without resetting:    {without_resetting(12):.2f} VDD*I_ref")
    print(f"SP_max 8-bit cascade (2 x 4 bit):   {cascade(8):.3f} VDD*I_ref")


if __name__ == "__main__":
    main()
