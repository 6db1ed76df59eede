import os
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CONFIG = Path("signoff/doors.toml")
REFERENCE_FLAG = "--reference"


class SimulationError(RuntimeError):
    pass


def corner_files():
    """Header and cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return header, netlist


def work_dir():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/work"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def project_osdi(config=CONFIG):
    """Compiled models that the configuration's [spice] osdi loads into every deck."""
    try:
        listed = tomllib.loads(Path(config).read_text())["spice"]["osdi"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise SimulationError(f"{config}: no readable [spice] osdi list ({err})") from err
    paths = [Path(path).resolve() for path in listed]
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"missing compiled model {path}; run make model")
    return paths


def write_spiceinit(folder, osdi=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise SimulationError(f"missing kit model {kit / name}")
        lines.append(f"osdi {kit / name}")
    for path in osdi:
        if not Path(path).is_file():
            raise SimulationError(f"missing compiled model {path}")
        lines.append(f"osdi {Path(path).resolve()}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name, timeout=1200, osdi=()):
    """Run one batch deck in folder, with the kit's compiled models and osdi; raise on any
    ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from err
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "fatal" in line.lower()
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): "
                              + "; ".join(bad[:3]) + f" (log {log})")
    return text


@dataclass(frozen=True)
class Solver:
    """Transient settings: one .option line and the largest time step."""
    options: str
    step_ps: float = None

    def __str__(self):
        text = self.options.replace("=", " ")
        return text if self.step_ps is None else f"{text}, step {self.step_ps:g} ps"


def reference_run(argv=None):
    """Whether the bench's command line asks for its reference decks (--reference)."""
    argv = sys.argv[1:] if argv is None else argv
    flags = [arg for arg in argv if arg.startswith("--")]
    if set(flags) - {REFERENCE_FLAG}:
        raise SimulationError(f"unknown option {', '.join(sorted(set(flags) - {REFERENCE_FLAG}))}, "
                              f"expected only {REFERENCE_FLAG}")
    return REFERENCE_FLAG in flags


def solvers(signoff, reference, fallbacks=(), argv=None):
    """The settings a transient bench tries in turn: its sign-off setting, then after a
    'timestep too small' the reference and each fallback; with --reference on its command
    line, or where the two are the same, the sign-off setting is left out."""
    tried = (reference,) + tuple(fallbacks)
    return tried if reference_run(argv) or signoff == reference else (signoff,) + tried


def run_first(write, folder, name, settings, timeout=1200, osdi=()):
    """Run the deck that write(setting) returns with each of settings in turn, each in its own
    folder tryN, until one does not stop with 'timestep too small'. Returns the folder of the
    run that finished and its setting."""
    for attempt, setting in enumerate(settings):
        run_folder = Path(folder) / f"try{attempt}"
        try:
            run(write(setting), run_folder, name, timeout, osdi)
        except SimulationError as err:
            if "timestep too small" not in str(err).lower():
                raise
            if attempt == len(settings) - 1:
                raise SimulationError(f"{name}: every one of {len(settings)} solver settings "
                                      f"stopped, the last with: {err}") from err
            continue
        return run_folder, setting


def finished(folder):
    """The last tryN folder of a run_first call, the one whose run finished."""
    tries = [int(path.name[3:]) for path in Path(folder).glob("try*") if path.name[3:].isdigit()]
    if not tries:
        raise SimulationError(f"{folder}: no try folder")
    return Path(folder) / f"try{max(tries)}"


def solver_text(setting, settings):
    """The solver that made a figure, as a bench prints it, and whether it was retried."""
    if setting == settings[0]:
        return f"solver {setting}"
    return f"solver {setting}, retried after {settings[0]} stopped with timestep too small"


def solver_line(label, setting, settings):
    return f"{label}: {solver_text(setting, settings)}"


def print_cpu():
    """CPU seconds, user and system, of the ngspice runs this bench started and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def run_all(calls, workers):
    """Each call of calls, a dict of key to (function, argument, ...), on a pool of workers
    threads, started in the dict's order; returns the results by key. On the first error the
    calls not yet started are cancelled and the error is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {key: pool.submit(*call) for key, call in calls.items()}
        try:
            return {key: job.result() for key, job in jobs.items()}
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise
