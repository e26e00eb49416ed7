"""Calibrated drop over the sensor range and mismatch draws, in the model: make model-sweep

    python model/sweep.py [--samples N] [--corners tt,ss_cold,ff_hot] [--step OHM] [--png doc/model_sweep.png]
    python model/sweep.py --replot [--png doc/model_sweep.png]

At each corner the model bench runs once for the nominal parameters, and the model_law and offset benches
run N mismatch samples each. Draw k takes the leg steps of DAC sample k and the decision offset of offset
sample k, and the model calibrates every sensor from 1 to 3 kOhm in STEP ohm. The release step and noise
floor are those of the nearer of the model bench's two sensors. Results go to build/model_sweep/, with
every failed run and every drop past 20 mV listed, and the exit code is 1 if there was any.
"""

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench  # noqa: E402
import model_measure as measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
OUT = ROOT / "build/model_sweep"
CONFIG = "signoff/sevlume.toml"
LIMIT_MV = 20.0
SPLIT_OHM = 2000
PARAMETER_LINE = re.compile(r"^\s*\.(\w+)\(([^)]*)\)")
LEG_FIGURES = [("FIXED_A", "fixed_ua"), ("HALF_A", "half_ua")] + [(f"STEP{bit}_A", f"step{bit}_ua")
                                                                  for bit in range(8)]


def read_parameters(text):
    """The model's parameters from a model_params.svh that the model bench wrote"""
    parameters = {}
    for line in text.splitlines():
        match = PARAMETER_LINE.match(line)
        if match:
            try:
                parameters[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise measure.MeasureError(f"model parameters: unreadable line {line.strip()!r}") from error
    missing = [name for name, _, _ in model_bench.PARAMETERS if name not in parameters]
    if missing:
        raise measure.MeasureError(f"model parameters: no {', '.join(missing)}")
    return parameters


def law_draw(figures):
    """Leg steps in A from one model_law sample"""
    return {name: measure.need(figures, figure, "model_law") * 1e-6 for name, figure in LEG_FIGURES}


def drop_errors(results, vcal=1.0):
    """Signed drop error in mV by sensor, from the model's results"""
    return {rsens: (result["vr"] - vcal) * 1e3 for rsens, result in results.items()}


def worst_drop(errors):
    """Largest |drop error| and where: errors maps (draw, rsens) to mV"""
    if not errors:
        raise measure.MeasureError("sweep: no calibration ran")
    where = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[where]), where


def failures(errors, limit_mv=LIMIT_MV):
    """Every (draw, rsens) whose |drop error| is past the limit, worst first"""
    return sorted((key for key, value in errors.items() if abs(value) > limit_mv),
                  key=lambda key: -abs(errors[key]))


