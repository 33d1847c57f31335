#!/usr/bin/env python3
"""The model's parameter run at one corner: block simulations, the model's wake-up in Icarus, the
transistors' wake-up, and the model's error on wake-up time."""
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import NoFigure  # noqa: E402

ROOT = os.getcwd()
NGSPICE = os.environ.get("NGSPICE", "ngspice")
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

LOADS = {"light": 50e-6, "mid": 0.5e-3, "heavy": 5e-3}      # model/decks/loop.sp
SUPPLIES = {"low": 1.62, "mid": 1.80, "high": 1.98}          # model/decks/pass.sp
ON_DROP = 0.05                                               # VIN - VOUT of the on-resistance copies
WAKEUP_LOAD = 5e-3

# ngspice goes on after many failures and exits 0: its log is read for them. A run paused by a stop
# condition may report a failed iteration as it stops; whether a run reached its end is read from its data.
FAILURE = re.compile(r"^\s*(Error\b|.*Timestep too small|.*simulation\(s\) aborted)", re.M)


def corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoFigure("not set: " + ", ".join(missing))
    return {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vref": float(os.environ["SIGNOFF_VREF"]),
    }


def simulate(name, where, outputs=(), source=None, params=""):
    """Run model/decks/NAME.sp (or the deck SOURCE, with the .param lines PARAMS) with the corner's header
    and netlist in the run folder; return its log. The data files that it writes are removed first, so
    that none is left from an earlier run."""
    for output in outputs:
        if os.path.exists(os.path.join(where["dir"], output)):
            os.remove(os.path.join(where["dir"], output))
    with open(source or os.path.join(ROOT, "model", "decks", name + ".sp")) as f:
        title, body = f.read().split("\n", 1)
    deck = os.path.join(where["dir"], name + ".sp")
    with open(deck, "w") as f:
        f.write(f'{title}\n.include "{where["header"]}"\n.include "{where["netlist"]}"\n{params}')
        f.write(body.replace("$ROOT", ROOT))
    result = subprocess.run([NGSPICE, "-b", deck], cwd=where["dir"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(where["dir"], name + ".log"), "w") as f:
        f.write(result.stdout)
    failure = FAILURE.search(result.stdout)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise NoFigure(f"{name}.sp: {reason} (see {name}.log)")
    return result.stdout


def data(where, name, columns):
    return measure.table(os.path.join(where["dir"], name), columns)


# ---- blocks ----

def bias(where):
    simulate("bias", where, ["bias.txt"])
    time, bias_en, sink, source = data(where, "bias.txt", ("time", "bias_en", "sink", "source"))
    measure.reaches(time, 11e-6)
    return measure.bias_start(time, bias_en, (sink, source), where["vdd"])


def scnet(where):
    """Staircase ratio and end point with VFB held at VREF, and the ratio with VOUT held."""
    simulate("scnet", where, ["scnet.txt"])
    columns = ("time", "vout_follow", "ph1_follow", "vfb_fixed", "ph1_fixed")
    time, vout_follow, ph1_follow, vfb_fixed, ph1_fixed = data(where, "scnet.txt", columns)
    measure.reaches(time, 13.5e-6)
    ratio, end_point = measure.staircase(measure.clocked_samples(time, vout_follow, ph1_follow, where["vdd"] / 2))
    ratio_vout_held, _ = measure.staircase(measure.clocked_samples(time, vfb_fixed, ph1_fixed, where["vdd"] / 2))
    return ratio, ratio_vout_held, end_point


def loop(where):
    names = ["op_vout_" + load for load in LOADS] + ["op_vout_line_low", "op_vout_line_high"]
    printed = measure.figures(simulate("loop", where, [f"loop_{load}.txt" for load in LOADS]), names)
    crossovers, drops = {}, {}
    for load, current in LOADS.items():
        frequency, gain_db = data(where, f"loop_{load}.txt", ("frequency", "gain_db"))
        measure.reaches(frequency, 100e6, tolerance=1.0)
        crossovers[load] = measure.crossover(frequency, gain_db)
        drops[load] = (2 * where["vref"] - printed["op_vout_" + load]) / current
    line = (printed["op_vout_line_high"] - printed["op_vout_line_low"]) / (SUPPLIES["high"] - SUPPLIES["low"])
    return crossovers, drops, line


def pass_device(where):
    names = [f"{kind}_{supply}_a" for kind in ("pass_limit", "pass_on") for supply in SUPPLIES]
    names += ["pg_floor_" + supply for supply in SUPPLIES]
    printed = measure.figures(simulate("pass", where), names)
    limits, resistances, floors = {}, {}, {}
    for supply, vin in SUPPLIES.items():
        limits[supply] = printed[f"pass_limit_{supply}_a"]
        on = printed[f"pass_on_{supply}_a"]
        floors[supply] = printed["pg_floor_" + supply]
        if limits[supply] <= 0 or on <= 0:
            raise NoFigure(f"the pass device gives no current at {vin} V")
        if floors[supply] > vin - 0.3:
            raise NoFigure(f"PG stays at {floors[supply]:.3f} V at {vin} V: the buffer does not drive it")
        resistances[supply] = ON_DROP / on
    return limits, resistances, floors


def pgood_divider(where):
    simulate("pgdiv", where, ["pgdiv.txt"])
    time, vout, tap = data(where, "pgdiv.txt", ("time", "vout", "tap"))
    measure.reaches(time, 4e-6)
    return measure.settled_ratio(time, tap, vout)


def transistors_wakeup(where):
    """The wake-up bench itself at 5 mA: its own t_settle_us, which it prints only for a run that reached
    its end, woke and settled."""
    log = simulate("wakeup", where, source=os.path.join(ROOT, "benches", "wakeup.sp"),
                   params=f".param iload={WAKEUP_LOAD}\n")
    return measure.figures(log, ["t_settle_us"])["t_settle_us"] * 1e-6


# ---- the model ----

def parameters_file(parameters, path, note):
    items = [f".{name}({value!r})" for name, value in parameters.items()]
    lines = [f"// Generated by model/param_run.py: {note}", "`define LDO_MODEL_PARAMETERS " + ", \\\n    ".join(items)]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def run_model(parameters, note, where, record, out, vin, iload):
    """Compile the model's bench with these parameters and run one record; out is a path."""
    include = os.path.join(where, "ldo_model_parameters.svh")
    parameters_file(parameters, include, note)
    binary = os.path.join(where, "ldo_model_tb")
    compiled = subprocess.run(
        [IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-o", binary,
         f'-Pldo_model_tb.RECORD="{record}"', f'-Pldo_model_tb.OUT="{out}"',
         f"-Pldo_model_tb.VIN={vin!r}", f"-Pldo_model_tb.ILOAD={iload!r}",
         include, os.path.join(ROOT, "model", "ldo_model_tb.sv"), os.path.join(ROOT, "model", "ldo_model.sv"),
         os.path.join(ROOT, "rtl", "ldo_seq.sv")],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0 or "warning" in compiled.stdout.lower():
        raise NoFigure("iverilog: " + compiled.stdout.strip())
    if os.path.exists(out):
        os.remove(out)
    ran = subprocess.run([VVP, "-n", binary], cwd=where, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True)
    if ran.returncode != 0 or "error" in ran.stdout.lower() or not os.path.exists(out):
        raise NoFigure("vvp: " + ran.stdout.strip())


def model_wakeup(parameters, where):
    out = os.path.join(where["dir"], "model_wakeup.csv")
    run_model(parameters, f"corner {where['name']}", where["dir"], "wakeup", out, where["vdd"], WAKEUP_LOAD)
    time, vout, pgood, en, _ = measure.table(out, ("time_s", "vout_v", "pgood", "en", "clock_running"), ",")
    return measure.wakeup_time(time, vout, [where["vdd"] * level for level in en],
                               [where["vdd"] * level for level in pgood], where["vdd"], 40e-6)


def show(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    where = corner()

    bias_start = bias(where)
    show("bias_start_us", bias_start * 1e6)
    ratio, ratio_vout_held, end_point = scnet(where)
    show("stair_ratio", ratio)
    show("stair_ratio_vout_held", ratio_vout_held)
    show("end_point_v", end_point)
    crossovers, drops, line = loop(where)
    for load in LOADS:
        show(f"crossover_{load}_khz", crossovers[load] / 1e3)
        show(f"rout_{load}_ohm", drops[load])
    show("line_slope", line)
    limits, resistances, floors = pass_device(where)
    for supply in SUPPLIES:
        show(f"pass_limit_{supply}_ma", limits[supply] * 1e3)
        show(f"pass_on_{supply}_ohm", resistances[supply])
        show(f"pg_floor_{supply}_v", floors[supply])
    tap = pgood_divider(where)
    show("tap_ratio", tap)
    show("pgood_trip_v", where["vref"] / tap)

    parameters = {
        "VREF": where["vref"],
        "BIAS_START": bias_start,
        "STAIR_RATIO": ratio,
        "STAIR_RATIO_VOUT_HELD": ratio_vout_held,
        "GAIN_ERROR": end_point / (2 * where["vref"]),
        "LOAD_LIGHT": LOADS["light"], "LOAD_MID": LOADS["mid"], "LOAD_HEAVY": LOADS["heavy"],
        "CROSSOVER_LIGHT": crossovers["light"], "CROSSOVER_MID": crossovers["mid"],
        "CROSSOVER_HEAVY": crossovers["heavy"],
        "ROUT_LIGHT": drops["light"], "ROUT_MID": drops["mid"], "ROUT_HEAVY": drops["heavy"],
        "LINE_SLOPE": line,
        "VIN_MEASURED": where["vdd"],
        "PASS_LIMIT_LOW": limits["low"], "PASS_LIMIT_MID": limits["mid"], "PASS_LIMIT_HIGH": limits["high"],
        "PASS_ON_LOW": resistances["low"], "PASS_ON_MID": resistances["mid"],
        "PASS_ON_HIGH": resistances["high"],
        "TAP_RATIO": tap,
    }
    with open(os.path.join(where["dir"], "parameters.json"), "w") as f:
        json.dump({"corner": where["name"], "vdd": where["vdd"], "parameters": parameters}, f, indent=1)

    t_model = model_wakeup(parameters, where)
    show("t_model_us", t_model * 1e6)
    t_transistors = transistors_wakeup(where)
    show("t_transistors_us", t_transistors * 1e6)
    show("wakeup_error_pct", measure.error_pct(t_model, t_transistors))


if __name__ == "__main__":
    try:
        main()
    except (NoFigure, OSError, ValueError) as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)
