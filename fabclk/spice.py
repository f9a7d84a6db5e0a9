import os
import resource
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
ROOT = Path(__file__).resolve().parent.parent
STDCELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNER_LIBS = {
    "typical": dict(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt"),
    "slow": dict(mos="ss", res="wcs", cap="wcs", hbt="wcs", dio="ss"),
    "fast": dict(mos="ff", res="bcs", cap="bcs", hbt="bcs", dio="ff"),
    # crossings, run outside CI: passives at the other extreme from the transistors
    "slow_cold": dict(mos="ss", res="bcs", cap="bcs", hbt="wcs", dio="ss"),
    "fast_hot": dict(mos="ff", res="wcs", cap="wcs", hbt="bcs", dio="ff"),
}
CORNER_CONDITIONS = {
    "typical": (1.2, 27),
    "slow": (1.14, 125),
    "fast": (1.26, -40),
    "slow_cold": (1.14, -40),
    "fast_hot": (1.14, 125),
}


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """User and system CPU of this process and of every child it has reaped, ngspice runs included."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def with_cpu_figure(status):
    """Print the bench's CPU as its last figure when the bench ended well, and pass its status on.

    ngspice's own analysis time follows the wall clock, so the CPU comes from the reaped processes.
    """
    if status == 0:
        print(f"bench_cpu_s = {cpu_seconds():.6g}")
    return status


def header(corner="typical", mismatch=False):
    """Model lines for a deck of our own, as signoff's header gives them."""
    libs = CORNER_LIBS[corner]
    suffix = "_mismatch" if mismatch else ""
    vdd, temp = CORNER_CONDITIONS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{libs['mos']}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{libs['mos']}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{libs['res']}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{libs['cap']}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{libs['hbt']}{suffix}",
        f".lib {MODELS}/cornerDIO.lib dio_{libs['dio']}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


def prepare(folder):
    """Make a run folder that loads the kit's compiled models and finds the project's files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write(f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    return folder


def run(deck_text, folder, name="deck", timeout=None):
    """Run one ngspice deck in batch mode; raise on any failure."""
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    # ngspice exits 0 after many failures, so read its log as well; a singular-matrix
    # warning is left out because gmin or source stepping often recovers from it
    fatal = ("Error", "ERROR", "fatal", "Timestep too small", "doAnalyses: ")
    bad = [line for line in text.splitlines() if any(word in line for word in fatal)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: exit {result.returncode}: " + " | ".join(bad[:5]))
    return text
