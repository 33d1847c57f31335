#!/usr/bin/env python3
"""Long records through the model, with the parameters of a parameter run (its parameters.json).

    python3 model/records.py PARAMETERS_JSON OUT_DIR [load] [vin] [pulses]
"""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import param_run  # noqa: E402
from measure import NoFigure  # noqa: E402

TIMELINE = ("time_s", "vout_v", "pgood", "en", "clock_running")
LOAD = 5e-3


def parameters(path):
    try:
        with open(path) as f:
            run = json.load(f)
        return run["corner"], run["vdd"], run["parameters"]
    except (OSError, ValueError, KeyError) as error:
        raise NoFigure(f"{path}: no parameters ({error})")


def load_record(values, out, note):
    load, vout = measure.table(out, ("iload_a", "vout_v"), ",")
    if len(load) != 21:
        raise NoFigure(f"{out}: {len(load)} loads, expected 21")
    return (f"model record, VOUT against load ({note}, VIN {values['vdd']} V): {vout[0]:.4f} V at "
            f"{load[0] * 1e6:.0f} uA to {vout[-1]:.4f} V at {load[-1] * 1e3:.1f} mA, "
            f"{(vout[0] - vout[-1]) * 1e3:.1f} mV of load regulation; {out}")


def vin_record(values, out, note):
    vin, vout = measure.table(out, ("vin_v", "vout_v"), ",")
    if len(vin) != 19:
        raise NoFigure(f"{out}: {len(vin)} supplies, expected 19")
    return (f"model record, VOUT against VIN ({note}, {LOAD * 1e3:.0f} mA): {vout[0]:.4f} V at {vin[0]:.2f} V "
            f"to {vout[-1]:.4f} V at {vin[-1]:.2f} V, {(max(vout) - min(vout)) * 1e3:.1f} mV of spread; {out}")


def pulses_record(values, out, note):
    time, vout, pgood, en, running = measure.table(out, TIMELINE, ",")
    measure.reaches(time, 1e-3 - 0.1e-6)
    rises = measure.crossings(time, en, 0.5, rising=True)
    good = measure.crossings(time, pgood, 0.5, rising=True)
    stops = measure.crossings(time, running, 0.5, rising=False)
    wakeups = [delay * 1e6 for delay in measure.en_to_pgood(time, en, pgood)]
    if not wakeups:
        raise NoFigure(f"{out}: PGOOD never rises after EN")
    high = [v for v, p in zip(vout, pgood) if p > 0.5]
    violations = measure.pgood_late(time, vout, pgood)
    return (f"model record, 1 ms with EN pulses and clock stops ({note}, {LOAD * 1e3:.0f} mA, overload 200 mA): "
            f"EN rose {len(rises)} times, PGOOD rose {len(good)} times, {len(stops)} clock stops, EN to PGOOD "
            f"{min(wakeups):.1f} to {max(wakeups):.1f} us, VOUT {min(high):.4f} to {max(high):.4f} V while PGOOD "
            f"was high, {violations} samples with PGOOD high 5 us after VOUT fell below 1.06 V; {out}")


RECORDS = {
    "load": ("vout_load.csv", load_record),
    "vin": ("vout_vin.csv", vin_record),
    "pulses": ("pulses.csv", pulses_record),
}


def main(arguments):
    if len(arguments) < 3 or any(name not in RECORDS for name in arguments[2:]):
        raise NoFigure("usage: records.py PARAMETERS_JSON OUT_DIR " + " ".join(f"[{n}]" for n in RECORDS))
    corner, vdd, model_parameters = parameters(arguments[0])
    where = os.path.abspath(arguments[1])
    os.makedirs(where, exist_ok=True)
    note = f"parameters from the parameter run at {corner}"
    values = {"vdd": vdd}
    for name in arguments[2:]:
        file_name, summary = RECORDS[name]
        out = os.path.join(where, file_name)
        param_run.run_model(model_parameters, note, where, name, out, vdd, LOAD)
        print(summary(values, os.path.relpath(out), note), flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NoFigure, OSError, ValueError) as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)
