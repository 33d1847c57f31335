#!/usr/bin/env python3
"""Write doc/datasheet.md from the last whole sign-off run. Usage: python3 doc/datasheet.py [CI_LOG]"""
import csv
import datetime
import hashlib
import itertools
import json
import os
import re
import struct
import subprocess
import sys
import textwrap
import tomllib
import zlib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table  # noqa: E402
from results_table import fail  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# the curves in the order they are shown; a curve without a maker here carries its caption in its PNG
CURVES = [
    ("load_step.png", "Load transient", None),
    ("line_step.png", "Line transient", None),
    ("psrr.png", "Supply rejection against frequency", None),
    ("bode.png", "Loop gain at 50 uA and 5 mA", lambda root, run: bode_caption(root, run)),
    ("wakeup.png", "Wake-up with PGOOD", None),
    ("vout_mismatch.png", "VOUT over the mismatch seeds", None),
    ("vout_load.png", "VOUT against load", None),
    ("ldo_ota_layout.png", "Layout of the error amplifier (ldo_ota)",
     "Drawn leaf with Cc and its output capacitor. `make plot` (doc/layout_png.py) from the GDS that "
     "`make layout` draws in Magic from the kit's generators"),
    ("ldo_scnet_layout.png", "Layout of the SC network (ldo_scnet)",
     "Drawn leaf with its common-centroid MIM array and dummy ring. `make plot` (doc/layout_png.py) from the GDS "
     "that `make layout` draws in Magic from the kit's generators"),
]
# a curve that the open item on the right may leave unmade, and the item's plain name
AWAITS = {"vout_load.png": ("model", "the real-number model's record (`make model-records`) is not built yet")}


def read_values(run, specs, corners):
    """The run's spec/values.csv as {row: [(corner, loads, sample, value)]}."""
    path = os.path.join(run, "spec", "values.csv")
    names = {spec["name"] for spec in specs}
    values = {}
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except FileNotFoundError:
        fail(f"no sign-off values at {os.path.relpath(path, ROOT)}; run make test first")
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        fail(f"{os.path.relpath(path, ROOT)} does not begin with its header")
    for line in lines[1:]:
        if len(line) != 5 or line[0] not in names:
            fail(f"a line of {os.path.relpath(path, ROOT)} is not a row's value: {','.join(line)}")
        place = parse_where(line[1], corners)
        try:
            value = float(line[2])
        except ValueError:
            place = None
        if place is None:
            fail(f"a line of {os.path.relpath(path, ROOT)} has no place or value: {','.join(line)}")
        values.setdefault(line[0], []).append(place + (value,))
    return values


def parse_where(text, corners):
    """'ss_hot iload=0.005 sample 3' as (ss_hot, {iload: 0.005}, 3); a statistic's
    'tt, sigma of 30 samples' as (tt, {}, None)."""
    statistic = re.fullmatch(r"(\S+), \w+ of \d+ samples", text)
    if statistic:
        return (statistic.group(1), {}, None) if statistic.group(1) in corners else None
    words = text.split()
    if not words or words[0] not in corners:
        return None
    sample = None
    if len(words) >= 3 and words[-2] == "sample" and words[-1].isdigit():
        sample, words = int(words[-1]), words[:-2]
    loads = {}
    for word in words[1:]:
        match = re.fullmatch(r"([a-z][a-z0-9]*)=([-+0-9.e]+)", word)
        if not match:
            return None
        loads[match.group(1)] = float(match.group(2))
    return words[0], loads, sample


def printed_values(run, spec, corners, missing):
    """A row's figures as its runs printed them, for a row that some runs left without one."""
    bench, name = spec["figure"].split(".", 1)
    folder = os.path.join(run, "spec", bench)
    runs, _ = results_table.runs_without_figure(run, spec, corners)
    places = {}
    for entry in os.listdir(folder):
        place = results_table.run_where(entry, corners)
        if place:
            places[place[3]] = (entry,) + place[:3]
    values = []
    for where in runs:
        if where in missing:
            continue
        entry, corner, loads, sample = places[where]
        with open(os.path.join(folder, entry, "run.log")) as f:
            found = re.findall(rf"^{re.escape(name)} = ([-+0-9.eE]+)$", f.read(), re.M)
        if len(found) != 1:
            fail(f"row {spec['name']}: the run at {where} printed {name} {len(found)} times")
        values.append((corner, loads, sample, float(found[0])))
    return values


