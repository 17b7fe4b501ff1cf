"""Bisection of many thresholds at once, each from a bracket whose ends must decide opposite ways."""


class BracketError(ValueError):
    pass


class Search:
    """Finds the input at which a decision turns from False (below) to True (above)."""

    def __init__(self, name, low, high, resolution, decide=bool):
        if not low < high or resolution <= 0:
            raise ValueError(f"{name}: a bracket needs low < high and a positive resolution")
        self.name, self.low, self.high, self.resolution = name, float(low), float(high), float(resolution)
        self.decide = decide    # turns what the simulation returns for one input into above (True) or below
        self.checked = False

    def probes(self):
        """Inputs to try in the next run: both ends first, then the middle."""
        return [self.low, self.high] if not self.checked else [self.middle]

    @property
    def middle(self):
        return (self.low + self.high) / 2

    @property
    def done(self):
        return self.checked and self.high - self.low <= self.resolution

    def update(self, observations):
        decisions = [self.decide(observation) for observation in observations]
        if not self.checked:
            at_low, at_high = decisions
            if at_low or not at_high:
                raise BracketError(f"{self.name}: the bracket {self.low:.6g} to {self.high:.6g} does not straddle the "
                                   f"threshold (decisions {bool(at_low)} and {bool(at_high)})")
            self.checked = True
        elif decisions[0]:
            self.high = self.middle
        else:
            self.low = self.middle

    @property
    def threshold(self):
        if not self.done:
            raise ValueError(f"{self.name}: the search has not finished")
        return self.middle


def run_all(searches, simulate):
    """Advance every search in each call of simulate, which maps a list of inputs to a list of observations.

    Inputs go probe by probe: the first probe of every search, then the second. A bench that assigns inputs to
    channels in rotation therefore keeps each search on one channel when the count of searches is a multiple of
    the rotation."""
    while not all(search.done for search in searches):
        active = [search for search in searches if not search.done]
        rounds = max(len(search.probes()) for search in active)
        if any(len(search.probes()) != rounds for search in active):
            raise ValueError("searches at different stages can't share a run")
        inputs = [search.probes()[probe] for probe in range(rounds) for search in active]
        observations = list(simulate(inputs))
        if len(observations) != len(inputs):
            raise ValueError(f"the simulation gave {len(observations)} results for {len(inputs)} inputs")
        for index, search in enumerate(active):
            search.update(observations[index::len(active)])
    return {search.name: search.threshold for search in searches}
