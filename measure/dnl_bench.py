"""DNL of codes 63 and 64 on every channel and array pair, from bisected transition levels of the whole circuit."""

import os
import sys

from measure import dnl, search, staircase

PAIRS = 6            # sample k runs on channel k mod 3 and array k mod 2
TRANSITIONS = (63, 64, 65)   # first code above each transition
RESOLUTION_LSB = 0.05
BRACKET_LSB = 3.0      # holds the first use of each array at ff, which sits about 2 LSB high


def transition_level(code, vref1):
    return vref1 / 4 + code * vref1 / 128


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd, vref1 = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF1"])
    lsb = vref1 / 128
    searches = [search.Search(f"t{code}_pair{pair}", transition_level(code, vref1) - BRACKET_LSB * lsb,
                              transition_level(code, vref1) + BRACKET_LSB * lsb, RESOLUTION_LSB * lsb,
                              decide=lambda found, code=code: found >= code)
                for code in TRANSITIONS for pair in range(PAIRS)]
    runs = []

    def simulate(levels):
        runs.append(staircase.run(levels, folder, f"step{len(runs)}", vdd))
        return runs[-1]

    found = search.run_all(searches, simulate)

    for pair in range(PAIRS):
        levels = [found[f"t{code}_pair{pair}"] for code in TRANSITIONS]
        channel, array = pair % 3, pair % 2
        print(f"pair {pair} (channel {channel}, {'Down' if array else 'Up'}): transitions "
              + " ".join(f"{level * 1e3:.3f}" for level in levels) + " mV")
        print(f"dnl63_lsb = {dnl.code_width_dnl(levels[0], levels[1], lsb):.4f}")
        print(f"dnl64_lsb = {dnl.code_width_dnl(levels[1], levels[2], lsb):.4f}")
    print(f"staircase runs: {len(runs)}")


if __name__ == "__main__":
    sys.exit(main())
