import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]

SOURCES = {
    "oscillator": "extracted integrators, schematic blocks",
    "integrator": "extracted",
    "model": "model",
}

# CURATED ROWS
# name: (group, parameter, conditions, worst side). The worst side is
# "high" or "low", or None where neither end is worse (printed parameters).
KNOWN = {
    "araso": {
        "trim_before": ("frequency", "Frequency error before trim", "code {mid}, IO2 = {io2_ua} uA, {high_khz} kHz target", "high"),
        "trim": ("frequency", "Frequency error after trim", "one code, {high_khz} kHz (range 1) and {low_khz} kHz (range 0)", "high"),
        "trim_slow_hot": ("frequency", "Frequency error after trim, slow and hot", "ss, 85 C, 3.0 V, wcs passives", "high"),
        "trim_fast_cold": ("frequency", "Frequency error after trim, fast and cold", "ff, -20 C, 3.0 V, bcs passives", "high"),
        "trim_span": ("frequency", "Trim span, lesser side of the nominal code", "codes 0 and 31, every Io2 output, IO2 = 1, 3, 5 uA", "low"),
        "linearity_typ": ("frequency", "Deviation from a straight line in IO2", "IO2 = 1 to 5 uA, five points a range", "high"),
        "linearity": ("frequency", "Deviation from a straight line in IO2", "IO2 = 1, 3, 5 uA, three points a range", "high"),
        "linearity_slow_hot": ("frequency", "Deviation from a straight line in IO2, slow and hot", "ss, 85 C, 3.0 V, wcs passives, three points a range", "high"),
        "supply_sensitivity": ("frequency", "Frequency shift with supply", "3.0 to 3.6 V, one code, 150 kHz", "high"),
        "drift_cold_pct": ("frequency", "Frequency change from 27 C to -20 C", "tt process, one code, 150 kHz", None),
        "drift_hot_pct": ("frequency", "Frequency change from 27 C to 85 C", "tt process, one code, 150 kHz", None),
        "model": ("model", "Model frequency against the transistors", "ten points: both ranges, IO2 = 1 to 5 uA, codes 0, {mid} and 31", "high"),
        "model_amplitude": ("model", "Model amplitude against the transistors", "same points, either output", "high"),
        "model_k_hi": ("model", "Model tuning constant K, range 1", "from the integrator benches", None),
        "model_k_lo": ("model", "Model tuning constant K, range 0", "from the integrator benches", None),
        "model_kp": ("model", "Model AGC proportional gain kp", "from the block benches", None),
        "model_ki_hi": ("model", "Model AGC integral gain ki, range 1", "per nominal w0, from the block benches", None),
        "model_ki_lo": ("model", "Model AGC integral gain ki, range 0", "per nominal w0, from the block benches", None),
        "model_supply_on": ("model", "Model supply monitor, rising threshold", "from bias_check on the bias schematic, EN high", None),
        "model_supply_off": ("model", "Model supply monitor, falling threshold", "from bias_check on the bias schematic, EN high", None),
        "model_k_reach": ("model", "Trim code needed by the model's K", "150 kHz at IO2 = 3 uA, range 1", None),
        "amplitude": ("amplitude", "Peak amplitude error against IREF", "untrimmed, IO2 = 1, 3, 5 uA, either output", "high"),
        "amplitude_mismatch": ("amplitude", "Peak amplitude error with mismatch", "range 1 top, fixed-seed samples", "high"),
        "supply_amplitude": ("amplitude", "Amplitude shift with supply", "3.0 to 3.6 V, one code, 150 kHz", "high"),
        "power_up_slow_amplitude": ("amplitude", "Amplitude error after a slow supply ramp", "supply ramp of 1 ms, EN tied high, range 1", "high"),
        "supply_dip_amplitude": ("amplitude", "Amplitude error after a supply dip", "VDD to 1.5 V for 10 us while running, EN high, range 1", "high"),
        "range_switch_amplitude": ("amplitude", "Amplitude error after a RANGE flip", "RANGE low and back while enabled", "high"),
        "thd": ("amplitude", "THD at 150 kHz", "worse output, harmonics 2 to 10", "high"),
        "thd_typ": ("amplitude", "THD at 150 kHz (stretch)", "worse output", "high"),
        "thd_span": ("amplitude", "THD at the ends of both ranges", "IO2 = 1, 3, 5 uA, worse output", "high"),
        "thd_ends": ("amplitude", "THD at the range ends", "10, 50 and 250 kHz at the internal Io2 that gives them", "high"),
        "thd_ends_slow_hot": ("amplitude", "THD at the range ends, slow and hot", "ss, 85 C, 3.0 V, wcs passives", "high"),
        "thd_ends_fast_cold": ("amplitude", "THD at the range ends, fast and cold", "ff, -20 C, 3.0 V, bcs passives", "high"),
        "thd_ends_typical_hot": ("amplitude", "THD at the range ends, typical and hot", "tt, 85 C, 3.0 V, typical passives", "high"),
        "thd_ends_fast_hot": ("amplitude", "THD at the range ends, fast and hot", "ff, 85 C, 3.0 V, bcs passives", "high"),
        "thd_mismatch": ("amplitude", "THD at 150 kHz with mismatch", "worse output, fixed-seed samples, typ the median", "high"),
        "thd_ends_mismatch": ("amplitude", "THD at the bottom of range 1 with mismatch", "worse output, IO2 for 50 kHz without mismatch, fixed-seed samples, typ the median", "high"),
        "quadrature": ("amplitude", "Quadrature error", "IOUT_COS leads IOUT_SIN by 90 deg", "high"),
        "quadrature_mismatch": ("amplitude", "Quadrature error with mismatch", "range 1 top, fixed-seed samples", "high"),
        "startup": ("startup", "Start-up from the EN edge to 5% of final amplitude", "top of each range, no initial conditions", "high"),
        "agc_stability": ("startup", "Envelope overshoot after the EN edge", "top of each range", "high"),
        "power_up_startup": ("startup", "Start-up from the supply ramp, EN tied high", "supply ramp of 1 us", "high"),
        "power_up_overshoot": ("startup", "Envelope overshoot, EN tied high", "supply ramp of 1 us", "high"),
        "power_up_slow_startup": ("startup", "Start-up from a slow supply ramp, EN tied high", "supply ramp of 1 ms, range 1", "high"),
        "supply_dip_recovery": ("startup", "Restart after a supply dip", "VDD to 1.5 V for 10 us while running, EN high, range 1, three phases", "high"),
        "range_switch_recovery": ("startup", "Settling after a RANGE flip", "to within 5%, while enabled", "high"),
        "disturbance_settling": ("startup", "Settling after an IREF or IO2 step", "IREF 5 to 4 uA, IO2 5 to 1 uA and back, range 1", "high"),
        "disturbance_overshoot": ("startup", "Envelope overshoot after an IREF or IO2 step", "same steps; counts only excursions on the far side of the first one. After IO2 steps from 1 to 5 uA the envelope rises above its settled level by more than 10% at tt and ff_hot, which fails the 10% limit.", "high"),
        "pulse_restart_cycles": ("startup", "Restart after a 3 us EN pulse", "while running, range 1", "high"),
        "pulse_restart_overshoot": ("startup", "Envelope overshoot after a 3 us EN pulse", "while running, range 1", "high"),
        "function_typ": ("startup", "Period-two error (one limit cycle)", "IO2 = 1 to 5 uA, five points a range", "high"),
        "function": ("startup", "Period-two error (one limit cycle)", "IO2 = 1, 3, 5 uA, three points a range", "high"),
        "supply": ("supply", "Supply current, running", "250 kHz, IO2 = IREF = 5 uA", "high"),
        "supply_bias": ("supply", "Supply current, bias", "250 kHz, IO2 = IREF = 5 uA", "high"),
        "supply_integrators": ("supply", "Supply current, both integrators", "250 kHz, IO2 = IREF = 5 uA", "high"),
        "supply_invmirror": ("supply", "Supply current, invmirror", "250 kHz, IO2 = IREF = 5 uA", "high"),
        "supply_fbmul": ("supply", "Supply current, both fbmul", "250 kHz, IO2 = IREF = 5 uA", "high"),
        "supply_ampdet": ("supply", "Supply current, ampdet", "250 kHz, IO2 = IREF = 5 uA", "high"),
        "en_low_supply": ("supply", "Supply current, EN low", "IO2 and IREF applied, after running", "high"),
        "en_low_output_sin": ("supply", "IOUT_SIN current, EN low", "after running", "high"),
        "en_low_output_cos": ("supply", "IOUT_COS current, EN low", "after running", "high"),
    },
    "integrator": {
        "excess_phase": ("integrator", "Excess phase of the integrator", "top of either range, IO2 = 5 uA", "high"),
    },
}

