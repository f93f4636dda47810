import math
import sys

import numpy as np

from cahdel import measure, model
from cahdel.spice import ROOT, Corner, SimulationError, figures, prepare, run
from cahdel.tables import line_tables

PERIODS_PS = {"500": 2000.0, "800": 1250.0}
DRIFT_PS = 100.0
BANDS_MHZ = tuple((float(low), float(low + 25)) for low in range(500, 800, 25))

# The README's MIN_COARSE by band, the value software writes with the frequency
MIN_COARSE_BANDS = ((500, 525, 0), (525, 550, 5), (550, 600, 4), (600, 625, 3), (625, 675, 2),
                    (675, 725, 4), (725, 775, 3), (775, 800, 2))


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


# MIN_COARSE

def min_coarse(slow, fast, low_mhz, high_mhz):
    """MIN_COARSE for a frequency band, from the line's tables at the slow and fast ends of the
    supply and temperature range of one process.

    A lock at N periods stays above code 0 at the slow end only if N T >= D_slow(0, 0), so the
    sweep must pass over every transition of fewer periods. Such a transition sits highest at
    the fast end, at the first code whose delay at fine 8 reaches (N - 1) T.
    """
    return _band_code(slow.delay(0, 0), _reach(fast), low_mhz, high_mhz)


def min_coarse_ends(ends, low_mhz, high_mhz):
    """MIN_COARSE for a band from the tables at every end of the ranges of one process.

    The slowest code-0 delay and, code by code, the fastest delay at fine 8 are taken, so the
    slow and fast ends need not be the same end at every code. Tables that are bilinear between
    the ends reach both extremes at an end.
    """
    if not ends:
        raise model.ModelError("no end tables")
    forward = max(tables.delay(0, 0) for tables in ends)
    reach = np.min([_reach(tables) for tables in ends], axis=0)
    return _band_code(forward, reach, low_mhz, high_mhz)


def _reach(tables):
    return tables.d0_ps + tables.coarse_ps + tables.fine_ps[model.FINE_RESET]


def _band_code(forward, reach, low_mhz, high_mhz):
    if not 0 < low_mhz <= high_mhz:
        raise model.ModelError(f"band {low_mhz:g} to {high_mhz:g} MHz")
    shortest, longest = 1e6 / high_mhz, 1e6 / low_mhz

    def passed_over(target_ps):
        short = int(np.count_nonzero(reach < target_ps))
        return short + 1 if short else 0

    # Inside the band the code is highest at its longest period or just short of a period
    # that divides the slow end's forward delay, where one more period becomes necessary.
    worst = max(passed_over((math.ceil(forward / period) - 1) * period) for period in (shortest, longest))
    if any(shortest < forward / count <= longest for count in range(1, math.ceil(forward / shortest) + 1)):
        worst = max(worst, passed_over(forward))
    if worst > model.COARSE_MAX:
        raise model.ModelError(f"no code leaves room for the drift at {low_mhz:g} to {high_mhz:g} MHz")
    return worst


def written_min_coarse(mhz):
    """MIN_COARSE from the README's band table; a band's upper edge belongs to the band below."""
    for low, high, code in MIN_COARSE_BANDS:
        if low <= mhz <= high:
            return code
    raise model.ModelError(f"{mhz:g} MHz is outside 500 to 800 MHz")


def min_coarse_bands(ends, bands=BANDS_MHZ):
    """MIN_COARSE by band for every process at once, as (low, high, code) with equal neighbours
    merged. ends holds the end tables of each process."""
    merged = []
    for low, high in bands:
        code = max(min_coarse_ends(tables, low, high) for tables in ends)
        if merged and merged[-1][2] == code and merged[-1][1] == low:
            merged[-1] = (merged[-1][0], high, code)
        else:
            merged.append((low, high, code))
    return merged


def main():
    corner = Corner()
    found = block_figures(corner)
    tables, summary = line_tables(corner)
    found.update(summary)

    # MODEL
    # The start phase is swept over the whole period, so d0 drops out of cold lock and relock.
    settings = {name: model.Settings(min_coarse=written_min_coarse(1e6 / period))
                for name, period in PERIODS_PS.items()}
    cold = {name: model.cold_lock_cycles(tables, period, settings=settings[name])
            for name, period in PERIODS_PS.items()}
    relock = {name: model.relock_cycles(tables, period, DRIFT_PS, settings=settings[name])
              for name, period in PERIODS_PS.items()}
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
