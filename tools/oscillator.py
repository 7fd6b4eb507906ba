"""One enabled run of the ARASO top at one operating point, on the transistors or on the model."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILED = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted due to error|timestep too small", re.I | re.M)

DECK = """ARASO point {name}: range {range}, IO2 {io2:g} A, code {code}
{preamble}.include {header}
{top}
.param range={range} io2={io2} iref={iref} code={code}
.param ten={ten} toff=1 ton2=2 tr1=1 tr2=2
.csparam tstop={tstop}
.csparam tmax={tmax}
.include {root}/tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso
.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch viref#branch vio2#branch
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(en) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
"""


def transistors(netlist):
    return f".include {netlist}\n.include {ROOT}/spice/araso.spice"


def model(params, osdi):
    """Top lines and preamble that put the Verilog-A model in place of the transistors."""
    return (f".include {params}\n.include {ROOT}/model/araso_pins.spice",
            f".control\npre_osdi {osdi}\n.endc\n")


def run(folder, name, header, top, range_, io2, code, expected_hz, cycles, iref=5e-6, ten=5e-6, preamble="",
        points=105):
    """Writes and runs one deck in folder and returns the path of its record. The step is 1/points of the
    expected period: 105 leaves at least 100 a cycle where the run lands within 5% of expected_hz."""
    folder = Path(folder)
    text = DECK.format(name=name, preamble=preamble, header=header, top=top, range=range_, io2=io2, iref=iref,
                       code=code, ten=ten, tstop=ten + cycles / expected_hz, tmax=1 / (points * expected_hz),
                       root=ROOT)
    (folder / f"{name}.sp").write_text(text)
    record = folder / f"{name}.dat"
    record.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not record.exists() or FAILED.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}, see {folder / name}.log")
    return record


def figures(record, tool="point.tcl"):
    """The name = value lines that a measurement script prints for a record."""
    done = subprocess.run(["tclsh", str(ROOT / "tools" / tool), str(record)], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{Path(record).name}: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        values[name.strip()] = float(value)
    return values
