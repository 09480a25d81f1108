import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from kabringsizer import refine  # noqa: E402

# Two sizes and a margin that peaks inside their bounds, so that a trial costs no simulation.
VARIABLES = [refine.Variable("p_ring_sense_w", "ring.sense", ("w",), "fet", ("nfet_01v8",), 2.0, 1.0, 4.0),
             refine.Variable("p_ring_sense_l", "ring.sense", ("l",), "fet", ("nfet_01v8",), 1.0, 0.5, 2.0)]
GRID = 0.005


def main():
    url, budget, log = sys.argv[1], int(sys.argv[2]), Path(sys.argv[3])
    die_at = int(os.environ.get("WORKER_DIES_AT", "0"))
    count = 0

    def evaluate(values):
        nonlocal count
        count += 1
        if count == die_at:
            os._exit(9)
        with open(log, "a") as handle:
            handle.write(f"{values['p_ring_sense_w']:.3f} {values['p_ring_sense_l']:.3f}\n")
        margin = 1 - (values["p_ring_sense_w"] - 3.1) ** 2 - (values["p_ring_sense_l"] - 0.8) ** 2
        return margin, {"worst_row": "stand_in"}

    study = refine.open_study(url, "stand_in", "tpe", 7, log.parent)
    refine.work(study, VARIABLES, GRID, evaluate, budget, say=lambda line: None)


if __name__ == "__main__":
    main()
