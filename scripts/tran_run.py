#!/usr/bin/env python3
"""tran, tran_reset and enable: a whole-circuit deck with the modulator through d_cosim, as signoff's command bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import enable_measure  # noqa: E402
import spice_retry  # noqa: E402
import tran_measure  # noqa: E402
from spice_retry import BenchFault  # noqa: E402

# Each deck's measurement and its arguments
BENCHES = {"tran": (tran_measure.main, []), "tran_reset": (tran_measure.main, ["--reset-held"]),
           "enable": (enable_measure.main, [])}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise BenchFault(f"takes one of {', '.join(BENCHES)}, not {' '.join(argv) or 'nothing'}")
    name = argv[0]
    root = Path.cwd()
    here = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    body = spice_retry.deck_body(root, f"benches/{name}.sp")
    data = here / f"{name}.dat"

    def run(attempt, step):
        data.unlink(missing_ok=True)
        path = here / f"{name}_{attempt}.sp"
        path.write_text(spice_retry.deck(f"{name} at {os.environ.get('SIGNOFF_CORNER', '')}, attempt {attempt}",
                                         header, os.environ["SIGNOFF_NETLIST"], body, step))
        return spice_retry.ngspice(path, here / f"{name}_{attempt}.log")

    attempt, step = spice_retry.attempts(run, name=name)
    print(f"{name}_attempts = {attempt}")
    print(f"max_step_ns = {spice_retry.step_ns(step):.6g}")
    sys.stdout.flush()
    measure, arguments = BENCHES[name]
    return measure(arguments + ["--data", str(data)])


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchFault, KeyError, OSError) as error:
        print(f"tran_run: {error}", file=sys.stderr)
        sys.exit(1)