def read_pending(root, specs):
    """signoff/pending as [(key, reason)]; a key that names a row names one of the table's."""
    rows = {spec["name"]: spec for spec in specs}
    items = results_table.read_open_items(root)
    for key, _ in items:
        row = re.fullmatch(r"(ldo:spec:|stretch:)(\S+)", key)
        if row and (row.group(2) not in rows
                    or (row.group(1) == "stretch:") != rows[row.group(2)].get("stretch", False)):
            fail(f"signoff/pending names no such row: {key}")
    results_table.check_crossings(specs, items)
    return items


def best_figure(reason):
    """The part of an open item's reason that gives its figure: what comes before its cause."""
    return reason.removeprefix("stretch row, ").split(": ", 1)[0]


def project(root):
    """The corners, the benches and the names of the specification's own rows (the locked ones)."""
    with open(os.path.join(root, "signoff", "ldo.toml"), "rb") as f:
        own = tomllib.load(f)
    with open(os.path.join(root, own["include"]), "rb") as f:
        locked = tomllib.load(f)
    return (locked.get("corner", []) + own.get("corner", []), own.get("bench", []),
            [spec["name"] for spec in locked.get("spec", [])])


def amount(name, value):
    if name == "iload":
        return f"{value * 1e3:g} mA" if value >= 1e-3 else f"{value * 1e6:g} uA"
    return f"{name} = {value:g}"


def number(value):
    return f"{value:.5g}"


def cell(text):
    return str(text).replace("|", "\\|")


def row_values(run, specs, corners, verdicts):
    """Each row's figures as [(corner, loads, sample, value)], and where some of its runs printed none."""
    values = read_values(run, specs, corners)
    found, gaps = {}, {}
    for spec in specs:
        name = spec["name"]
        if name in values:
            found[name] = values[name]
            continue
        where = results_table.no_figure(run, spec, corners, verdicts[name][2])
        found[name] = []
        if where != "no figure":
            found[name] = printed_values(run, spec, corners, where.removeprefix("no figure at ").split(", "))
            gaps[name] = where
    return found, gaps