GROUPS = {
    "frequency": "Frequency and tuning",
    "amplitude": "Amplitude, distortion and quadrature",
    "startup": "Start-up and loop stability",
    "supply": "Supply current and enable",
    "model": "Verilog-A model",
    "integrator": "Drawn integrator",
}

FIGURES = {
    "oscillator": ("oscillator_tt.png", "Output currents from the EN edge",
                   "Both output currents at tt in range 1, with the EN edge at 5 us, the presets' slew from VDD "
                   "and 50 cycles (startup bench, transistors with both integrators extracted).", "plot-oscillator"),
    "spectrum": ("spectrum_150k.png", "Spectrum of IOUT_SIN at 150 kHz",
                 "FFT of IOUT_SIN over the last 10 settled cycles of the thd bench at tt, in dBc of the "
                 "fundamental (transistors with both integrators extracted). The THD in the plot is that of "
                 "IOUT_SIN alone, while the thd row takes the worse of both outputs.", "plot-spectrum"),
    "thd_io2": ("thd_io2.png", "THD over IO2",
                "THD of the worse output at the five tuning points of each range at tt, against IO2 as measured "
                "at the pin, from the tuning5 bench (transistors with both integrators extracted).", "plot-thd"),
    "supply": ("supply_blocks.png", "Supply current by block",
               "Mean supply current of each block at tt, 250 kHz, IO2 = IREF = 5 uA, from the supply bench "
               "(transistors with both integrators extracted).", "plot-supply"),
    "tuning_line": ("tuning_line.png", "Tuning line of both ranges",
                    "Frequency over IO2 at 21 points a range, code 13, at each corner, from the Verilog-A model "
                    "with its parameters from the block benches of that corner (doc/records/tuning_line.csv).",
                    "tuning-line"),
    "trim_codes": ("trim_codes.png", "Frequency over the trim codes",
                   "Frequency at every trim code in both ranges at IO2 = 3 uA, at each corner, from the Verilog-A "
                   "model (doc/records/trim_codes.csv). The dashed lines are the trim targets.", "trim-codes"),
    "layout": ("integrator_layout.png", "Integrator layout",
               "The drawn integrator with its capacitor bank, rendered from the GDS that layout/integrator.tcl "
               "draws.", "plot-layout"),
}

