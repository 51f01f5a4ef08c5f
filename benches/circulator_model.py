#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.ring import COLUMNS, centre_runs  # noqa: E402
from measure.runs import MeasureError, split  # noqa: E402
from model import parameters  # noqa: E402
from model.records import MODEL, simulate  # noqa: E402

PHASES = ("000", "120", "240", "180")


def run_transistors(folder):
    # ring_tx's centre runs alone
    title, *body = parameters.inline(ROOT / "benches/ring_tx.sp")
    switch = ".param atx=0.4472 edges=1"
    if switch not in body:
        raise SystemExit(f"model: '{switch}' not found in benches/ring_tx.sp")
    body[body.index(switch)] = switch.replace("edges=1", "edges=0")
    parameters.simulate(folder, [title, *body], "ring_centre")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not MODEL.is_file():
        raise SystemExit(f"model: {MODEL.relative_to(ROOT)} is not built; run make model")
    params = folder / "model.params"

    # block runs, the model at four carrier phases, and the transistors' centre runs beside them
    try:
        with ThreadPoolExecutor(2) as pool:
            transistors = pool.submit(run_transistors, folder)
            found = parameters.measure(folder)
            parameters.write(params, found)
            for phase in PHASES:
                simulate(folder, params, f"model_c{phase}.dat", theta=int(phase))
            transistors.result()
    except parameters.ParameterError as error:
        raise SystemExit(f"model: {error}")

    try:
        split(folder, "tx", COLUMNS)
        _, model = centre_runs(folder, "model", "ant", "rx")
        _, circuit = centre_runs(folder, "tx", "ant", "rx")
    except MeasureError as error:
        raise SystemExit(f"model: {error}")

    gates = found["gates"]
    duty = {gate: 100 * ((values[1] - values[0]) % parameters.TM) / parameters.TM for gate, values in gates.items()}
    figures = {
        "il_error_db": abs(model["loss"] - circuit["loss"]),
        "model_loss_db": model["loss"],
        "transistor_loss_db": circuit["loss"],
        "model_iso_db": model["isolation"],
        "transistor_iso_db": circuit["isolation"],
        "iso_error_db": abs(model["isolation"] - circuit["isolation"]),
        "switch_on_ohm": found["on_ohm"],
        "duty_i_pct": duty["gi"],
        "duty_q_pct": duty["gq"],
        "iq_spacing_ps": 1e12 * ((gates["gq"][0] - gates["gi"][0]) % parameters.TM),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
