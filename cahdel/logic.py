import json
import os
import sys
from pathlib import Path

from cahdel import measure
from cahdel.spice import ROOT

TESTS = 2                      # reset_outputs and cases in tests/logic_bench.py
REQUIRED = ("failures", "reset_unknown_bits")


class LogicError(RuntimeError):
    pass


def run(folder):
    from cocotb_tools.runner import get_results, get_runner

    build = folder / "logic_build"
    figures_file = build / "figures.json"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "dll_ctrl.sv"], hdl_toplevel="dll_ctrl", build_dir=build,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    if figures_file.exists():
        figures_file.unlink()

    # The runner hands the simulator this process's sys.path as PYTHONPATH, whatever extra_env holds.
    for folder_on_path in (ROOT / "tests", ROOT):
        if str(folder_on_path) not in sys.path:
            sys.path.insert(0, str(folder_on_path))
    results = runner.test(hdl_toplevel="dll_ctrl", test_module="logic_bench", build_dir=build, test_dir=build,
                          extra_env={"LOGIC_FIGURES": str(figures_file)}, log_file=build / "simulation.log",
                          seed=1)

    # A test that raised is a crash of the bench, never a count of failed cases.
    total, failed = get_results(results)
    if total != TESTS or failed:
        raise LogicError(f"{failed} of {total} cocotb tests crashed, {TESTS} expected (see {build / 'simulation.log'})")
    if not figures_file.is_file():
        raise LogicError(f"the bench wrote no {figures_file.name}")
    found = json.loads(figures_file.read_text())
    missing = [name for name in REQUIRED if name not in found["figures"]]
    if missing:
        raise LogicError("the bench gave no " + ", ".join(missing))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    found = run(folder)
    for name, problems in sorted(found["problems"].items()):
        for problem in problems:
            print(f"logic: {name}: {problem}", file=sys.stderr)
    figures = found["figures"]
    ordered = {name: figures[name] for name in REQUIRED}
    ordered.update((name, value) for name, value in figures.items() if name not in ordered)
    measure.print_figures(ordered)


if __name__ == "__main__":
    try:
        main()
    except (LogicError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
