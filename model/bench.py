"""Model bench: parameters from the block benches, the Verilog-A model against the transistors at one corner."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "trim"))
import oscillator  # noqa: E402
import trim  # noqa: E402

BLOCK_BENCHES = ("integrator_k", "ampdet_gain", "fbmul_transfer", "bias_check")
POINTS = ((1, 1e-6), (1, 3e-6), (1, 5e-6), (0, 1e-6), (0, 3e-6), (0, 5e-6))  # (range, IO2)
NOMINAL_K = {1: 50e9, 0: 10e9}                          # Hz/A
CYCLES = 32
TRIM_IREF = 5e-6                                         # A, IREF of the trim procedure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# BLOCK BENCHES
def block_figures(name, folder, header, netlist):
    """Runs one block bench deck with the corner's header and cells, and returns its printed figures."""
    lines = (ROOT / "tb" / f"{name}.sp").read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or oscillator.FAILED.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    values = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, bench, name):
    if name not in values or not math.isfinite(values[name]):
        raise RuntimeError(f"{bench} printed no {name}")
    return values[name]


def parameters(folder, header, netlist):
    """Model parameters from the integrator, detector, feedback multiplier and bias benches."""
    found = {name: block_figures(name, folder, header, netlist) for name in BLOCK_BENCHES}
    integrator, detector, feedback, bias = (found[name] for name in BLOCK_BENCHES)
    kg = need(feedback, "fbmul_transfer", "kg_per_v")
    swing = min(need(detector, "ampdet_gain", "swing_up_v"), need(detector, "ampdet_gain", "swing_down_v"))
    return {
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
        "trim_offset": trim.OFFSET,
        "trim_units": round(1 / trim.STEP),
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


# MODEL AGAINST TRANSISTORS
def compare(folder, header, netlist, params, osdi):
    model_top, preamble = oscillator.model(params, osdi)
    frequency_errors = []
    amplitude_errors = []
    for range_, io2 in POINTS:
        expected = NOMINAL_K[range_] * io2
        name = f"r{range_}_io2_{io2 * 1e6:.0f}u"
        results = {}
        for kind, top, lead in (("model", model_top, preamble), ("transistors", oscillator.transistors(netlist), "")):
            record = oscillator.run(folder, f"{kind}_{name}", header, top, range_, io2, trim.MID, expected, CYCLES,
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
              f"{circuit['amplitude_sin_ua']:.4g} uA")
        print(f"freq_error_{name}_pct = {frequency_error:.4g}")
    print(f"freq_error_pct = {max(frequency_errors):.4g}")
    print(f"amp_error_pct = {max(amplitude_errors):.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true", help="write and print the parameters, run no oscillator")
    only = parser.parse_args().params_only
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    values = parameters(folder, header, netlist)
    params, osdi = write_model(folder, values)
    print(f"k_hi_khz_per_ua = {values['k_hi'] * 1e-9:.5g}")
    print(f"k_lo_khz_per_ua = {values['k_lo'] * 1e-9:.5g}")
    print(f"kp = {values['kp']:.4g}")
    print(f"ki_hi = {values['ki_hi']:.4g}")
    print(f"ki_lo = {values['ki_lo']:.4g}")

    # Code that puts the trim point (150 kHz at IO2 = 3 uA, IREF = 5 uA) on target, as the model has it:
    # K at 3 uA, the Io2 copy at 3 uA (midway between its 1 and 5 uA gains) and K's 1/sqrt(Io1) from io1_ref
    io2_gain = (values["io2_gain_low"] + values["io2_gain_ref"]) / 2
    io1_scale = math.sqrt(values["io1_ref"] / (values["io1_gain"] * TRIM_IREF))
    k_trim = values["k_hi"] * (1 + values["k_io2_mid"]) * io2_gain * io1_scale
    print(f"trim_code = {150e3 / (k_trim * 3e-6) / trim.STEP - trim.OFFSET:.4g}")
    if not only:
        compare(folder, header, netlist, params, osdi)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