PLACEHOLDER = re.compile(r"\{\{\s*([a-z0-9_]+)\.([a-z0-9_]+)(?::([^}]*))?\s*\}\}")


class Failure(Exception):
    pass


# INPUTS
def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise Failure(f"{path}: {problem.strerror}") from None


def load_config(path):
    config = tomllib.loads(read_text(path))
    merged = {"corner": [], "spec": []}
    include = config.get("include")
    if include:
        inner = load_config(ROOT / include)
        merged["corner"] += inner["corner"]
        merged["spec"] += inner["spec"]
    merged["corner"] += config.get("corner", [])
    merged["spec"] += config.get("spec", [])
    return merged


def parse_where(text, corners, origin):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise Failure(f"{origin}: corner of '{text}' is not one of {', '.join(corners)}")
    place = {"corner": tokens[0], "at": {}, "sample": None}
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample" and rest and rest[0].isdigit():
            place["sample"] = int(rest.pop(0))
        elif re.fullmatch(r"[a-z_]+=[-+0-9.eE]+(meg|[fpnumk])?", token):
            key, value = token.split("=")
            place["at"][key] = value
        else:
            raise Failure(f"{origin}: cannot read '{token}' in '{text}'")
    return place


def read_values(path, config, name):
    corners = [corner["name"] for corner in config["corner"]]
    units = {spec["name"]: spec.get("unit") for spec in config["spec"]}
    rows = {}
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != HEADER:
        raise Failure(f"{path}: header {header}, expected {','.join(HEADER)}")
    for number, fields in enumerate(reader, start=2):
        origin = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise Failure(f"{origin}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, _ = (field.strip() for field in fields)
        if not re.fullmatch(r"[a-z][a-z0-9_]*", row):
            raise Failure(f"{origin}: row name '{row}'")
        try:
            number_value = float(value)
        except ValueError:
            raise Failure(f"{origin}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise Failure(f"{origin}: value '{value}'")
        if units.get(row) and units[row] != unit:
            raise Failure(f"{origin}: {row} in {unit}, the configuration gives {units[row]}")
        for other, known in KNOWN.items():
            if other != name and row in known:
                raise Failure(f"{origin}: {row} belongs to the {other} configuration")
        entries = rows.setdefault(row, [])
        if entries and entries[0]["unit"] != unit:
            raise Failure(f"{origin}: {row} in {unit} and in {entries[0]['unit']}")
        if any(entry["where"] == where for entry in entries):
            raise Failure(f"{origin}: {row} at '{where}' twice")
        entries.append({"where": where, "value": number_value, "unit": unit,
                        **parse_where(where, corners, origin)})
    if not rows:
        raise Failure(f"{path}: no rows")
    return rows


def read_plot_runs(path):
    runs = {}
    reader = csv.DictReader(read_text(path).splitlines())
    if reader.fieldnames != ["plot", "command", "commit", "circuit"]:
        raise Failure(f"{path}: header {reader.fieldnames}")
    for entry in reader:
        runs[entry["plot"]] = entry
    return runs


def trim_constants():
    sys.path.insert(0, str(ROOT / "trim"))
    import run_trim
    import trim
    ratios = [trim.ideal_ratio(code) for code in (0, trim.CODES - 1)]
    step = trim.second_code(trim.MID, 1.0, 2.0) - trim.MID
    return {
        "mid": trim.MID, "codes": trim.CODES, "last": trim.CODES - 1, "offset": trim.OFFSET,
        "units": round(1 / trim.STEP), "step": step,
        "ratio_min": f"{ratios[0]:.3g}", "ratio_max": f"{ratios[1]:.4g}",
        "lsb_pct": f"{100 * trim.STEP / trim.ideal_ratio(trim.MID):.2g}",
        "high_khz": f"{run_trim.HIGH['target'] / 1e3:g}", "low_khz": f"{run_trim.LOW['target'] / 1e3:g}",
        "io2_ua": f"{run_trim.HIGH['io2'] * 1e6:g}", "cycles": run_trim.CYCLES,
    }


# FIGURES OF ONE ROW
def number(value, spec=""):
    if value is None:
        return ""
    return format(value, spec) if spec else f"{value:.4g}"


def place_text(entry):
    parts = [entry["corner"]]
    for key, value in entry["at"].items():
        if key == "range":
            parts.append(f"range {value}")
        elif key == "temp":
            parts.append(f"{value} C")
        elif key == "vdd":
            parts.append(f"{value} V")
        elif key == "tramp":
            parts.append(f"{value[:-1]} ms ramp" if value.endswith("m") else f"{value} s ramp")
        elif key == "phase":
            parts.append(f"phase {value}")
        else:
            parts.append(f"{key} = {value}")
    if entry["sample"] is not None:
        parts.append(f"sample {entry['sample']}")
    return ", ".join(parts)


def limit_of(spec):
    if spec is None:
        return None, None
    if "max" in spec and "min" in spec:
        return "both", (spec["min"], spec["max"])
    if "max" in spec:
        return "max", spec["max"]
    if "min" in spec:
        return "min", spec["min"]
    return None, None


def outside(value, kind, bound):
    if kind == "both":
        return not bound[0] <= value <= bound[1]
    return value > bound if kind == "max" else value < bound


def limit_text(kind, bound):
    if kind == "both":
        return f"{bound[0]:g} to {bound[1]:g}"
    return f"{'at most' if kind == 'max' else 'at least'} {bound:g}"


def summarise(name, entries, spec, side):
    kind, bound = limit_of(spec)
    if kind == "max":
        side = "high"
    elif kind == "min":
        side = "low"
    values = [entry["value"] for entry in entries]
    typical = [entry for entry in entries if entry["corner"] == "tt" and entry["sample"] is None]
    samples = [entry["value"] for entry in entries if entry["corner"] == "tt" and entry["sample"] is not None]
    pick = min if side == "low" else max
    if typical:
        typ = pick(entry["value"] for entry in typical)
    else:
        typ = statistics.median(samples) if samples else None
    summary = {
        "min": min(values), "max": max(values), "unit": entries[0]["unit"], "typ": typ,
        "worst": None, "worst_at": "", "limit": "", "status": "printed", "verdict": "printed without a limit",
        "stretch": bool(spec and spec.get("stretch")), "count": len(entries),
    }
    if side:
        worst = pick(entries, key=lambda entry: entry["value"])
        summary["worst"] = worst["value"]
        summary["worst_at"] = place_text(worst)
    if kind:
        summary["limit"] = limit_text(kind, bound)
        misses = [entry for entry in entries if outside(entry["value"], kind, bound)]
        summary["status"] = "missed" if misses else "met"
        summary["verdict"] = ("missed at " + " and ".join(place_text(entry) for entry in misses)
                              if misses else "met at every corner")
    if summary["stretch"] and kind:
        summary["status"] += " (stretch)"
    return summary


# TABLES
def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


CHARACTERISTICS = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Worst at", "Limit", "Status", "Source"]


def source_of(configuration, name):
    if configuration == "integrator":
        return SOURCES["integrator"]
    if name.startswith("model"):
        return SOURCES["model"]
    return SOURCES["oscillator"]


def group_tables(data, constants):
    tables = {}
    for group in GROUPS:
        lines = []
        absent = []
        for configuration, known in KNOWN.items():
            for name, (where, parameter, conditions, _) in known.items():
                if where != group:
                    continue
                if name not in data[configuration]["summary"]:
                    binding = name in data[configuration]["specs"]
                    absent.append(f"{name} (a row of the sign-off configuration)" if binding else name)
                    continue
                summary = data[configuration]["summary"][name]
                lines.append([parameter, conditions.format(**constants), number(summary["min"]),
                              number(summary["typ"]), number(summary["max"]), summary["unit"],
                              summary["worst_at"], summary["limit"], summary["status"],
                              source_of(configuration, name)])
        text = table(CHARACTERISTICS, lines) if lines else ""
        if absent:
            note = f"Not in this run: {', '.join(absent)}."
            text = f"{text}\n\n{note}" if text else note
        tables[group] = text
    return tables


def other_table(data):
    lines = []
    for configuration, known in KNOWN.items():
        for name, summary in data[configuration]["summary"].items():
            if name in known:
                continue
            spec = data[configuration]["specs"].get(name)
            about = spec.get("about", "") if spec else "not a row of the configuration"
            lines.append([name, about, number(summary["min"]), number(summary["typ"]), number(summary["max"]),
                          summary["unit"], summary["worst_at"], summary["limit"], summary["status"],
                          source_of(configuration, name)])
    if not lines:
        return "Every row of this run has its place in the tables above."
    return table(["Row", "Meaning"] + CHARACTERISTICS[2:], lines)


def corners_table(config):
    lines = []
    for corner in config["corner"]:
        passives = corner.get("cap", "typical")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{corner['temp']:g}", passives])
    return table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], lines)


