"""Ring oscillator bench: the code sweep on the ring alone, then the proportional path, the current and the clock
spacing with the slice's phase loads, at the code nearest 1 GHz that the sweep found."""

import math
import re
import subprocess
import sys
from pathlib import Path

from .decks import ROOT, environment

CODE_DECK = ROOT / "benches" / "clocking.sp"
LOADED_DECK = ROOT / "benches" / "clocking_loaded.sp"

# The slice's loads move the ring by 10 ppm or less at the code nearest 1 GHz at a 5 ps step. Below 1,000 ppm,
# about a thirtieth of a coarse step, the rows taken on the ring alone (frequency range, steps, monotonic) hold
# for the loaded ring.
LOAD_SHIFT_PPM = 1000
# Edge measures that find nothing when a clock trim passes no edge; the deck then leaves the spacing out
MAY_FAIL = ("t_even", "t_edge_even", "t_odd", "t_edge_odd", "t_next")

CODE_FIGURES = ("f_min_ghz", "f_max_ghz", "fine_step_ppm", "monotonic", "coarse_step_ratio", "coarse_code",
                "fine_code", "code_frequency_ghz", "vring_v")
LOADED_FIGURES = ("loaded_frequency_ghz", "proportional_ppm", "current_ma", "swing_v", "loaded_vring_v")
OPTIONAL_FIGURES = ("spacing_error_ps",)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\b")


def figures(log, required, optional=()):
    """The `name = number` lines of a deck's log that the bench reads; each required once, each a number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in (*required, *optional):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} is printed as '{text}', not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is printed as {text}")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in required if name not in found]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    return found


def failures(log, may_fail=()):
    """ngspice's error lines, less the failed measures that the deck expects and handles."""
    problems = []
    for line in log.splitlines():
        text = line.strip()
        if not text.lower().startswith(("error", "fatal")) and "timestep too small" not in text.lower():
            continue
        match = MEASURE_ERROR.match(text)
        if match and match.group(1) in may_fail:
            continue
        problems.append(text)
    return problems


def load_shift_ppm(bare_ghz, loaded_ghz):
    """How far the slice's loads move the ring, against its frequency without them."""
    if bare_ghz <= 0 or loaded_ghz <= 0:
        raise ValueError(f"frequencies {bare_ghz} GHz and {loaded_ghz} GHz are not both positive")
    return (loaded_ghz - bare_ghz) / bare_ghz * 1e6


def compose(deck, header, netlist, parameters=None):
    """The deck's title line, then the corner's models, the cells and any parameters, then the rest of the deck."""
    title, body = deck.split("\n", 1)
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()))
    return "\n".join(lines) + "\n" + body


def run(folder, name, text):
    """One deck in its own file; the whole log, after ngspice ends with no error that the deck does not expect."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = failures(log, MAY_FAIL)
    if done.returncode or problems:
        detail = problems[0] if problems else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {name}: {detail}; see {folder / name}.log")
    return log


def main():
    header, netlist, folder, _ = environment()
    try:
        code_log = run(folder, "codes", compose(CODE_DECK.read_text(), header, netlist))
        code = figures(code_log, CODE_FIGURES)
        parameters = {"coarse": code["coarse_code"], "fine": code["fine_code"], "vring_start": code["vring_v"]}
        loaded_log = run(folder, "loaded", compose(LOADED_DECK.read_text(), header, netlist, parameters))
        loaded = figures(loaded_log, LOADED_FIGURES, OPTIONAL_FIGURES)
        shift = load_shift_ppm(code["code_frequency_ghz"], loaded["loaded_frequency_ghz"])
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"clocking: {problem}")

    for line in (code_log + loaded_log).splitlines():
        if line.startswith(("coarse ", "code nearest", "loaded ring", "bw_code ", "clocking:")):
            print(line)
    for name, value in {**code, **loaded}.items():
        print(f"{name} = {value:.6g}")
    print(f"load_shift_ppm = {shift:.1f}")
    if "spacing_error_ps" not in loaded:
        print("clocking: the clock spacing was not measured at both bw_codes, so spacing_error_ps is not printed")
    if abs(shift) > LOAD_SHIFT_PPM:
        sys.exit(f"clocking: the slice's loads move the ring {shift:.0f} ppm at the code nearest 1 GHz, more than "
                 f"{LOAD_SHIFT_PPM} ppm, so the code sweep on the ring alone does not stand for it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
