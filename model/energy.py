import numpy as np

from model.converter import ARRAY_UNITS, STAGE1_UNITS, STAGE2_UNITS, TERMINATION, ideal_code, stage1_port, stage2_port


def drawn_charge(capacitances, bottoms, tops, voltages, parasitic=0.0):
    """Charge each source delivers to a capacitor array through a sequence of switch states.

    bottoms[state][unit] names the source on each bottom plate, tops[state] the source on the top plate or None
    when it floats. The first state must hold the top on a source. parasitic is the top node's capacitance to
    VSS beside the array. Returns the charge from each source, summed over the steps between states."""
    capacitances = np.asarray(capacitances, dtype=float)
    if len(bottoms) != len(tops) or len(bottoms) < 2:
        raise ValueError("every state needs its bottoms and its top, and a sequence needs two states")
    if tops[0] is None:
        raise ValueError("the first state must hold the top plate on a source")
    for state in bottoms:
        if len(state) != capacitances.size:
            raise ValueError("every state names one source a capacitor")
        unknown = set(state) - set(voltages)
        if unknown:
            raise ValueError(f"unknown source {sorted(unknown)}")

    total = capacitances.sum() + parasitic
    bottom = np.array([voltages[name] for name in bottoms[0]])
    top = voltages[tops[0]]
    charge = {name: 0.0 for name in voltages}
    for state, top_source in zip(bottoms[1:], tops[1:]):
        new_bottom = np.array([voltages[name] for name in state])
        if top_source is None:
            # Floating top: its charge stays, so the top follows the bottoms through the divider.
            new_top = top + np.sum(capacitances * (new_bottom - bottom)) / total
        else:
            new_top = voltages[top_source]
        delivered = capacitances * ((new_bottom - new_top) - (bottom - top))
        for name, amount in zip(state, delivered):
            charge[name] += amount
        if top_source is not None:
            charge[top_source] += -delivered.sum() + parasitic * (new_top - top)
        bottom, top = new_bottom, new_top
    return charge


def energy(charge, voltages):
    return sum(voltages[name] * amount for name, amount in charge.items())


def conversion_energy(params, held):
    """Energy from VREF1 and VREF2 for one conversion of a DC input with nominal units and ideal decisions,
    from the track state back to it. VCM is taken from VREF1, so its charge counts there."""
    unit = params.unit_ff * 1e-15
    vref1, vref2 = params.vref1_v, params.vref2_v
    voltages = {"vref1": vref1, "vref2": vref2, "vcm": vref1, "vss": 0.0, "vin": float(held)}
    code = int(ideal_code(held, vref1))
    b6, b5, lsb_code = code >> 6 & 1, code >> 5 & 1, code & 31

    # STAGE 1: track, sample into the first trial, b5 trial, final state, track
    groups = [group for group, count in STAGE1_UNITS.items() for _ in range(count)]
    side = {0: "vss", 1: "vref1"}

    def state(msb, lsb):
        levels = {"msb": side[msb], "lsb": side[lsb], "offset": "vref1"}
        return [levels[group] for group in groups]

    track = ["vin"] * len(groups)
    bottoms = [track, state(1, 0), state(b6, 1), state(b6, b5), track]
    stage1 = drawn_charge(np.full(len(groups), unit), bottoms, ["vcm", None, None, None, "vcm"], voltages,
                          stage1_port(params))

    # STAGE 2: reset, each LSB trial with the return of a rejected unit, reset
    weights = STAGE2_UNITS + (TERMINATION,)
    members = [index for index, weight in enumerate(weights) for _ in range(weight)]
    moved = np.zeros(len(weights), dtype=bool)
    bottoms, tops = [["vref2"] * ARRAY_UNITS], ["vcm"]
    for index, weight in enumerate(STAGE2_UNITS):
        moved[index] = True
        bottoms.append(["vss" if moved[member] else "vref2" for member in members])
        tops.append(None)
        moved[index] = bool(lsb_code & weight)
    bottoms.append(["vss" if moved[member] else "vref2" for member in members])
    tops.append(None)
    bottoms.append(["vref2"] * ARRAY_UNITS)
    tops.append("vcm")
    stage2 = drawn_charge(np.full(ARRAY_UNITS, unit), bottoms, tops, voltages, stage2_port(params)[0])

    charge = {name: stage1[name] + stage2[name] for name in voltages}
    return {"vref1": vref1 * (charge["vref1"] + charge["vcm"]), "vref2": vref2 * charge["vref2"]}


def mean_conversion_energy(params, levels=256):
    """Mean over inputs spread evenly over the full scale."""
    lsb = params.lsb_v
    inputs = params.vref1_v / 4 + (np.arange(levels) + 0.5) / levels * 128 * lsb
    found = [conversion_energy(params, held) for held in inputs]
    return {name: float(np.mean([item[name] for item in found])) for name in found[0]}