def signoff(*arguments):
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, *arguments]
    print("+", " ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def sample_figures(folder, bench, corner, samples, log):
    """Figures of each sample run by number; a run without its log is left out and reported"""
    figures, missing = {}, []
    for sample in range(1, samples + 1):
        path = folder / "spec" / bench / f"{corner}_sample_{sample}" / log
        if path.is_file():
            figures[sample] = measure.read_figures(path.read_text(errors="replace"))
        else:
            missing.append(sample)
    return figures, missing


def sweep_corner(corner, samples, sensors, seed):
    """Drop errors by (draw, rsens) and the list of what failed to run, at one corner"""
    folder = OUT / corner
    problems = []

    # nominal parameters of the two sensors the model bench runs
    if signoff("model", "--corner", corner, "--out", str(folder / "model")) != 0:
        problems.append("model bench failed")
    nominal = {}
    for rsens in model_bench.SENSORS:
        path = folder / "model/spec/model" / corner / f"model_{rsens}/model_params.svh"
        try:
            nominal[rsens] = read_parameters(path.read_text())
        except (OSError, measure.MeasureError) as error:
            problems.append(f"nominal parameters at {rsens} Ohm: {error}")
    if len(nominal) != len(model_bench.SENSORS):
        return {}, problems

    # sampled leg steps and decision offsets
    seeds = ["--seed", str(seed)] if seed else []
    for bench in ("model_law", "offset"):
        if signoff(bench, "--corner", corner, "--samples", str(samples), "-j", "2", "--out",
                   str(folder / bench), *seeds) != 0:
            problems.append(f"{bench} samples: signoff sim failed")
    laws, missing = sample_figures(folder / "model_law", "model_law", corner, samples, "command.log")
    problems += [f"model_law sample {sample}: no log" for sample in missing]
    offsets, missing = sample_figures(folder / "offset", "offset", corner, samples, "run.log")
    problems += [f"offset sample {sample}: no log" for sample in missing]

    errors = {}
    rows = []
    for sample in range(1, samples + 1):
        try:
            draw = law_draw(laws[sample])
            draw["DECISION_OFFSET_V"] = measure.decision_offset(offsets[sample])
        except (KeyError, measure.MeasureError) as error:
            problems.append(f"draw {sample}: {error}")
            continue
        for rsens, group in ((model_bench.SENSORS[0], [value for value in sensors if value < SPLIT_OHM]),
                             (model_bench.SENSORS[1], [value for value in sensors if value >= SPLIT_OHM])):
            parameters = dict(nominal[rsens], **draw)
            try:
                results = model_bench.run_model(parameters, group, folder / "draws", f"{sample}_{rsens}")
            except (spice.SimulationError, measure.MeasureError) as error:
                problems.append(f"draw {sample} near {rsens} Ohm: {error}")
                continue
            for value, error_mv in drop_errors(results).items():
                errors[(sample, value)] = error_mv
                rows.append([sample, value, results[value]["code"], results[value]["half"], error_mv])

    with open(folder / "drops.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "rsens_ohm", "code", "half", "drop_error_mv"])
        writer.writerows(rows)
    return errors, problems


def plot(results, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    values = [value for errors in results.values() for value in errors.values()]
    low = min(min(values), -LIMIT_MV) - 1
    high = max(max(values), LIMIT_MV) + 1
    bins = [low + (high - low) * index / 120 for index in range(121)]
    for corner, errors in results.items():
        axes.hist(list(errors.values()), bins=bins, histtype="step", label=corner)
    for limit in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("VR - 1.000 V after trim and release (mV)")
    axes.set_ylabel("calibrations")
    axes.set_yscale("log")
    axes.legend(fontsize=8)
    axes.set_title("\n".join(textwrap.wrap(title, 88)), fontsize=7, loc="left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def replot(png):
    """The histogram again from the last sweep's drops.csv and summary.txt"""
    summary = (OUT / "summary.txt").read_text().splitlines()
    match = re.match(r"Model sweep of (.*): (make .*)$", summary[0]) if summary else None
    if not match:
        sys.exit(f"{OUT / 'summary.txt'}: no sweep header")
    results = {}
    for corner in re.search(r"MODEL_CORNERS=(\S+)", match.group(2)).group(1).split(","):
        with open(OUT / corner / "drops.csv", newline="") as handle:
            results[corner] = {(row["draw"], row["rsens_ohm"]): float(row["drop_error_mv"])
                               for row in csv.DictReader(handle)}
    draws = len({key[0] for errors in results.values() for key in errors})
    sensors = len({key[1] for errors in results.values() for key in errors})
    plot(results, ROOT / png, f"Calibrated drop in the real-number model, {draws} mismatch draws x {sensors} "
         f"sensors a corner, made by model/sweep.py from {match.group(2)}, finished {match.group(1)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--step", type=int, default=5)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--png", default="")
    parser.add_argument("--replot", action="store_true", help="only redraw the PNG from the last sweep")
    arguments = parser.parse_args()
    if arguments.replot:
        replot(arguments.png or "doc/model_sweep.png")
        return
    if arguments.samples < 1 or arguments.step < 1:
        sys.exit("need at least one sample and a step of at least 1 Ohm")

    sensors = list(range(1000, 3001, arguments.step))
    OUT.mkdir(parents=True, exist_ok=True)
    results, summary, failed = {}, [], False
    for corner in arguments.corners.split(","):
        errors, problems = sweep_corner(corner, arguments.samples, sensors, arguments.seed)
        results[corner] = errors
        if errors:
            worst, (draw, rsens) = worst_drop(errors)
            past = failures(errors)
            summary.append(f"{corner}: {len(errors)} calibrations, worst |VR - 1 V| {worst:.2f} mV "
                           f"(draw {draw}, {rsens} Ohm), {len(past)} past {LIMIT_MV:g} mV")
            summary += [f"  past the limit: draw {key[0]}, {key[1]} Ohm, {errors[key]:+.2f} mV" for key in past]
            failed |= bool(past)
        else:
            summary.append(f"{corner}: no calibration ran")
            failed = True
        summary += [f"  failed: {problem}" for problem in problems]
        failed |= bool(problems)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = (f"make model-sweep MODEL_SAMPLES={arguments.samples} MODEL_CORNERS={arguments.corners} "
               f"MODEL_STEP={arguments.step}")
    header = [f"Model sweep of {stamp}: {command}",
              f"{arguments.samples} draws of leg steps and decision offset, sensors 1000 to 3000 Ohm "
              f"in {arguments.step} Ohm"]
    text = "\n".join(header + summary) + "\n"
    (OUT / "summary.txt").write_text(text)
    print(text, end="")

    if arguments.png and any(results.values()):
        plot({corner: errors for corner, errors in results.items() if errors}, ROOT / arguments.png,
             f"Calibrated drop in the real-number model, {arguments.samples} mismatch draws x "
             f"{len(sensors)} sensors a corner, made by model/sweep.py from {command}, finished {stamp}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
