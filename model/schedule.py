CHANNELS = 3
ARRAYS = 2
PERIOD = 3                   # clocks between samples
SPAN = 9                     # clocks a channel and its comparator spend on one sample
LATENCY = 9
SYNC = 2                     # stages of the reset synchroniser
UNITS = 5                    # stage-2 units 16, 8, 4, 2, 1

WIDTHS = {"trk": 3, "msb": 3, "lsb": 3, "hpre": 3, "pre": 2, "d2u": 5, "d2d": 5, "sel": 9, "cen": 3,
          "dout": 7, "dvalid": 1}

# Channels hold off the input with Hi selected, comparators evaluate, arrays rest, no code.
RESET = {"trk": 0, "msb": 0, "lsb": 0, "hpre": 0, "pre": 0, "d2u": 0, "d2d": 0, "sel": 0b001_001_001,
         "cen": 0b111, "dout": 0, "dvalid": 0}


def first_sample(release):
    """Edge of sample 0, where release is the first rising edge that sees RST_N high. The synchroniser's edges
    are followed by channel 0's pre-track cycle, a cycle with the sample held in the first trial, and its track
    cycle."""
    return release + SYNC + 3


def sampling_edge(release, sample):
    return first_sample(release) + PERIOD * sample


def channel_of(sample):
    return sample % CHANNELS


def array_of(sample):
    return sample % ARRAYS


def _check(release, decisions):
    if isinstance(release, bool) or not isinstance(release, int) or release < 0:
        raise ValueError(f"release edge {release!r} is not a non-negative integer")
    for edge, value in enumerate(decisions):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << CHANNELS:
            raise ValueError(f"decision {value!r} at edge {edge} is not a {CHANNELS}-bit value")


def expected(release, decisions):
    """Every output after each rising edge, given the cmp[2:0] seen at each edge (decisions[edge]).

    Edges before the release, and the synchroniser's edges after it, hold the reset values."""
    decisions = list(decisions)
    _check(release, decisions)
    edges = len(decisions)
    first = first_sample(release)
    channel = [[None] * CHANNELS for _ in range(edges)]     # (trk, hpre, msb, lsb, port 2, array), None while idle
    array = [[(0, 0)] * ARRAYS for _ in range(edges)]       # (pre, units moved)
    dout, dvalid = [0] * edges, [0] * edges

    # A bit is 1 when the comparator does not find port 1 above port 2.
    def bit(comparator, edge):
        return 0 if decisions[edge] >> comparator & 1 else 1

    sample = 0
    while sampling_edge(release, sample) < edges:
        n = sampling_edge(release, sample)
        i, j = channel_of(sample), array_of(sample)
        inside = lambda step: n + step < edges

        # CHANNEL AND PORT 2
        b6 = bit(i, n + 1) if inside(1) else None
        b5 = bit(i, n + 2) if inside(2) else None
        for step in range(SPAN):
            if not inside(step):
                break
            tracking = step == SPAN - 1
            if step == 0 or tracking:
                bottoms = (1, 0)                            # the next sample's first trial
            elif step == 1:
                bottoms = (b6, 1)
            else:
                bottoms = (b6, b5)
            port = "array" if 2 <= step <= 7 else "hi"
            channel[n + step][i] = (int(tracking), int(tracking), bottoms[0], bottoms[1], port, j)

        # STAGE-2 ARRAY
        for step in range(2, 8):
            if not inside(step):
                break
            moved = 0
            for unit in range(UNITS):                        # unit u weighs 2**u
                tried, decided = n + 7 - unit, n + 8 - unit
                if decided <= n + step:
                    moved |= bit(i, decided) << unit
                elif tried <= n + step:
                    moved |= 1 << unit
            array[n + step][j] = (int(step == 2), moved)

        # OUTPUT REGISTER
        if inside(LATENCY):
            code = 32 * (2 * b6 + b5) + sum(bit(i, n + 8 - unit) << unit for unit in range(UNITS))
            dvalid[n + LATENCY] = 1
            for edge in range(n + LATENCY, min(n + LATENCY + PERIOD, edges)):
                dout[edge] = code
        sample += 1

    rows = []
    loaded = [False] * CHANNELS         # first trial loaded since the release
    for edge in range(edges):
        if edge < release + SYNC:
            rows.append(dict(RESET))
            continue
        row = dict(RESET, dout=dout[edge], dvalid=dvalid[edge])
        row["cen"] = 0
        steps = [(edge - first - PERIOD * i) % SPAN for i in range(CHANNELS)]
        for i in range(CHANNELS):
            # Each comparator rests in the transfer cycle and in the track cycle of its channel, from the
            # first edge after reset on, whether or not its channel has taken a sample yet, and in its
            # channel's pre-track cycle.
            pre_track = channel[edge][i] is None and steps[i] == SPAN - 3
            row["cen"] |= int(steps[i] not in (2, SPAN - 1) and not pre_track) << i
            if channel[edge][i] is None:
                # Before its first sample a channel tracks in step 6 (the pre-track cycle) and in its track
                # cycle. It loads the first trial at step 6, or at step 0 if it passes that first, and holds it.
                tracking = int(steps[i] in (SPAN - 3, SPAN - 1))
                for name in ("trk", "hpre"):
                    row[name] |= tracking << i
                loaded[i] = loaded[i] or steps[i] in (0, SPAN - 3)
                row["msb"] |= int(loaded[i]) << i
                continue
            trk, hpre, msb, lsb, port, j = channel[edge][i]
            row["trk"] = row["trk"] & ~(1 << i) | trk << i
            row["hpre"] = row["hpre"] & ~(1 << i) | hpre << i
            row["msb"] |= msb << i
            row["lsb"] |= lsb << i
            paths = 0b001 if port == "hi" else 0b010 << j          # Hi, Up, Down
            row["sel"] = row["sel"] & ~(0b111 << 3 * i) | paths << 3 * i
        for j in range(ARRAYS):
            pre, moved = array[edge][j]
            row["pre"] |= pre << j
            row["d2u" if j == 0 else "d2d"] = moved
        rows.append(row)
    return rows
