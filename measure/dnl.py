"""Code widths at the mid-scale boundary from bisected transition levels."""


def code_width_dnl(lower_transition, upper_transition, lsb):
    """DNL of the code between two transitions, in LSB."""
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    return (upper_transition - lower_transition) / lsb - 1


def worst(values):
    """The value of largest magnitude; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick a worst from")
    return max(values, key=abs)
