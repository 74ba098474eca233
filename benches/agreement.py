"""Agreement command bench: the model against the whole modulator on transistors."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mudlin import agreement, bitstream, blocks, corner
from mudlin.model import ModelError

# The transient's own limit, inside the bench's minutes
TRANSIENT_TIMEOUT_S = 1500


def main():
    try:
        high = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"agreement: SIGNOFF_VDD is missing or not a number ({error})", file=sys.stderr)
        return 1
    try:
        header, netlist, folder = blocks.signoff_environment()
        runs = corner.Corner(header, netlist, folder)

        # Start the whole modulator while the block simulations and the model run
        deck = blocks.compose(blocks.BENCHES / "agreement.sp", header, netlist)
        with ThreadPoolExecutor(1) as pool:
            print("agreement: whole modulator on transistors", flush=True)
            transient = pool.submit(blocks.run, deck, folder / "modulator", "modulator", TRANSIENT_TIMEOUT_S)

            print("agreement: block simulations and the model", flush=True)
            figures = runs.figures((agreement.CODES,))
            parameters = agreement.model_parameters(figures, runs.integrators(*agreement.CODES))
            model = agreement.run_record(parameters, folder / "model")
            band = agreement.peak_band(parameters, folder / "model_band")
            transient.result()
        transistors = agreement.transistor_record(folder / "modulator", high)
    except (blocks.BlockError, ModelError, bitstream.BitstreamError, agreement.AgreementError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # Report both records, the model's peak band and the differences
    result = agreement.compare(model, band, transistors)
    for name, record in (("transistor", transistors), ("model", model)):
        print(f"{name}_mean = {record.mean:.5f}")
        print(f"{name}_peak_x1_mv = {1000 * record.peak_x1_v:.2f}")
        print(f"{name}_peak_x2_mv = {1000 * record.peak_x2_v:.2f}")
    print(f"model_band_peak_x1_mv = {1000 * band.median[0]:.2f}")
    print(f"model_band_peak_x2_mv = {1000 * band.median[1]:.2f}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    verdict = "inside" if agreement.peaks_agree(result) else "outside"
    print(f"agreement: the transistors' peaks lie {verdict} the model's band", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
