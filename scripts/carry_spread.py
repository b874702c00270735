"""Trim step spread over mismatch"""

import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("step_pct", "low_pct", "high_pct")
SAMPLE = re.compile(r"_sample_(\d+)$")
LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def read_sample(log):
    """step_pct, low_pct and high_pct printed in one run's log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if not np.isfinite(value):
                raise ValueError(f"{log}: '{line.strip()}' is no number")
            values[match.group(1)] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return [values[name] for name in FIGURES]


def read_runs(folder, expected):
    """Figures of each mismatch sample under a bench's run folder, in sample order."""
    runs = sorted((int(SAMPLE.search(path.name).group(1)), path)
                  for path in Path(folder).iterdir() if path.is_dir() and SAMPLE.search(path.name))
    numbers = [number for number, _ in runs]
    if numbers != list(range(1, expected + 1)):
        raise ValueError(f"{folder}: samples {numbers}, expected 1 to {expected}")
    return np.array([read_sample(path / "run.log") for _, path in runs])


def summary(table, limit=1.0):
    """Spread of the largest step and of the range ends, and the share of parts over the step limit."""
    step, low, high = table.T
    return {
        "samples": len(table),
        "step_mean": step.mean(), "step_sigma": step.std(ddof=1), "step_max": step.max(),
        "step_over": int((step > limit).sum()),
        "low_worst": low.max(), "high_worst": high.min(),
        "range_min": (high - low).min(),
    }


def main(arguments):
    if len(arguments) != 3:
        print("usage: carry_spread.py RUNS_FOLDER SAMPLES NAME", file=sys.stderr)
        return 2
    folder, expected, name = arguments[0], int(arguments[1]), arguments[2]
    try:
        table = read_runs(folder, expected)
    except (OSError, ValueError) as error:
        print(f"carry spread failed: {error}", file=sys.stderr)
        return 1

    # One line a sample, then the spread
    for number, (step, low, high) in enumerate(table, 1):
        print(f"{name} sample {number}: largest step {step:.3f}%, code 0 {low:+.2f}%, code 31 {high:+.2f}%")
    result = summary(table)
    print(f"{name}: {result['samples']} samples, largest step {result['step_mean']:.3f}% mean, "
          f"{result['step_sigma']:.3f}% sigma, {result['step_max']:.3f}% at most, over 1% in {result['step_over']}; "
          f"code 0 at most {result['low_worst']:+.2f}%, code 31 at least {result['high_worst']:+.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