def figure(key, runs):
    path, title, text, target = FIGURES[key]
    if not (ROOT / "doc" / path).exists():
        print(f"datasheet: doc/{path} is missing, noted in the text", file=sys.stderr)
        return f"**{title}.** The figure {path} is not made yet, so it is missing here. {text}"
    run = runs.get(path)
    if run and run["command"] == "sign-off values":
        made = f"Made by `make {target}` from the rows of the sign-off run named at the top."
    elif run:
        circuit = ("with the circuit, benches and measurement scripts as committed" if run["circuit"] == "as committed"
                   else "with " + run["circuit"].removeprefix("changed ") + " changed from it")
        made = f"Made by `make {target}` (`{run['command']}`) on commit {run['commit']}, {circuit}."
    else:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", f"doc/{path}"], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip()
        made = (f"The picture was last committed in {commit}." if commit
                else "No run of this picture is recorded.")
    return f"![{title}]({path})\n\n*{title}.* {text} {made}"


# TRIM SWEEP ON THE MODEL
def trim_sweep(path, runs):
    """Per corner: the K offsets that the trim reaches and the worst error after trim among them."""
    reader = csv.DictReader(read_text(path).splitlines())
    fields = ["corner", "k_offset_pct", "error_before_pct", "code", "error_after_high_pct", "error_after_low_pct",
              "reachable", "verdict"]
    if reader.fieldnames != fields:
        raise Failure(f"{path}: header {reader.fieldnames}")
    corners = {}
    for entry in reader:
        try:
            offset = int(entry["k_offset_pct"])
            after = max(float(entry["error_after_high_pct"]), float(entry["error_after_low_pct"]))
        except (TypeError, ValueError):
            raise Failure(f"{path}: cannot read {entry}") from None
        if entry["reachable"] == "yes":
            corners.setdefault(entry["corner"], []).append((offset, after, entry["verdict"]))
    if not corners:
        raise Failure(f"{path}: no reachable offset")
    sentences = []
    for corner, entries in corners.items():
        offsets = [offset for offset, _, _ in entries]
        worst = max(entries, key=lambda entry: entry[1])
        misses = sum(verdict == "fail" for _, _, verdict in entries)
        sentences.append(f"At {corner} the trim reaches K offsets of {min(offsets)} to +{max(offsets)}%, and the "
                         f"worst error after trim is {worst[1]:.2f}% (offset {worst[0]:+d}%), with {misses} of "
                         f"{len(entries)} offsets above the limit.")
    run = runs.get("trim_codes.png")
    if not run:
        raise Failure("the run of make trim-codes is not in the plot record")
    return ("The trim procedure was run on the Verilog-A model for K offsets of -40 to +60% in steps of 1% "
            f"(`make trim-codes` on commit {run['commit']}, {path}), with the frequency table of each corner "
            "scaled by the offset. "
            + " ".join(sentences))


