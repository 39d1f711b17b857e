"""Plot of the chain's output samples against the field: `python3 -m alfos.plot RECORD PNG`."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from alfos import measure
from alfos.benches import CHAIN_GAIN, STROBE_THRESHOLD


def main(argv):
    if len(argv) != 3:
        measure.fail("usage: python3 -m alfos.plot RECORD PNG")
    try:
        record = measure.load_record(argv[1], ["time", "outp", "outn", "sample", "vh", "field"])
        instants, values = measure.sample_output(record, STROBE_THRESHOLD)
    except measure.MeasureError as error:
        measure.fail(str(error))
    field = measure.sample(record["time"], record["field"], instants)
    ideal = CHAIN_GAIN * measure.sample(record["time"], record["vh"], instants)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    left.plot(1e3 * field, 1e3 * values, "o", label="output sample")
    left.plot(1e3 * field, 1e3 * ideal, "+", label="100 x V_H")
    left.set_xlabel("field (mT)")
    left.set_ylabel("differential output (mV)")
    left.legend(fontsize=8)
    left.grid(True)
    right.plot(1e6 * instants, 1e3 * (values - ideal), "o-")
    right.set_xlabel("sample time (us)")
    right.set_ylabel("error against 100 x V_H (mV)")
    right.grid(True)
    figure.suptitle("ALFOS chain, extracted CDS stage, tt, plate offset +4.36 mV", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"wrote {argv[2]} with {len(values)} samples")


if __name__ == "__main__":
    main(sys.argv)