HEADER = ["| row | parameter | conditions | min | typ | max | unit | limit | netlist | status | bench, runs |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]


def characteristics(run, root, specs, corners, pending):
    """The electrical characteristics: for each row, a table line for each of its loads."""
    verdicts, _, _ = results_table.read_report(run)
    figures_of = results_table.read_table(run)
    for spec in specs:
        if spec["name"] not in verdicts:
            fail(f"the report has no verdict for row {spec['name']}")
        if spec["about"] not in figures_of:
            fail(f"the run's table has no line for row {spec['name']}")
    found, gaps = row_values(run, specs, corners, verdicts)
    _, benches, _ = project(root)
    once = {bench["name"] for bench in benches if "no_corners" in bench}
    reasons = dict(pending)

    # typical: the figure at tt without mismatch, from any row that measured it
    typical = {}
    for spec in specs:
        if not spec.get("statistic"):
            for corner, loads, sample, value in found[spec["name"]]:
                if corner == "tt" and sample is None:
                    typical[(spec["figure"], tuple(sorted(loads.items())))] = value

    out = {}
    for spec in specs:
        name = spec["name"]
        status, reason, _ = verdicts[name]
        limit, _, unit, _, table_status = figures_of[spec["about"]]
        bench = spec["figure"].split(".", 1)[0]

        said = results_table.with_crossings(name, results_table.verdict(status, reason, spec.get("stretch", False)),
                                            spec, corners, [key for key, _ in pending])
        key = ("stretch:" if spec.get("stretch") else "ldo:spec:") + name
        if said.startswith(("pending", "missed")) and (key in reasons or reason):
            said += ": " + best_figure(reasons.get(key, reason))

        netlist = results_table.netlist_of(run, spec, table_status)
        if netlist == "-" and os.path.isdir(os.path.join(run, "spec", bench)):
            netlist = results_table.netlist_of(run, spec, "schematic")

        row_corners = spec.get("corners", corners)
        if bench in once:
            span = "once, no corner"
        elif row_corners == corners:
            span = "every corner"
        else:
            span = ", ".join(row_corners)
        if spec.get("samples"):
            span += f", {spec['samples']} mismatch seeds"
            if spec.get("statistic"):
                span += f", their {spec['statistic']}"
        if name in gaps:
            span += "; " + gaps[name]

        at = spec.get("at", {})
        keys = sorted(at)
        choices = [[float(v) for v in (at[k] if isinstance(at[k], list) else [at[k]])] for k in keys]
        for combo in itertools.product(*choices):
            loads = dict(zip(keys, combo))
            these = [value for _, place, _, value in found[name] if place == loads]
            conditions = ", ".join([amount(k, loads[k]) for k in keys] + [span])
            tt = typical.get((spec["figure"], tuple(sorted(loads.items()))))
            if not these and status == "pass":
                fail(f"row {name} is met, but the run has no figure for it at {conditions}")
            if not these:
                low, typ, high = "-", "no figure", "-"
            elif spec.get("statistic"):
                low, typ, high = ("-", "-", number(these[0])) if "max" in spec else (number(these[0]), "-", "-")
            else:
                low, high = number(min(these)), number(max(these))
                typ = number(tt) if tt is not None else "-"
            count = spec["samples"] * len(row_corners) if spec.get("statistic") else len(these)
            runs = f"{bench}, {count} run{'s' if count != 1 else ''}" if these else "not run"
            fields = [name, spec["about"], conditions, low, typ, high, unit, limit, netlist, said, runs]
            out.setdefault(name, []).append("| " + " | ".join(cell(field) for field in fields) + " |")
    return out


# the project's own sources of the command benches and the configuration, which the report does not
# list among its inputs
OWN_SOURCES = ("signoff", "model", "flow", "rtl", "Makefile", "tests/ldo_seq_tb.sv", "tests/ldo_seq_reset_tb.sv")


def sources(root, run):
    """The commit whose cells, benches, model, logic and flow the run simulated: the last to change them,
    provided the working tree still holds exactly what the run read and no change to the rest."""
    with open(os.path.join(run, "report.json")) as f:
        inputs = json.load(f).get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        fail("the sign-off report lists no inputs")
    listed = subprocess.run(["git", "-C", root, "ls-files", "--", *inputs], capture_output=True, text=True)
    if listed.returncode != 0:
        fail(f"git cannot list the run's inputs: {listed.stderr.strip()}")
    tracked = listed.stdout.split()
    if not tracked:
        fail("none of the run's inputs is in git")
    for path in tracked:
        with open(os.path.join(root, path), "rb") as f:
            if hashlib.sha256(f.read()).hexdigest() != inputs[path]:
                fail(f"{path} differs from the file that the sign-off run read; rerun make test")
    own = subprocess.run(["git", "-C", root, "ls-files", "--", *OWN_SOURCES], capture_output=True, text=True)
    if own.returncode != 0:
        fail(f"git cannot list the project's sources: {own.stderr.strip()}")
    tracked += own.stdout.split()
    if subprocess.run(["git", "-C", root, "diff", "--quiet", "HEAD", "--", *tracked]).returncode != 0:
        fail("the sign-off run read uncommitted changes; commit them and rerun make test")
    return subprocess.run(["git", "-C", root, "log", "-1", "--format=%h", "--", *tracked],
                          capture_output=True, text=True, check=True).stdout.strip()


def run_line(root, run, ci_log):
    if not os.path.exists(os.path.join(run, "report.json")):
        fail(f"no sign-off report in {os.path.relpath(run, ROOT)}; run make test first")
    stamp = datetime.datetime.fromtimestamp(
        os.path.getmtime(os.path.join(run, "report.json")), datetime.timezone.utc)
    made = "`signoff run signoff/ldo.toml`"
    if ci_log:
        with open(ci_log) as f:
            times = re.findall(r"^CI time: (.*)$", f.read(), re.M)
        if not times:
            fail(f"no 'CI time' line in {ci_log}")
        made = f"`.ci/run`, which calls `make test`, in {times[-1]} of CI time"
    return f"the sign-off run of {stamp:%Y-%m-%d %H:%M} UTC on the cells, benches, model, logic and flow of commit " \
           f"{sources(root, run)}, made by {made}"


def png_description(path):
    """The Description text that doc/curves.py writes into its PNGs, or None."""
    with open(path, "rb") as f:
        data = f.read()
    if not data.startswith(b"\x89PNG\r\n\x1a\n"):
        fail(f"{os.path.relpath(path, ROOT)} is not a PNG")
    offset = 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Description\0"):
            return body.split(b"\0", 1)[1].decode("latin-1")
        if kind == b"zTXt" and body.startswith(b"Description\0"):
            return zlib.decompress(body.split(b"\0", 1)[1][1:]).decode("latin-1")
        offset += length + 12
    return None


def bode_caption(root, run):
    """doc/bode.py draws the corner with the least phase margin, which is the phase_margin row's worst."""
    specs, _, corners = results_table.configuration(root)
    row = next((spec for spec in specs if spec["name"] == "phase_margin"), None)
    if row is None:
        fail("signoff/ldo.toml has no row phase_margin")
    _, worst, unit, where, _ = results_table.read_table(run)[row["about"]]
    place = parse_where(where, corners)
    if not worst or place is None:
        fail(f"the run's phase_margin row has no worst corner: '{worst}' at '{where}'")
    loads = ", ".join(amount(k, v) for k, v in place[1].items())
    return ("Main loop broken at VFB. `make plot` (doc/bode.py): the stability bench through `signoff sim` at "
            f"every corner, no mismatch, each SC resistor as its R_eq, drawn at {place[0]}, the corner with the "
            f"least phase margin ({worst} {unit} at {loads} in the run above); schematic, with ldo_ota and "
            "ldo_scnet from their extracted layouts")


def curves(root, run, pending):
    open_items = dict(pending)
    out = []
    for png, title, maker in CURVES:
        path = os.path.join(root, "doc", png)
        if not os.path.exists(path):
            if png in AWAITS and AWAITS[png][0] in open_items:
                out += [f"### {title}", "", f"No curve yet: {AWAITS[png][1]} (open item `{AWAITS[png][0]}`).", ""]
                continue
            fail(f"doc/{png} is missing; run make plot")
        caption = maker(root, run) if callable(maker) else maker or png_description(path)
        if not caption:
            fail(f"doc/{png} does not say what made it; redraw it with make plot")
        out += [f"### {title}", "", f"![{title}]({png})", "", caption + ".", ""]
    return out


DESIGN = """\
## Description

nowell-rail is a 1.2 V low-dropout regulator, a hard macro for the always-on domain of a sensor-interface
chip in SKY130. It runs from 1.62 to 1.98 V at -40 to 125 C and delivers 50 uA to 5 mA. It needs no
external capacitor, because it is stable with only the 100 pF of on-chip decoupling that the chip places
at VOUT.

The output is set by a ratio of MIM capacitors rather than by resistors. The feedback divider is a pair
of switched-capacitor resistors with equal capacitors (C1 = C2 = 0.3 pF, two cap_mim_m3_1 units each). In
the reset phase both plates of each sit at VREF. In the transfer phase C1 lies between VOUT and VFB and
C2 between VFB and ground, and the charge they move into VFB nets to zero only at VOUT = 2 x VREF. The
divider draws only f C V from the output, about 0.2 uA at the 1 MHz clock. A MIM divider of the same
ratio (Ctop = Cbot = 0.6 pF) sits in parallel and carries fast edges. The switches are bottom-plate
switched from a non-overlapping two-phase clock, and the feedback node settles at VREF, so its plate
parasitics carry no charge.

The error amplifier is a five-transistor OTA with a pfet_01v8_lvt input pair. A VIN-referenced NMOS
common-source stage and a wide pfet_01v8_lvt source follower drive the gate of the pass device, a
pfet_01v8 of 12000 um at L = 0.17 um, over its whole range from about 0.65 V to near VIN. Compensation
is indirect: Cc (4 pF) enters the split node of the amplifier's mirror device, and a 1:60 copy of the
pass device lowers the gain to the pass gate as the load rises, so that the inner loop's crossover keeps
pace with the main loop's.

| block | function |
|---|---|
| ldo_bias | beta-multiplier bias on res_high_po, with a start-up that switches itself off |
| ldo_ota | error amplifier with its compensation (drawn leaf) |
| ldo_buf | common-source stage, source follower and load-tracking copy that drive the pass gate |
| ldo_pass | pass device |
| ldo_scnet | SC feedback divider, MIM divider, switches and VFB precharge (drawn leaf) |
| ldo_clkgen | non-overlapping two-phase clock with early phases, parked unless the divider runs |
| ldo_pgcmp | PGOOD comparator, PMOS input, on a res_xhigh_po tap of VOUT |
| ldo_logic | wake-up sequencer (SystemVerilog, run in ngspice through d_cosim) |

### Wake-up and PGOOD

EN low is power-down and resets the sequencer at once. The bias is off, the pass gate is held at VIN,
VFB is tied to VREF and PGOOD is low. After EN rises, the sequencer counts clocks.

| step | clocks | what happens |
|---|---|---|
| sync | 2 | EN passes a two-flop synchroniser |
| BIAS | 2 | the bias starts; VFB is still tied to VREF, so the amplifier sits balanced |
| PRE | 2 | the SC plates and VFB are precharged to VREF, the amplifier's output is preset, the comparator starts |
| RUN | about 10 | the loop closes and the divider runs; VOUT rises in a staircase, each stair two thirds of the last |
| GOOD | | PGOOD rises on the first clock that samples a high comparator decision |

The staircase starts from wherever VOUT stands, with no reference ramp, and each stair stops short of
1.2 V by twice its own size. The highest VOUT during wake-up is given by the wakeup_overshoot row below.
The wake-up fails the 1.26 V limit at ss_cold from about 0.15 to 0.5 mA, with peaks higher than at 0.5 mA, and at
VIN 1.98 V, -40 C on slow transistors from 0.1 to 1 mA, because VOUT rings for a few clock periods as the
loop closes (row wakeup_overshoot_midload, open).

The PGOOD comparator compares a tap of VOUT (0.6/1.104 of it) with VREF on each falling CLK edge and
holds its decision in a latch. PGOOD falls on the clock edge that samples the fourth low decision in a
row, so it is low within 4.5 us of VOUT falling below the trip point of 1.104 V.
"""

PINS = """\
## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | the only supply; logic, clock phases and switch drive run from it |
| VSS | ground | 0 V | substrate ground |
| VOUT | output | 1.200 V | 50 uA to 5 mA, with 100 pF of on-chip decoupling outside the macro |
| VREF | input | 0.600 V | the chip's reference; VOUT = 2 x VREF |
| CLK | input | VIN logic, 1 MHz | clocks the SC divider, the sequencer and the PGOOD comparator |
| EN | input | VIN logic, asynchronous | low: power-down and the sequencer's reset, PGOOD low at once |
| PGOOD | output | VIN logic | high once VOUT is in regulation, low after four consecutive low decisions; during the open wake-up ringing at ss_cold (row wakeup_overshoot_midload) it can rise before VOUT is in regulation |

## Conditions of use

| parameter | condition |
|---|---|
| VIN | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| load at VOUT | 50 uA to 5 mA |
| decoupling at VOUT | 100 pF on chip, outside the macro |
| VREF | 0.600 V, driven through about 10 kohm |
| CLK | 1 MHz, VIN logic levels |

EN is the macro's reset. It must stay low until VIN has reached 1.62 V, for example driven by the
always-on domain's power-on reset. CLK must run whenever EN is high, because the divider, the sequencer
and the PGOOD comparator all work on it, and with a stopped clock PGOOD would not fall. An internal
power-on reset and a clock-loss detector are further work.
"""


def document(root, run, ci_log=None):
    specs, _, corners = results_table.configuration(root)
    pending = read_pending(root, specs)
    corner_list, _, locked = project(root)

    lines = ["# nowell-rail: 1.2 V capless LDO for SKY130", "",
             f"Generated by doc/datasheet.py (`make datasheet`) from {run_line(root, run, ci_log)}. "
             "Do not edit it by hand.", "", DESIGN, PINS]

    lines += ["## Electrical characteristics", "",
              "The corners are those of the specification. VREF is 0.6 V through 10 kohm, CLK runs at 1 MHz and "
              "VOUT carries 100 pF in every bench.", "",
              "| corner | process | VIN, V | temperature, C | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corner_list:
        spread = "typical" if corner.get("res", "typical") == corner.get("cap", "typical") == "typical" \
            else f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {spread} |")
    lines += ["",
              "Every figure below is from the sign-off run named at the top. Min and max are taken over the row's "
              "corners, and over its mismatch seeds where it has them. Typ is the figure at tt without mismatch, "
              "from whichever row of the run measured it. The netlist column says what was simulated: "
              "\"schematic\" with the drawn leaves named where they ran from their extracted layouts (Magic, "
              "capacitance only), the RTL, or the model. A stretch row is printed and gates nothing. Where some "
              "runs of a row printed no figure, the conditions name them and min, typ and max are those of the "
              "runs that did.", ""]
    table = characteristics(run, root, specs, corners, pending)
    lines += ["### Rows of the specification", ""] + HEADER
    lines += [line for spec in specs if spec["name"] in locked for line in table[spec["name"]]]
    lines += ["", "### The project's own rows", "",
              "These rows come from the design reviews of the plan. They hold the design to cases that the "
              "specification's rows do not name.", ""] + HEADER
    lines += [line for spec in specs if spec["name"] not in locked for line in table[spec["name"]]]

    lines += ["", "## Typical curves", "",
              "Each curve names the target and the run that drew it. The bench curves are at tt without mismatch.",
              ""]
    lines += curves(root, run, pending)

    lines += ["## What is not covered", "",
              "The items below stand open in signoff/pending, which every sign-off run prints. A row among them "
              "is not met in the run above, or has no bench yet. Each line gives the best figure so far and its "
              "cause.", "", "| open item | best figure and cause |", "|---|---|"]
    for key, reason in pending:
        if key.startswith("ldo:spec:"):
            item = f"row {key.removeprefix('ldo:spec:')}"
        elif key.startswith("stretch:"):
            item = f"stretch row {key.removeprefix('stretch:')}"
        elif key.startswith("review:"):
            item = f"review item {key.removeprefix('review:')}"
        else:
            item = f"part {key}"
        lines.append(f"| {item} | {cell(reason)} |")
    prose = [textwrap.fill(line, 110, break_long_words=False, break_on_hyphens=False)
             if line and line[0] not in "|#!" and "\n" not in line else line for line in lines]
    return "\n".join(prose) + "\n"


def main(root=ROOT, run=None, ci_log=None):
    run = run or os.path.join(root, "build", "signoff", "ldo")
    text = document(root, run, ci_log)
    with open(os.path.join(root, "doc", "datasheet.md"), "w") as f:
        f.write(text)


if __name__ == "__main__":
    main(ci_log=sys.argv[1] if len(sys.argv) > 1 else None)
