import numpy as np

from model.converter import (ARRAY_UNITS, BITS, STAGE1_UNITS, STAGE2_UNITS, TERMINATION, draw_units, stage1_port,
                             stage1_top, stage2_groups, stage2_port, stage2_top)


# CLOSED FORM
def dnl_variance(sigma, port_gain=1.0, stage2_gain=1.0, stage1_units=STAGE1_UNITS, stage2_units=STAGE2_UNITS,
                 termination=TERMINATION, vref_ratio=0.25):
    """Variance in LSB^2 of the DNL of codes 63 and 64, linearised in the unit errors.

    sigma is the relative sigma of one unit, port_gain the stage-1 attenuation and stage2_gain the stage-2
    attenuation, each array over its whole node, with the capacitance beside each array fixed. Code 63 runs from
    the code-31 LSB decision of state 01 to the MSB decision, code 64 from the MSB decision to the last LSB
    decision of state 10."""
    msb, lsb, offset = (stage1_units[group] for group in ("msb", "lsb", "offset"))
    stage1 = msb + lsb + offset
    stage2 = sum(stage2_units) + termination
    first, second = 2**BITS, 2**BITS * vref_ratio     # VREF1 and VREF2 in LSB

    def step_terms(moved):
        """Sensitivities of the stage-2 span of `moved` units to a stage-1 unit, a moved unit and any other
        stage-2 unit."""
        span = second * moved * stage2_gain / port_gain / stage2
        return (span * (port_gain - 1) / stage1, span * (1 / moved - stage2_gain / stage2),
                -span * stage2_gain / stage2)

    # Code 63: stage-1 span of MSB less LSB group, less the 31-step stage-2 span
    moved = sum(stage2_units)
    common = -first * (msb - lsb) / stage1**2
    stage1_term, moved_term, other_term = step_terms(moved)
    variance63 = (msb * (first / stage1 + common - stage1_term) ** 2 + lsb * (-first / stage1 + common - stage1_term) ** 2
                  + offset * (common - stage1_term) ** 2 + moved * moved_term**2 + (stage2 - moved) * other_term**2)

    # Code 64: the one-step stage-2 span of the smallest unit
    moved = stage2_units[-1]
    stage1_term, moved_term, other_term = step_terms(moved)
    variance64 = stage1 * stage1_term**2 + moved * moved_term**2 + (stage2 - moved) * other_term**2
    return {"63": sigma**2 * variance63, "64": sigma**2 * variance64}


def params_dnl_variance(params):
    unit = params.unit_ff * 1e-15
    stage2_gain = ARRAY_UNITS * unit / (ARRAY_UNITS * unit + stage2_port(params))
    return [dnl_variance(params.unit_mismatch_pct / 100, params.port_gain, gain) for gain in stage2_gain]


# TRANSITIONS
def affine_root(function):
    """Input at which a port difference, affine in the input, is zero."""
    at_zero, at_one = function(0.0), function(1.0)
    return -at_zero / (at_one - at_zero)


def mid_scale_transitions(msb, lsb, offset, node1, groups, node2, thresholds, vref1, vref2):
    """Inputs of the 62/63, 63/64 and 64/65 transitions, each where its deciding port difference meets the
    comparator threshold. groups are the stage-2 group capacitances in trial order, thresholds the MSB and the
    LSB-phase thresholds at codes 0 and 31 (volts)."""
    msb_threshold, lsb0, lsb31 = thresholds
    moved31 = sum(groups[..., index] for index in range(len(STAGE2_UNITS)))
    moved1 = groups[..., len(STAGE2_UNITS) - 1]

    def port1(held, b6, b5):
        return stage1_top(held, msb, lsb, offset, node1, b6, b5, vref1)

    low = affine_root(lambda held: port1(held, 0, 1) - stage2_top(moved31, node2, vref2) - lsb31)
    middle = affine_root(lambda held: port1(held, 1, 0) - msb_threshold)
    high = affine_root(lambda held: port1(held, 1, 0) - stage2_top(moved1, node2, vref2) - (lsb0 + (lsb31 - lsb0) / 31))
    return low, middle, high


def converter_transitions(converter, channel, array):
    params = converter.params
    return mid_scale_transitions(converter.msb[channel], converter.lsb[channel], converter.offset[channel],
                                 converter.stage1_node[channel], converter.stage2_groups[array],
                                 converter.stage2_node[array], converter.thresholds[channel], params.vref1_v,
                                 params.vref2_v)


def dnl(transitions, lsb):
    low, middle, high = transitions
    return {"63": (middle - low) / lsb - 1, "64": (high - middle) / lsb - 1}


# MONTE CARLO
def monte_carlo_dnl(params, draws, seed, array=0):
    """DNL of codes 63 and 64 over unit draws, one channel and one array a draw, with ideal thresholds."""
    rng = np.random.default_rng(seed)
    sigma = params.unit_mismatch_pct / 100
    unit = params.unit_ff * 1e-15
    stage1 = {group: unit * draw_units(rng, (draws, count), sigma).sum(axis=1) for group, count in STAGE1_UNITS.items()}
    stage2 = unit * draw_units(rng, (draws, ARRAY_UNITS), sigma)
    node1 = sum(stage1.values()) + stage1_port(params)
    node2 = stage2.sum(axis=1) + stage2_port(params)[array]
    transitions = mid_scale_transitions(stage1["msb"], stage1["lsb"], stage1["offset"], node1, stage2_groups(stage2),
                                        node2, (0.0, 0.0, 0.0), params.vref1_v, params.vref2_v)
    return dnl(transitions, params.lsb_v)
