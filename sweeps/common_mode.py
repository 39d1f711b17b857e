"""Output common mode of the offset bench's +50 mT segment: `python3 -m sweeps.common_mode`."""

import sys

import numpy as np

from alfos import benches, measure
from alfos.measure import MeasureError

LIVE_PERIODS = (12, 13)


def common_mode():
    record = benches.load("offset.txt", ["outp", "outn", "sample", "vh", "vcm2"], 70e-6)
    found = benches.samples_by_period(record, LIVE_PERIODS)
    instants = np.array([found[period][0] for period in LIVE_PERIODS])
    common = measure.sample(record["time"], (record["outp"] + record["outn"]) / 2, instants)
    vcm2 = measure.sample(record["time"], record["vcm2"], instants)
    print(f"common_mode_v = {float(np.mean(common)):.4f}")
    print(f"common_mode_error_mv = {1e3 * measure.worst(common - vcm2):.2f}")


def main():
    try:
        common_mode()
    except MeasureError as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main()
