"""Model bench: parameters from the block benches, the Verilog-A model against the transistors at one corner."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "trim"))
import oscillator  # noqa: E402
import trim  # noqa: E402

BLOCK_BENCHES = ("integrator_k", "ampdet_gain", "fbmul_transfer", "bias_check")
POINTS = (                                               # (range, IO2, code)
    (1, 1e-6, trim.MID), (1, 2e-6, trim.MID), (1, 3e-6, trim.MID), (1, 4e-6, trim.MID), (1, 5e-6, trim.MID),
    (1, 3e-6, 0), (1, 3e-6, 31),
    (0, 1e-6, trim.MID), (0, 3e-6, trim.MID), (0, 5e-6, trim.MID),
)
NOMINAL_K = {1: 50e9, 0: 10e9}                          # Hz/A
SETTLED_CYCLES = 28                                      # run after the release: the transistors' start-up (up to 12.5 cycles) and the 15 judged cycles
LATE_CYCLES = 16                                         # added once to a run that settled too late for its window
POWER_UP_WINDOW = 60e-6                                  # s after the supply ramp, past the release at every corner
OUT_GAIN = 2                                             # output copy over IB (1 + i), as in the model
TRIM_IREF = 5e-6                                         # A, IREF of the trim procedure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+((?:spice|tb)/\S+)\s*$")


# BENCH DECKS
def deck_text(name, header, netlist, settings=(), replace=None):
    """A bench deck with the corner's header and cells, project includes made absolute, .param lines
    added after the header and whole lines replaced."""
    lines = (ROOT / "tb" / f"{name}.sp").read_text().splitlines()
    replace = dict(replace or {})
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            line = f".include {ROOT / match.group(1)}"
        if line in replace:
            line = replace.pop(line)
        body.append(line)
    if replace:
        raise RuntimeError(f"{name}.sp has no line {next(iter(replace))!r}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *settings, *body]) + "\n"


def parse_figures(text):
    """The name = number lines of a run's output; later lines overwrite earlier ones."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def bench_figures(name, folder, header, netlist, settings=(), replace=None):
    """Runs one bench deck at the corner and returns its printed figures."""
    (folder / f"{name}.sp").write_text(deck_text(name, header, netlist, settings, replace))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or oscillator.FAILED.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    return parse_figures(done.stdout)


def need(values, bench, name):
    if name not in values or not math.isfinite(values[name]):
        raise RuntimeError(f"{bench} printed no {name}")
    return values[name]


# TRIM WEIGHTS
def trim_ratios(values):
    """The Io2 copy over the IO2 pin current at codes 0 to 31, as bias_check prints them."""
    return [need(values, "bias_check", f"trim_ratio_{code}") for code in range(trim.CODES)]


def trim_weights(ratios):
    """Base and per-bit weights of the trim by least squares over all 32 codes, and the largest
    difference of the fit from a measured ratio in percent.

    Over a full binary set of codes the fit is exact in closed form: a bit's weight is the mean
    ratio with the bit set less the mean with it clear."""
    if len(ratios) != trim.CODES or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise ValueError("the trim needs 32 positive ratios")
    weights = []
    for bit in range(5):
        on = [ratio for code, ratio in enumerate(ratios) if code >> bit & 1]
        off = [ratio for code, ratio in enumerate(ratios) if not code >> bit & 1]
        weights.append(sum(on) / len(on) - sum(off) / len(off))
    base = sum(ratios) / len(ratios) - sum(weights) / 2
    misfit = max(abs(trim_ratio(base, weights, code) / ratio - 1) * 100 for code, ratio in enumerate(ratios))
    return base, weights, misfit


def trim_ratio(base, weights, code):
    return base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def code_for_ratio(ratios, wanted):
    """Continuous code at which the ratio, linear between codes and beyond the ends, reaches wanted."""
    last = len(ratios) - 1
    if last < 1 or any(high <= low for low, high in zip(ratios, ratios[1:])):
        raise ValueError("the trim ratios do not rise with the code")
    for code in range(last):
        low, high = ratios[code], ratios[code + 1]
        if wanted <= high or code == last - 1:
            return code + (wanted - low) / (high - low)