# DRIFT AT ONE CODE
def drift_text(summary):
    """The drift rows beside the trim accuracy, or a plain statement that the run lacks them."""
    names = ("drift_cold_pct", "drift_hot_pct")
    if any(name not in summary or summary[name]["typ"] is None for name in names):
        return "The drift rows (drift_cold_pct and drift_hot_pct) are not in this run."
    cold, hot = (summary[name]["typ"] for name in names)
    return ("The trim holds at the temperature where it was chosen. At one code and typical process the frequency "
            f"moves by {cold:+.1f}% from 27 C to -20 C and by {hot:+.1f}% from 27 C to 85 C (drift bench of the "
            "sign-off run), so a part trimmed once at room temperature is far outside the trim accuracy at the ends "
            "of the temperature range.")


# README RESULTS
README_START = "<!-- {}: written by make datasheet (tools/datasheet.py) -->"
README_END = "<!-- end of {} -->"
BUDGET = [("bias", "bias: input mirrors, IB and Io1 references, presets", 55),
          ("integrators", "two integrators: states and copies, square-root cells, multiplier/dividers", 170),
          ("invmirror", "invmirror", 15), ("fbmul", "two fbmul", 20), ("ampdet", "ampdet: two squarers and the PI control", 25)]
RESERVE = 65


