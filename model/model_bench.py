"""Model bench: block runs at the corner, the model's parameters, the model, then the transistors

    python3 model/model_bench.py agreement    the model bench (figure agree_pct)
    python3 model/model_bench.py law          the DAC law alone (figures law_*, leg steps)

signoff runs either as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_measure as measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT

# 1 kOhm runs near full scale with the most legs on; 3 kOhm has the coarsest LSB against its
# drop (0.88 %), the release step's largest share and the lowest current.
SENSORS = (1000, 3000)
WORKERS = 2
MODEL_SOURCES = ("model/model_run.sv", "model/sevlume_model.sv", "rtl/sevlume_cal.sv")

# parameter, unit and what it is, in the order of the model's parameter list
PARAMETERS = [
    ("FIXED_A", "A", "fixed leg, code 0"),
    ("STEP0_A", "A", "bit 0 leg"),
    ("STEP1_A", "A", "bit 1 leg"),
    ("STEP2_A", "A", "bit 2 leg"),
    ("STEP3_A", "A", "bit 3 leg"),
    ("STEP4_A", "A", "bit 4 leg"),
    ("STEP5_A", "A", "bit 5 leg"),
    ("STEP6_A", "A", "bit 6 leg"),
    ("STEP7_A", "A", "bit 7 leg"),
    ("HALF_A", "A", "half-unit leg"),
    ("GAIN", "", "RREF/RFB"),
    ("OFFSET_V", "V", "op-amp input offset"),
    ("RREF_OHM", "Ohm", "RREF"),
    ("RELEASE_STEP_V", "V", "rise of VF at release"),
    ("DECISION_OFFSET_V", "V", "preamp and comparator offset"),
    ("NOISE_PA", "pA/rtHz", "output current noise at 10 kHz"),
]

# The monitor's parameters come after; the search and the trimmed current do not depend on them.
MONITOR_PARAMETERS = [
    ("VDD_V", "V", "5 V rail of the corner"),
    ("OPEN_VSD_V", "V", "VSD of MCS below which OPEN rises"),
    ("SHORT_THRESHOLD_V", "V", "VR below which SHORT rises"),
]


class Job:
    """One bench deck at the corner, with its parameters and any control lines we add"""

    def __init__(self, name, deck, params=None, appended=None, minutes=10):
        self.name, self.deck, self.params, self.appended, self.minutes = name, deck, params, appended, minutes


def law_jobs():
    return [Job("dac", "benches/dac.sp", appended="model/dac_legs.control")]


def agreement_jobs():
    jobs = law_jobs() + [Job("offset", "benches/offset.sp")]
    jobs.append(Job("monitor", "benches/monitor.sp"))
    jobs += [Job(f"monitor_open_{rsens}", "benches/monitor_open.sp", {"rsens": rsens}) for rsens in SENSORS]
    for rsens in SENSORS:
        jobs += [
            Job(f"core_gain_{rsens}", "benches/core_gain.sp", {"rsens": rsens}, "model/core_rref.control"),
            Job(f"noise_{rsens}", "benches/noise.sp", {"rsens": rsens}),
            Job(f"release_{rsens}", "benches/release.sp", {"rsens": rsens}, "model/release_step.control"),
            Job(f"calib_{rsens}", "benches/calib.sp", {"rsens": rsens}, minutes=20),
        ]

    # longest first, so two workers finish together
    order = {"calib": 0, "offset": 1, "release": 2, "noise": 3, "monitor": 4}
    return sorted(jobs, key=lambda job: order.get(job.name.split("_")[0], 4))


def run_jobs(jobs):
    """Every job's figures by name; any failed run raises once all have stopped"""
    header, netlist, folder = spice.corner()
    missing = sorted({job.deck for job in jobs if not (ROOT / job.deck).is_file()})
    if missing:
        raise spice.SimulationError(f"no deck {', '.join(missing)}")
    spice.kit_cells(folder)

    def run(job):
        path = spice.prepare(job.deck, job.name, folder, header, netlist, job.params, job.appended)
        return measure.read_figures(spice.simulate(path, job.minutes))

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {job.name: pool.submit(run, job) for job in jobs}
    failures = [f"{name}: {future.exception()}" for name, future in futures.items() if future.exception()]
    if failures:
        raise spice.SimulationError("; ".join(failures))
    return {name: future.result() for name, future in futures.items()}


def sensor_parameters(figures, rsens):
    """The model's parameters for one sensor from the block runs

    The monitor's OPEN threshold is the one of the monitor_open run at the same sensor.
    """
    parameters = measure.dac_parameters(figures["dac"])
    parameters.update(measure.core_parameters([figures[f"core_gain_{value}"] for value in SENSORS]))
    parameters["RELEASE_STEP_V"] = measure.release_step(figures[f"release_{rsens}"], parameters["GAIN"],
                                                        parameters["RREF_OHM"])
    parameters["DECISION_OFFSET_V"] = measure.decision_offset(figures["offset"])
    parameters["NOISE_PA"] = measure.noise_floor(figures[f"noise_{rsens}"])
    parameters["VDD_V"] = measure.supply(os.environ)
    parameters["OPEN_VSD_V"] = measure.open_vsd(figures[f"monitor_open_{rsens}"], parameters["VDD_V"])
    parameters["SHORT_THRESHOLD_V"] = measure.short_threshold(figures["monitor"])
    return parameters


