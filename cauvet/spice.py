import codecs
import os
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LEAVES = ["coarse", "fine1", "fine2", "bias", "pfd", "tdc", "divider", "outbuf"]

# hand runs outside signoff use the same corners as signoff/cauvet.limits.toml
CORNERS = {
    "typ": ("tt", 1.2, 25, "typ"),
    "slow": ("ss", 1.14, 125, "wcs"),
    "fast": ("ff", 1.26, -40, "bcs"),
}

# crossings of the specification's ranges, for hand runs of the block benches only
CROSSINGS = {
    "slow_cold": ("ss", 1.14, -40, "wcs"),
    "fast_hot": ("ff", 1.14, 125, "bcs"),
    "fast_wcs": ("ff", 1.26, -40, "wcs"),
    "slow_bcs": ("ss", 1.14, 125, "bcs"),
}
CORNERS.update(CROSSINGS)

# where temperature and supply move from each corner after lock: to the ends of the
# specification's ranges, with the corner's process and passives (make drift-points, outside CI)
DRIFTS = {
    "drift_typ_cold": ("tt", 1.2, -40, "typ"),
    "drift_typ_hot": ("tt", 1.2, 125, "typ"),
    "drift_typ_low": ("tt", 1.14, 25, "typ"),
    "drift_typ_high": ("tt", 1.26, 25, "typ"),
    "drift_typ_hot_low": ("tt", 1.14, 125, "typ"),
    "drift_typ_cold_high": ("tt", 1.26, -40, "typ"),
    "drift_slow_cold": ("ss", 1.14, -40, "wcs"),
    "drift_slow_high": ("ss", 1.26, 125, "wcs"),
    "drift_slow_cold_high": ("ss", 1.26, -40, "wcs"),
    "drift_fast_hot": ("ff", 1.26, 125, "bcs"),
    "drift_fast_low": ("ff", 1.14, -40, "bcs"),
    "drift_fast_hot_low": ("ff", 1.14, 125, "bcs"),
}
CORNERS.update(DRIFTS)


class SimulationError(RuntimeError):
    pass


def corner():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def vdd():
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner()][1]


def temperature():
    if "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_TEMP"])
    return CORNERS[corner()][2]


def header_lines():
    """Model, temperature and supply lines for a deck."""
    if "SIGNOFF_HEADER" in os.environ:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    process, supply, temp, rc = CORNERS[corner()]
    models = KIT / "libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{rc}",
        f".lib {models}/cornerCAP.lib cap_{rc}",
        f".temp {temp}",
        f".param vdd={supply}",
    ]


def netlist_lines():
    """The leaf cells: signoff's netlist, or the local xschem netlists for hand runs."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines = []
    for leaf in LEAVES:
        path = ROOT / "build/xschem" / f"{leaf}.spice"
        if not path.exists():
            raise SimulationError(f"missing netlist {path}: run make netlists")
        lines.append(f'.include "{path}"')
    return lines


def run_folder(name):
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs" / corner()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    return folder


# d_cosim only warns when its simulator cannot load the logic, and then runs with none
FAILURES = ("simulation interrupted", "timestep too small", "unable to open input file",
            "mismatched xspice/co-simulator")


def failed_lines(log):
    """The lines of an ngspice log that void the run."""
    return [line for line in log.splitlines()
            if line.lower().lstrip().startswith(("error", "fatal"))
            or any(failure in line.lower() for failure in FAILURES)]


# user and system CPU time of each ngspice process that has ended, as (run name, seconds)
CPU_TIMES = []
_CPU_LOCK = threading.Lock()


def reap(proc, name):
    """Wait for proc, record its CPU time under name and return its exit code."""
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    with _CPU_LOCK:
        CPU_TIMES.append((name, usage.ru_utime + usage.ru_stime))
    return proc.returncode


def ngspice(deck, folder, env, name):
    """One batch run of the deck file in folder, as (log, exit code); its output goes through files,
    so that the process can be reaped with its CPU time."""
    out_path, err_path = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env, stdout=out, stderr=err)
        returncode = reap(proc, name)
    log = out_path.read_text(errors="replace") + err_path.read_text(errors="replace")
    out_path.unlink()
    err_path.unlink()
    return log, returncode


def children_cpu():
    """User and system CPU time of every child process that has ended, s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_figures(prefix="cpu_s_"):
    """Printed figures of CPU_TIMES, one a run; a name run twice (a solver retry) is summed."""
    totals = {}
    for name, seconds in CPU_TIMES:
        totals[name] = totals.get(name, 0.0) + seconds
    return {f"{prefix}{name}": seconds for name, seconds in totals.items()}


def run(deck, folder, name, progress=None):
    """Run one ngspice deck in batch mode; raise SimulationError on any error.

    With progress (the transient's stop time, s) the run prints its simulated time at every tenth.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    if progress is None:
        log, returncode = ngspice(path.name, folder, env, name)
    else:
        log, returncode = _run_with_progress(path.name, folder, env, name, progress)
    (folder / f"{name}.log").write_text(log)
    bad = failed_lines(log)
    if returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed in {folder}: " + "; ".join(bad[:5]))
    return log


def say(text):
    """One line of progress in a single write, because benches run decks from several threads."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def reference_time(text):
    """The last simulated time (s) that ngspice reported in text, or None.

    Only reports ended by a carriage return or a newline count, since a read can cut one short.
    """
    values = []
    for piece in text.replace("\r", "\n").split("\n")[:-1]:
        head, _, value = piece.partition("Reference value :")
        if _ and not head.strip():
            try:
                values.append(float(value.split()[0]))
            except (IndexError, ValueError):
                continue
    return values[-1] if values else None


def _run_with_progress(deck, folder, env, name, stop):
    # stderr goes to a file, so that a full pipe never stalls ngspice while stdout is read
    err_path = folder / f"{name}.stderr"
    with open(err_path, "w") as err:
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env, stdout=subprocess.PIPE,
                                stderr=err)
        decoder = codecs.getincrementaldecoder("utf-8")(errors="replace")
        chunks, pending, tenth = [], "", 1
        for raw in iter(lambda: proc.stdout.read1(4096), b""):
            chunk = decoder.decode(raw)
            chunks.append(chunk)
            pending = (pending + chunk)[-512:]
            now = reference_time(pending)
            if now is not None and stop > 0 and now >= tenth * stop / 10:
                tenth = int(10 * now / stop) + 1
                say(f"{name}: {min(100, 10 * (tenth - 1))} % ({now * 1e9:.1f} of {stop * 1e9:.1f} ns)")
        returncode = reap(proc, name)
    log = "".join(chunks) + err_path.read_text()
    err_path.unlink()
    return log, returncode


def read_wrdata(path, names):
    """Read an ngspice wrdata file (time/value column pairs) into arrays keyed by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} signals")
    # wrdata can write a time point twice at a breakpoint; the first of the pair is kept
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    data = data[np.append(True, np.diff(time) > 0)]
    out = {"time": data[:, 0]}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    return out


def operating_point_failed(log):
    """Whether an ngspice log ended because no operating point was found."""
    text = log.lower()
    return "transient op failed" in text or "operating point could not be simulated" in text