def readme_table(data):
    """Worst value of every row at each corner, in the configuration's order."""
    lines = []
    for configuration in data.values():
        corners = [corner["name"] for corner in configuration["config"]["corner"]]
        for name, spec in configuration["specs"].items():
            summary = configuration["summary"].get(name)
            if summary is None:
                continue
            entries = configuration["rows"][name]
            kind, _ = limit_of(spec)
            pick = min if kind == "min" else max
            cells = []
            for corner in corners:
                values = [entry["value"] for entry in entries if entry["corner"] == corner]
                cells.append(number(pick(values)) if values else "")
            unit = f" ({summary['unit']})" if summary["unit"] else ""
            lines.append([f"{name}{unit}", spec["figure"].split(".")[0], summary["limit"], *cells,
                          summary["status"], source_of(configuration["name"], name)])
    return table(["row", "bench", "limit", "tt", "ss_cold", "ff_hot", "status", "source"], lines)


def budget_table(data):
    """The plan's supply budget beside the supply rows of the run, at tt."""
    summary = data["araso"]["summary"]
    lines = []
    for block, text, planned in BUDGET:
        row = f"supply_{block}"
        if row not in summary or summary[row]["typ"] is None:
            raise Failure(f"supply budget: {row} at tt is not in the run")
        lines.append([text, planned, number(summary[row]["typ"], ".1f")])
    if "supply" not in summary or summary["supply"]["typ"] is None:
        raise Failure("supply budget: supply at tt is not in the run")
    lines.append(["reserve", RESERVE, ""])
    lines.append(["total", sum(planned for _, _, planned in BUDGET) + RESERVE, number(summary["supply"]["typ"], ".1f")])
    return table(["block", "planned (uA)", "measured (uA)"], lines)


