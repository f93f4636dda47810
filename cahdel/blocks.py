import sys

from cahdel import measure, model
from cahdel.spice import ROOT, Corner, SimulationError, figures, prepare, run
from cahdel.tables import line_tables

PERIODS_PS = {"500": 2000.0, "800": 1250.0}
DRIFT_PS = 100.0


def block_figures(corner):
    found = {}
    for deck in sorted((ROOT / "benches" / "blocks").glob("*.sp")):
        text, _ = run(prepare(deck, corner))
        printed = figures(text)
        if not printed:
            raise SimulationError(f"{deck.name} printed no figure")
        repeated = set(printed) & set(found)
        if repeated:
            raise SimulationError(f"{deck.name} repeats " + ", ".join(sorted(repeated)))
        found.update(printed)
    return found


def main():
    corner = Corner()
    found = block_figures(corner)
    tables, summary = line_tables(corner)
    found.update(summary)

    # MODEL
    # The start phase is swept over the whole period, so d0 drops out of cold lock and relock.
    cold = {name: model.cold_lock_cycles(tables, period) for name, period in PERIODS_PS.items()}
    relock = {name: model.relock_cycles(tables, period, DRIFT_PS) for name, period in PERIODS_PS.items()}
    for name in PERIODS_PS:
        found[f"cold_lock_{name}_cycles"] = cold[name]
        found[f"relock_{name}_cycles"] = relock[name]
    found["cold_lock_cycles"] = max(cold.values())
    found["relock_cycles"] = max(relock.values())
    measure.print_figures(found)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, model.ModelError, model.LockError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
