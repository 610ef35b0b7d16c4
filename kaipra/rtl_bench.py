"""Logic bench: kp_logic in Icarus under cocotb, with the link model in the loop (python3 -m kaipra.rtl_bench)."""

import argparse
import json
import os
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = RTL / "bench"
TYPICAL = ROOT / "tests" / "cases" / "model_typical.json"

CASES = [
    "reset_unknown_outputs",
    "register_reset_values",
    "register_access",
    "deserialiser_order",
    "checker_counts_errors",
    "checker_saturates",
    "odd_bank_late",
    "training_typical",
    "training_dwell_12",
    "training_narrowing_eye",
    "training_low_trims_fail",
    "training_settle_penalty",
    "training_centre_outside",
    "training_no_eye",
    "training_no_lock",
    "training_time_out",
    "training_start_settle",
    "training_restart_after_time_out",
    "training_twice",
]

MODEL_CASE = "model_training"
MODEL_FIGURES = ["train_done", "train_fail_cause", "trained_code", "trained_trim_even", "trained_trim_odd",
                 "top_trim_even", "top_trim_odd", "train_cycles", "train_ui"]


class BenchError(Exception):
    pass


class BenchFailure(Exception):
    """The simulation ran, but its figures must not be used."""

    def __init__(self, lines, reason):
        super().__init__(reason)
        self.lines = lines


def read_results(path):
    """{case: passed} from cocotb's xUnit results file; a skipped case has not passed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}: the simulation did not run to its end")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is unreadable: {error}") from None
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"results file {path} holds a case without a name")
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        results[name] = results.get(name, True) and not failed
    return results


def summary(results, cases):
    """Lines naming each case with pass or miss, then the counts; a case that never ran is an error."""
    missing = [case for case in cases if case not in results]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}: the simulation stopped early")
    lines = [f"{case}: {'pass' if results[case] else 'miss'}" for case in cases]
    failures = sum(not results[case] for case in cases)
    return lines + [f"failures = {failures}", f"cases = {len(cases)}"]


def simulate(folder, cases, environment):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (pip install -r requirements.txt)") from None

    # The simulator inherits sys.path as its PYTHONPATH.
    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel="kp_logic", build_dir=folder / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    except Exception as error:
        raise BenchError(f"Icarus build failed ({error}); see {folder / 'build.log'}") from None
    runner.test(test_module="test_kp_logic", hdl_toplevel="kp_logic", testcase=cases, build_dir=folder / "sim_build",
                test_dir=folder, results_xml=str(results), seed=1, log_file=folder / "simulation.log",
                extra_env={"KAIPRA_OUTPUT": str(folder), "KAIPRA_CASES": str(ROOT / "tests" / "cases"),
                           **environment})
    return read_results(results)


def run_cases(folder, typical):
    if not typical.is_file():
        raise BenchError(f"the typical-corner table {typical} is missing; the model bench writes it at tt")
    from model.link import read_table
    read_table(typical)

    (folder / "reset.json").unlink(missing_ok=True)
    results = simulate(folder, CASES, {"KAIPRA_TYPICAL": str(typical.resolve())})
    lines = summary(results, CASES)
    reset = folder / "reset.json"
    if not reset.is_file():
        raise BenchError("the reset case wrote no count of unknown outputs")
    unknown = json.loads(reset.read_text())["unknown_outputs"]
    return lines + [f"unknown_outputs = {unknown}"]


def count_disagreement(train_cycles, train_ui):
    """Why TRAIN_CYCLES and the bench's own count in UI disagree, or an empty string.

    start is registered, so TRAIN_CYCLES counts from the cycle after the write that the bench counts from.
    """
    if (train_cycles + 1) * 8 == train_ui:
        return ""
    return (f"TRAIN_CYCLES ({train_cycles}) disagrees with the bench's count ({train_ui / 8:g} cycles, which must be "
            f"one more)")


def run_model_training(folder, table, trace):
    from model.link import read_table
    read_table(table)

    figures_file = folder / f"{MODEL_CASE}.json"
    figures_file.unlink(missing_ok=True)
    environment = {"KAIPRA_TABLE": str(Path(table).resolve())}
    if trace:
        environment["KAIPRA_TRACE"] = str(Path(trace).resolve())
    results = simulate(folder, [MODEL_CASE], environment)
    if MODEL_CASE not in results or not figures_file.is_file():
        raise BenchError("training on the table did not finish")
    figures = json.loads(figures_file.read_text())
    lines = [f"{name} = {figures[name]}" for name in MODEL_FIGURES]
    disagreement = count_disagreement(figures["train_cycles"], figures["train_ui"])
    if disagreement:
        raise BenchFailure(lines, disagreement)
    if not results[MODEL_CASE]:
        raise BenchFailure(lines, f"training disagrees with the errors that the model injected; "
                                  f"see {folder / 'simulation.log'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, help="error-rate table for --case training")
    parser.add_argument("--case", choices=["training"], help="run only training on --table with default registers")
    parser.add_argument("--folder", type=Path, help="work folder (default $SIGNOFF_DIR, else build/rtl_bench)")
    parser.add_argument("--trace", type=Path, help="CSV of codes and state at each change, with --case training")
    parser.add_argument("--typical", type=Path, default=TYPICAL, help="typical-corner table for training_typical")
    args = parser.parse_args(argv)
    if (args.case is None) != (args.table is None):
        parser.error("--case training and --table go together")
    if args.trace and args.case is None:
        parser.error("--trace needs --case training")

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl_bench")
    folder = folder.resolve()
    try:
        if args.case:
            lines = run_model_training(folder, args.table, args.trace)
        else:
            lines = run_cases(folder, args.typical)
    except BenchFailure as failure:
        print("\n".join(failure.lines))
        print(f"rtl bench: {failure}", file=sys.stderr)
        return 1
    except (BenchError, ValueError) as error:
        print(f"rtl bench: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
