#!/usr/bin/env python3
"""Model SNDR and settling loss on block parameters of this corner."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import DAC_LIN, describe, measure_parameters  # noqa: E402
from model.converter import (CONVERSIONS, CYCLES, LEVEL_DBFS, RATE, convert, phi_built, phi_nominal,  # noqa: E402
                             phi_rounded, sine_input)
from model.linearity import MeasurementError, package_weights  # noqa: E402
from model.measure import RecordError, coherent_sndr_db  # noqa: E402

SEED = 2039
# Decision 2 sees half of decision 1's 81-unit redundancy as settling error.
SETTLING_ERROR_UNITS = 40.5
# No comparator is trimmed, so the record carries an offset at the offset row's 6 mV sigma.
OFFSET = 6e-3


def sine_record(parameters, decision_error=None):
    """Codes of the coherent sine, the same noise draws for every call."""
    volts, slope = sine_input(parameters.vref)
    return convert(volts, parameters, slope=slope, rng=np.random.default_rng(SEED), decision_error=decision_error)


def main():
    folder, header, netlist, _ = DAC_LIN.environment()
    weights, _ = package_weights()
    started = time.monotonic()

    # block parameters at this corner
    parameters = measure_parameters(folder, header, netlist)
    parameters.comparator_offset = OFFSET
    print(f"block simulations took {time.monotonic() - started:.1f} s")
    for line in describe(parameters, weights):
        print(line)

    # weights
    print(f"phi_nominal = {phi_nominal():.4f}")
    print(f"phi_rounded = {phi_rounded():.4f}")
    print(f"phi_built = {phi_built(weights):.4f}")

    # sine record, then the same with the first step's settling error
    print(f"model record: {CONVERSIONS} conversions, {CYCLES} cycles at {CYCLES * RATE / CONVERSIONS:.1f} Hz, "
          f"{LEVEL_DBFS} dBFS, seed {SEED}")
    codes = sine_record(parameters)
    settled = coherent_sndr_db(codes, CONVERSIONS, CYCLES)
    (folder / "model_codes.csv").write_text("".join(f"{code}\n" for code in codes))
    slowed = coherent_sndr_db(sine_record(parameters, {2: SETTLING_ERROR_UNITS}), CONVERSIONS, CYCLES)
    print("the figures below come from the model, on block parameters simulated at this corner")
    print(f"sndr_db = {settled:.3f}")
    print(f"sndr_settling_error_db = {slowed:.3f}")
    print(f"settling_loss_db = {settled - slowed:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, RecordError, RuntimeError, OSError) as error:
        sys.exit(f"model: {error}")
