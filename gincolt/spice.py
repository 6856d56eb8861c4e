import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# kit inverter that gives bench inputs the edges and drive of a logic stage
BENCH_INVERTER = """.subckt bench_inverter vdd vss a y wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inverter
"""


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    directory: Path

    @property
    def includes(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def corner_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    needed = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
              "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [key for key in needed if not environ.get(key)]
    if missing:
        raise SimulationError("not run by signoff, missing " + ", ".join(missing))
    return Corner(
        name=environ["SIGNOFF_CORNER"],
        process=environ["SIGNOFF_PROCESS"],
        vdd=float(environ["SIGNOFF_VDD"]),
        temp=float(environ["SIGNOFF_TEMP"]),
        seed=environ.get("SIGNOFF_SEED", ""),
        header=Path(environ["SIGNOFF_HEADER"]),
        netlist=Path(environ["SIGNOFF_NETLIST"]),
        directory=Path(environ["SIGNOFF_DIR"]),
    )


# ngspice exits 0 after many failures, so its log is searched too
FAILURE_MARKERS = re.compile(
    r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|"
    r".*could not find a valid modelname|.*unknown subckt|.*measure .* failed|"
    r".*no such vector)",
    re.IGNORECASE | re.MULTILINE,
)


def check_log(text, name="ngspice"):
    match = FAILURE_MARKERS.search(text)
    if match:
        raise SimulationError(f"{name}: {match.group(0).strip()}")


def run(deck, name, directory, timeout=3600, echo=None):
    """Write deck as NAME.sp in directory, run ngspice in batch mode and return its log.

    With echo set, every line of the log that holds that marker is printed from the marker on
    as soon as ngspice writes it, so that a long run shows how far it has got."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    deck_path.write_text(deck)
    if echo is None:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck_path.name],
                cwd=directory, capture_output=True, text=True, timeout=timeout,
            )
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
        log, returncode = result.stdout + result.stderr, result.returncode
    else:
        log, returncode = _run_echoing(deck_path, timeout, echo, name)
    log_path.write_text(log)
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {returncode}, see {log_path}")
    check_log(log, name)
    return log


def _run_echoing(deck_path, timeout, marker, name):
    process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    expired = threading.Event()

    def kill():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, kill)
    timer.start()
    lines = []
    try:
        # text mode splits on the carriage returns of ngspice's own progress as well
        for line in process.stdout:
            lines.append(line)
            if marker in line:
                print(line[line.index(marker):].rstrip(), flush=True)
        returncode = process.wait()
    finally:
        timer.cancel()
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {timeout} s")
    return "".join(lines), returncode


def transient_control(step, stop, data, vectors, save=False):
    """Control lines of a fixed-step transient that writes vectors to data with wrdata."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if save:
        lines.append("save " + " ".join(vectors))
    lines += [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata {data} " + " ".join(vectors),
              ".endc", ".end"]
    return lines


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        if len(names) < 2:
            raise SimulationError(f"{path}: no vector names in the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} does not fit {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: data is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def read_measures(text):
    """The 'name = value' lines of an ngspice log, last value of each name."""
    values = {}
    for name, value in MEASURE_LINE.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            continue
    return values


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimulationError(f"figure {name} has no finite value")
        print(f"{prefix}{name} = {value:.6g}")
