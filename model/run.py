import argparse
import sys
import time

import numpy as np

from model import offsets, parameters
from model.converter import Converter
from model.spectrum import sndr_db

AMPLITUDE_DBFS = -0.1


def sndr(params, seed, points=4096, mismatch=True, noise=True):
    """SNDR near fs/3 at -0.1 dBFS, with and without the per-channel offset subtraction."""
    converter = Converter(params, seed, mismatch=mismatch, noise=noise)
    record = converter.convert_sine(points, amplitude_dbfs=AMPLITUDE_DBFS)
    measured = offsets.measure(converter)
    corrected = offsets.subtract(record.codes, record.channels, measured)
    return {"sndr_db": sndr_db(corrected, record.signal_bin), "sndr_raw_db": sndr_db(record.codes, record.signal_bin)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR of the behavioural model over mismatch draws")
    parser.add_argument("--parameters", default=str(parameters.DEFAULT))
    parser.add_argument("--seeds", type=int, default=30, help="draws, seeds 1 to N")
    parser.add_argument("--points", type=int, default=4096)
    options = parser.parse_args(arguments)
    params = parameters.load(options.parameters)

    results = []
    for seed in range(1, options.seeds + 1):
        start = time.process_time()
        figures = sndr(params, seed, options.points)
        results.append(figures)
        print(f"seed {seed}: sndr {figures['sndr_db']:.2f} dB, raw {figures['sndr_raw_db']:.2f} dB, "
              f"{time.process_time() - start:.3f} s")
    for name in ("sndr_db", "sndr_raw_db"):
        values = np.array([figures[name] for figures in results])
        print(f"{name} = {values.min():.3f}")


if __name__ == "__main__":
    sys.exit(main())