def write_parameters(parameters, path):
    """The model's parameter list as an include file, one parameter a line"""
    lines = [f"// model parameters from block runs at {os.environ.get('SIGNOFF_CORNER', 'no corner')}, written by model/model_bench.py"]
    table = PARAMETERS + MONITOR_PARAMETERS
    known = [name for name, _, _ in table]
    unknown = sorted(set(parameters) - set(known))
    if unknown:
        raise spice.SimulationError(f"the model has no parameter {', '.join(unknown)}")
    names = [name for name in known if name in parameters]
    for index, name in enumerate(names):
        unit, about = next((unit, about) for key, unit, about in table if key == name)
        comma = "," if index < len(names) - 1 else ""
        note = f"{about}, {unit}" if unit else about
        lines.append(f"    .{name}({parameters[name]:.9e}){comma}  // {note}")
    path.write_text("\n".join(lines) + "\n")


def run_model(parameters, sensors, folder, tag):
    """Calibrate each sensor in the model; its results by rsens"""
    run = folder / f"model_{tag}"
    run.mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, run / "model_params.svh")
    (run / "sensors.txt").write_text("".join(f"{rsens}\n" for rsens in sensors))
    compiled = run / "model.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(run), "-o", str(compiled)]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise spice.SimulationError(f"iverilog: {result.stderr.strip() or result.returncode}")
    result = subprocess.run(["vvp", "-n", str(compiled), f"+sensors={run / 'sensors.txt'}"], cwd=run,
                            capture_output=True, text=True, timeout=600)
    (run / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"vvp exited {result.returncode}, see {run / 'run.log'}")
    results = measure.read_model_results(result.stdout)
    missing = [rsens for rsens in sensors if float(rsens) not in results]
    if missing:
        raise spice.SimulationError(f"model gave no result for {missing}")
    return results


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def law_figures(parameters):
    figures = {"fixed_ua": parameters["FIXED_A"] * 1e6, "half_ua": parameters["HALF_A"] * 1e6}
    for bit in range(8):
        figures[f"step{bit}_ua"] = parameters[f"STEP{bit}_A"] * 1e6
    figures.update(measure.law_figures(parameters))
    return figures


def law():
    figures = run_jobs(law_jobs())
    print_figures(law_figures(measure.dac_parameters(figures["dac"])))


def agreement():
    figures = run_jobs(agreement_jobs())
    _, _, folder = spice.corner()
    printed = {}
    pairs = {}
    for rsens in SENSORS:
        parameters = sensor_parameters(figures, rsens)
        model = run_model(parameters, [rsens], folder, rsens)[float(rsens)]
        transistor = figures[f"calib_{rsens}"]
        transistor_current = measure.need(transistor, "i_ma", f"calib_{rsens}") * 1e-3
        pairs[rsens] = (model["i_out"], transistor_current)
        printed.update({
            f"model_i_ma_{rsens}": model["i_out"] * 1e3,
            f"transistor_i_ma_{rsens}": transistor_current * 1e3,
            f"model_code_{rsens}": model["code"] + model["half"] / 2,
            f"transistor_code_{rsens}": measure.need(transistor, "code", f"calib_{rsens}")
            + measure.need(transistor, "half_on", f"calib_{rsens}") / 2,
            f"model_release_us_{rsens}": model["release_us"],
            f"transistor_release_us_{rsens}": measure.need(transistor, "t_release_us", f"calib_{rsens}"),
            f"agree_pct_{rsens}": measure.agreement(*pairs[rsens]),
            f"release_step_mv_{rsens}": parameters["RELEASE_STEP_V"] * 1e3,
            f"noise_floor_pa_{rsens}": parameters["NOISE_PA"],
        })
        printed[f"open_vsd_v_{rsens}"] = parameters["OPEN_VSD_V"]
    printed.update({
        "gain": parameters["GAIN"],
        "opamp_offset_mv": parameters["OFFSET_V"] * 1e3,
        "rref_kohm": parameters["RREF_OHM"] * 1e-3,
        "decision_offset_mv": parameters["DECISION_OFFSET_V"] * 1e3,
    })
    printed.update({"vdd_v": parameters["VDD_V"], "short_threshold_v": parameters["SHORT_THRESHOLD_V"]})
    printed.update(law_figures(parameters))
    worst, where = measure.worst_agreement(pairs)
    printed["agree_worst_rsens"] = where
    printed["agree_pct"] = worst
    print_figures(printed)


def main():
    modes = {
        ("agreement",): agreement,
        ("law",): law,
    }
    mode = tuple(sys.argv[1:])
    if mode not in modes:
        sys.exit(__doc__)
    try:
        modes[mode]()
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