# PARAMETERS
def parameters(folder, header, netlist, card=True):
    """Model parameters from the block benches and, for a whole card, the power_up, en_low and supply
    benches at the corner."""
    found = {name: bench_figures(name, folder, header, netlist) for name in BLOCK_BENCHES}
    integrator, detector, feedback, bias = (found[name] for name in BLOCK_BENCHES)
    kg = need(feedback, "fbmul_transfer", "kg_per_v")
    swing = min(need(detector, "ampdet_gain", "swing_up_v"), need(detector, "ampdet_gain", "swing_down_v"))
    base, weights, misfit = trim_weights(trim_ratios(bias))
    values = {
        "k_hi": need(integrator, "integrator_k", "k_hi_khz_per_ua") * 1e9,
        "k_lo": need(integrator, "integrator_k", "k_lo_khz_per_ua") * 1e9,
        "k_io2": need(integrator, "integrator_k", "k_io2_rise_pct") / 100,
        "k_io2_mid": need(integrator, "integrator_k", "k_io2_mid_pct") / 100,
        "io1_ref": need(integrator, "integrator_k", "io1_ua") * 1e-6,
        "kp": need(detector, "ampdet_gain", "kp_v") * kg,
        "ki_hi": need(detector, "ampdet_gain", "ki_est_hi") * kg,
        "ki_lo": need(detector, "ampdet_gain", "ki_est_lo") * kg,
        "gmax": need(feedback, "fbmul_transfer", "gmax"),
        "amplitude": 0.5 * need(detector, "ampdet_gain", "amp_ratio"),
        "integral_max": kg * swing,
        "io2_gain_low": need(bias, "bias_check", "io2_gain_1u"),
        "io2_gain_ref": need(bias, "bias_check", "io2_gain_5u"),
        "io1_gain": need(bias, "bias_check", "io1_gain"),
        "ib_gain": need(bias, "bias_check", "ib_gain"),
        "supply_on": need(bias, "bias_check", "supply_on_v"),
        "supply_off": need(bias, "bias_check", "supply_off_v"),
        "trim_base": base,
        **{f"trim_bit{bit}": weight for bit, weight in enumerate(weights)},
        "out_gain": OUT_GAIN,
    }
    if card:
        values.update(start_and_idle(folder, header, netlist, values["ib_gain"]))
    return values, misfit


def start_and_idle(folder, header, netlist, ib_gain):
    """Release, presets and idle currents from the transistor benches.

    power_up runs in the low range, whose 105 points a cycle are the cheaper ones, and stops once the
    release is past; its release and presets match the high range's within 1%."""
    window = {".param tstop={tramp + 50/fexp}": f".param tstop={1e-6 + POWER_UP_WINDOW:.6g}"}
    start = bench_figures("power_up", folder, header, netlist, settings=(".param range=0",), replace=window)
    off = bench_figures("en_low", folder, header, netlist)
    running = bench_figures("supply", folder, header, netlist)

    ib = ib_gain * need(start, "power_up", "iref_ua")
    return {
        "release_time": need(start, "power_up", "release_us") * 1e-6,
        "preset_time": max(need(start, "power_up", "preset_sin_us"), need(start, "power_up", "preset_cos_us")) * 1e-6,
        "preset_sin": need(start, "power_up", "preset_sin_ua") / (OUT_GAIN * ib) - 1,
        "preset_cos": need(start, "power_up", "preset_cos_ua") / (OUT_GAIN * ib) - 1,
        "idd_off": need(off, "en_low", "idd_ua") * 1e-6,
        "idd_run": (need(running, "supply", "idd_ua") - need(running, "supply", "iout_sin_ua")
                    - need(running, "supply", "iout_cos_ua")) * 1e-6,
    }


def write_model(folder, values):
    """The model card and the compiled model in folder."""
    card = " ".join(f"{name}={value:.6g}" for name, value in values.items())
    params = folder / "params.spice"
    params.write_text(f"* model parameters at this corner, written by model/bench.py\n"
                      f".model araso_params araso {card}\n")
    osdi = folder / "araso.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model/araso.va"), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.exists():
        raise RuntimeError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return params, osdi


def trim_code(values):
    """Code that puts the trim point (150 kHz at IO2 = 3 uA, IREF = 5 uA) on target, as the model has it:
    K at 3 uA, the Io2 copy at 3 uA (midway between its 1 and 5 uA gains) and K's 1/sqrt(Io1) from io1_ref,
    with the measured trim ratios relative to the nominal code."""
    io2_gain = (values["io2_gain_low"] + values["io2_gain_ref"]) / 2
    io1_scale = math.sqrt(values["io1_ref"] / (values["io1_gain"] * TRIM_IREF))
    k_trim = values["k_hi"] * (1 + values["k_io2_mid"]) * io2_gain * io1_scale
    weights = [values[f"trim_bit{bit}"] for bit in range(5)]
    ratios = [trim_ratio(values["trim_base"], weights, code) for code in range(trim.CODES)]
    return code_for_ratio(ratios, ratios[trim.MID] * 150e3 / (k_trim * 3e-6))