def write_readme(path, data, run):
    text = read_text(path)
    results = f"{run}\n\n{readme_table(data)}"
    for block, content in (("results table", results), ("supply table", budget_table(data))):
        start, end = README_START.format(block), README_END.format(block)
        if text.count(start) != 1 or text.count(end) != 1:
            raise Failure(f"{path}: the markers of the {block} are missing")
        head, rest = text.split(start)
        _, tail = rest.split(end)
        text = f"{head}{start}\n{content}\n{end}{tail}"
    Path(path).write_text(text)


# TEMPLATE
def fill(template, data, constants, tables, extra):
    summaries = {}
    for configuration in data.values():
        summaries.update(configuration["summary"])

    def replace(match):
        scope, field, spec = match.group(1), match.group(2), match.group(3) or ""
        if scope == "table":
            if field not in tables:
                raise Failure(f"template: no table {field}")
            return tables[field]
        if scope == "text":
            if field not in extra:
                raise Failure(f"template: no text {field}")
            return extra[field]
        if scope == "procedure":
            if field not in constants:
                raise Failure(f"template: no trim constant {field}")
            return str(constants[field])
        if scope not in summaries:
            raise Failure(f"template: row {scope} is not in the run")
        summary = summaries[scope]
        if field not in summary:
            raise Failure(f"template: no field {field} of {scope}")
        value = summary[field]
        if value is None:
            raise Failure(f"template: {scope} has no {field} value")
        return number(value, spec) if isinstance(value, float) else str(value)

    return PLACEHOLDER.sub(replace, template)


def main():
    parser = argparse.ArgumentParser(description="Writes the ARASO datasheet from sign-off values.")
    parser.add_argument("--araso", default="doc/records/araso_values.csv")
    parser.add_argument("--integrator", default="doc/records/integrator_values.csv")
    parser.add_argument("--run", default="doc/records/signoff_run.md")
    parser.add_argument("--plots", default="doc/records/plots.csv")
    parser.add_argument("--template", default="doc/datasheet.template.md")
    parser.add_argument("--sweep", default="doc/records/trim_sweep.csv")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md", help="file whose results table is rewritten")
    arguments = parser.parse_args()

    configs = {"araso": ROOT / "signoff/araso.toml", "integrator": ROOT / "signoff/integrator.toml"}
    files = {"araso": arguments.araso, "integrator": arguments.integrator}
    data = {}
    for name, path in configs.items():
        config = load_config(path)
        specs = {spec["name"]: spec for spec in config["spec"]}
        rows = read_values(files[name], config, name)
        summary = {row: summarise(row, entries, specs.get(row), KNOWN[name].get(row, (None,) * 4)[3])
                   for row, entries in rows.items()}
        data[name] = {"name": name, "config": config, "specs": specs, "summary": summary, "rows": rows}

    constants = trim_constants()
    signoff_run = " ".join(read_text(arguments.run).split())
    if not signoff_run:
        raise Failure(f"{arguments.run}: empty")
    runs = read_plot_runs(arguments.plots)

    tables = group_tables(data, constants)
    tables["other"] = other_table(data)
    tables["corners"] = corners_table(data["araso"]["config"])
    extra = {key: figure(key, runs) for key in FIGURES}
    extra["trim_sweep"] = trim_sweep(arguments.sweep, runs)
    extra["drift"] = drift_text(data["araso"]["summary"])
    extra["run"] = signoff_run
    extra["values"] = f"{arguments.araso} and {arguments.integrator}"
    command = "make datasheet" if arguments.out == "doc/datasheet.md" else "python3 tools/datasheet.py"
    extra["command"] = command

    text = fill(read_text(arguments.template), data, constants, tables, extra)
    Path(arguments.out).write_text(text)
    write_readme(arguments.readme, data, signoff_run)
    print(f"datasheet: {arguments.out} from {arguments.araso} and {arguments.integrator}")


if __name__ == "__main__":
    try:
        main()
    except Failure as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        sys.exit(1)
    except (tomllib.TOMLDecodeError, ImportError, AttributeError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        sys.exit(1)
