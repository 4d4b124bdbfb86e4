import argparse
import json
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from javor.spice import NUMBER

CONFIG = Path("signoff/dac.toml")
WORK = Path("build/step_check")
FINE_STEP = "1p"

# largest difference allowed between the two steps, by the unit at the end of a figure's name
TOLERANCES = {"ps": 0.5, "mv": 1.0, "v": 1e-3}

FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
TRAN = re.compile(r"(?im)^([ \t]*tran)[ \t]+(.*?)[ \t]*$")
INCLUDE = re.compile(r"""(?im)^([ \t]*\.inc\w*[ \t]+)(['"]?)([^'"\s]+)\2""")


def bench_entry(config, name):
    entries = tomllib.loads(config.read_text()).get("bench", [])
    for entry in entries:
        if entry.get("name") == name:
            return entry
    raise SystemExit(f"{config} has no bench {name}")


def fine_deck(text, folder, step=FINE_STEP):
    """The deck with its transient at the given step and maximum step, and its includes made absolute."""
    runs = TRAN.findall(text)
    if len(runs) != 1:
        raise ValueError(f"the deck has {len(runs)} tran lines, and the check needs one")

    def tran(match):
        words = match[2].split()
        if len(words) < 2:
            raise ValueError(f"'{match[0].strip()}' has no stop time")
        start = words[2] if len(words) > 2 else "0"
        return " ".join([match[1], step, words[1], start, step, *words[4:]])

    def include(match):
        path = match[3]
        if path.startswith(("/", "$")):
            return match[0]
        return f"{match[1]}{(folder / path).resolve()}"

    return INCLUDE.sub(include, TRAN.sub(tran, text))


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (str, int, float, list)):
        return json.dumps(value)
    raise ValueError(f"a bench key of type {type(value).__name__} can't be copied")


def write_config(bench, entry, deck):
    """A configuration that includes the project's and adds the bench again under its own name, on the fine deck."""
    lines = [f'include = "{CONFIG}"', "", "[[bench]]", f'name = "{bench}"', f'deck = "{deck}"']
    lines += [f"{key} = {toml_value(value)}" for key, value in entry.items() if key not in ("name", "deck")]
    path = WORK / "dac.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def parse_figures(text):
    """{name: [values in printed order]} of the lines 'name = number'; a value that is no number is nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if not match or match[3].strip() == "bytes.":
            continue
        value = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
        figures.setdefault(match[1].lower(), []).append(float(value[1]) if value else math.nan)
    return figures


def tolerance(name):
    return TOLERANCES.get(name.rsplit("_", 1)[-1])


def compare(committed, fine):
    """One row (label, committed, fine, difference, tolerance, verdict) for each value printed in either run."""
    rows = []
    for name in dict.fromkeys([*committed, *fine]):
        coarse_values, fine_values, bound = committed.get(name, []), fine.get(name, []), tolerance(name)
        count = max(len(coarse_values), len(fine_values))
        for index in range(count):
            label = name if count == 1 else f"{name} {index + 1}"
            left = coarse_values[index] if index < len(coarse_values) else None
            right = fine_values[index] if index < len(fine_values) else None
            if left is None or right is None:
                rows.append((label, left, right, None, bound, "missing"))
                continue
            difference = left - right
            if math.isnan(difference):
                verdict = "garbled"
            elif bound is None:
                verdict = "not judged"
            else:
                verdict = "ok" if abs(difference) <= bound else "over"
            rows.append((label, left, right, difference, bound, verdict))
    return rows


def passes(rows):
    return bool(rows) and all(row[5] in ("ok", "not judged") for row in rows)


def simulate(config, bench, corner, out):
    """Figures of one signoff sim run, and the CPU seconds that it and its children took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(out)],
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    folder = re.search(r"(?m)runs in (\S+)$", done.stdout)
    log = Path(folder[1]) / bench / corner / "run.log" if folder else None
    if done.returncode != 0 or log is None or not log.exists():
        print(done.stdout + done.stderr)
        raise SystemExit(f"signoff sim of {bench} at {corner} failed")
    return parse_figures(log.read_text(errors="replace")), seconds


def number(value, digits=7):
    return "" if value is None else f"{value:.{digits}g}"


def table(rows, step):
    header = ("figure", step, FINE_STEP, "difference", "tolerance", "")
    lines = [header] + [(label, number(left), number(right), number(difference, 3), "" if bound is None else f"{bound:g}", verdict)
                        for label, left, right, difference, bound, verdict in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def main():
    parser = argparse.ArgumentParser(description="Run a bench at its committed step and at a 1 ps step, and compare the figures.")
    parser.add_argument("--bench", default="retiming")
    parser.add_argument("--corners", default="tt,ss_cold", help="corners, with commas between them")
    args = parser.parse_args()

    entry = bench_entry(CONFIG, args.bench)
    deck = Path(entry["deck"])
    text = deck.read_text()
    fine_text = fine_deck(text, deck.parent.resolve())
    step = TRAN.search(text)[2].split()[0]

    WORK.mkdir(parents=True, exist_ok=True)
    fine = f"{args.bench}_{FINE_STEP}s"
    fine_path = WORK / f"{fine}.sp"
    fine_path.write_text(fine_text)
    config = write_config(fine, entry, fine_path)

    good = True
    for corner in args.corners.split(","):
        committed, committed_seconds = simulate(config, args.bench, corner, WORK / f"{args.bench}.{corner}")
        figures, fine_seconds = simulate(config, fine, corner, WORK / f"{fine}.{corner}")
        rows = compare(committed, figures)
        good = good and passes(rows)
        print(f"{args.bench} at {corner}: CPU {committed_seconds:.1f} s at the {step} step and {fine_seconds:.1f} s at {FINE_STEP}, extraction included")
        print(table(rows, step))
        print()

    print("the two steps agree" if good else "the two steps differ")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