# MODEL AGAINST TRANSISTORS
def point_name(range_, io2, code):
    name = f"r{range_}_io2_{io2 * 1e6:.0f}u"
    return name if code == trim.MID else f"{name}_code{code}"


def compare(folder, header, netlist, params, osdi, release_time):
    model_top, preamble = oscillator.model(params, osdi)
    frequency_errors = []
    amplitude_errors = []
    for range_, io2, code in POINTS:
        expected = NOMINAL_K[range_] * io2 * trim.ideal_ratio(code)
        cycles = math.ceil(release_time * expected) + SETTLED_CYCLES
        name = point_name(range_, io2, code)
        results = {}
        for kind, top, lead in (("model", model_top, preamble), ("transistors", oscillator.transistors(netlist), "")):
            run = f"{kind}_{name}"
            try:
                record = oscillator.run(folder, run, header, top, range_, io2, code, expected, cycles, preamble=lead)
                results[kind] = oscillator.figures(record)
            except RuntimeError as problem:
                if "cycles after the start-up point" not in str(problem):
                    raise
                print(f"{run}: {problem}; run again with {LATE_CYCLES} more cycles")
                record = oscillator.run(folder, run, header, top, range_, io2, code, expected, cycles + LATE_CYCLES,
                                        preamble=lead)
                results[kind] = oscillator.figures(record)
        model, circuit = results["model"], results["transistors"]
        frequency_error = abs(model["freq_hz"] - circuit["freq_hz"]) / circuit["freq_hz"] * 100
        amplitude_error = max(abs(model[side] - circuit[side]) / circuit[side] * 100
                              for side in ("amplitude_sin_ua", "amplitude_cos_ua"))
        frequency_errors.append(frequency_error)
        amplitude_errors.append(amplitude_error)
        print(f"{name}: model {model['freq_hz']:.6g} Hz, transistors {circuit['freq_hz']:.6g} Hz, "
              f"{frequency_error:.3g}%; amplitude {model['amplitude_sin_ua']:.4g} against "
              f"{circuit['amplitude_sin_ua']:.4g} uA; start-up {model['cycles']:.3g} against "
              f"{circuit['cycles']:.3g} cycles")
        print(f"freq_error_{name}_pct = {frequency_error:.4g}")
        print(f"cycles_model_{name} = {model['cycles']:.4g}")
        print(f"cycles_transistors_{name} = {circuit['cycles']:.4g}")
    print(f"freq_error_pct = {max(frequency_errors):.4g}")
    print(f"amp_error_pct = {max(amplitude_errors):.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--params-only", action="store_true",
                      help="block benches alone: print K, the loop gains and the trim code, write no card")
    mode.add_argument("--card", action="store_true", help="write the whole card and the compiled model, run no oscillator")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    values, misfit = parameters(folder, header, netlist, card=not arguments.params_only)
    print(f"k_hi_khz_per_ua = {values['k_hi'] * 1e-9:.5g}")
    print(f"k_lo_khz_per_ua = {values['k_lo'] * 1e-9:.5g}")
    print(f"kp = {values['kp']:.4g}")
    print(f"ki_hi = {values['ki_hi']:.4g}")
    print(f"ki_lo = {values['ki_lo']:.4g}")
    print(f"trim_code = {trim_code(values):.4g}")
    print(f"trim_fit_error_pct = {misfit:.3g}")
    if arguments.params_only:
        return

    params, osdi = write_model(folder, values)
    print(f"supply_on_v = {values['supply_on']:.4g}")
    print(f"supply_off_v = {values['supply_off']:.4g}")
    print(f"release_us = {values['release_time'] * 1e6:.4g}")
    print(f"preset_us = {values['preset_time'] * 1e6:.4g}")
    print(f"preset_sin = {values['preset_sin']:.4g}")
    print(f"preset_cos = {values['preset_cos']:.4g}")
    print(f"idd_run_ua = {values['idd_run'] * 1e6:.4g}")
    print(f"idd_off_ua = {values['idd_off'] * 1e6:.4g}")
    if not arguments.card:
        compare(folder, header, netlist, params, osdi, values["release_time"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
