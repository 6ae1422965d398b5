"""Running ngspice from the benches, under signoff or by hand."""

import atexit
import os
import re
import resource
import subprocess
import sys
import threading
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "onadcclock.limits.toml"
OSDI = "osdi {pdk}/asap7/models/osdi/bsimcmg.osdi"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|"
                   r"Can't find|could not find|unknown subckt|unknown model", re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    @property
    def rfactor(self):
        return float(self.params.get("rfactor", 1.0))

    @property
    def cfactor(self):
        return float(self.params.get("cfactor", 1.0))


CROSSINGS = {
    "slow_cold": Corner("slow_cold", "ss", 0.665, -40, {"rfactor": 1.2, "cfactor": 1.2, "cwire": 0.15e-15}),
    "slow_passives_low": Corner("slow_passives_low", "ss", 0.665, 125, {"rfactor": 0.8, "cfactor": 0.8, "cwire": 0.15e-15}),
    "fast_hot": Corner("fast_hot", "ff", 0.665, 125, {"rfactor": 0.8, "cfactor": 0.8, "cwire": 0.15e-15}),
    "fast_passives_high": Corner("fast_passives_high", "ff", 0.735, -40, {"rfactor": 1.2, "cfactor": 1.2, "cwire": 0.15e-15}),
}
# the locked corner whose run also measures each crossing
CROSSED_AT = {"ss": ("slow_cold", "slow_passives_low"), "ff": ("fast_hot", "fast_passives_high")}


def corners():
    """The locked corners, and the crossings that the osc bench measures inside its ss and ff runs."""
    table = tomllib.loads(LIMITS.read_text())
    locked = {entry["name"]: Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"], dict(entry.get("params", {})))
              for entry in table["corner"]}
    return locked | CROSSINGS


CPU_LINE = "# bench cpu minutes:"


def cpu_minutes():
    """CPU minutes of this process and the children it has waited for (ngspice, iverilog)."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN))) / 60


def report_cpu():
    print(f"{CPU_LINE} {cpu_minutes():.2f}", file=sys.stderr, flush=True)


_cpu_reported = []


def under_signoff():
    return "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ


def corner(name=None):
    """The corner of this run: signoff's, or a named one of the locked table when run by hand."""
    # a bench's run prints its own cpu at exit, which .ci/run adds up against the cpu table
    if under_signoff() and not _cpu_reported:
        _cpu_reported.append(atexit.register(report_cpu))
    if under_signoff() and name is None:
        params = {key[8:].lower(): float(value) for key, value in os.environ.items()
                  if key.startswith("SIGNOFF_") and key[8:].lower() in ("rfactor", "cfactor", "cwire")}
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), params)
    table = corners()
    name = name or os.environ.get("ONADCCLOCK_CORNER", "tt")
    if name not in table:
        raise SimulationError(f"no corner {name!r} in {LIMITS.name}; the corners are {', '.join(table)}")
    return table[name]


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / corner().name)
    path.mkdir(parents=True, exist_ok=True)
    return path


def kit():
    """The process kit's folder, from PDK_ROOT."""
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds asap7/models")
    if not (Path(pdk) / "asap7" / "models").is_dir():
        raise SimulationError(f"PDK_ROOT={pdk} holds no asap7/models")
    return pdk


def header(corner, where):
    """The lines that load models, temperature and corner parameters, and the blocks' netlist."""
    if under_signoff() and corner.name == os.environ.get("SIGNOFF_CORNER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    pdk = kit()
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm", f".temp {corner.temp}",
             f".param vdd={corner.vdd}"] + [f".param {key}={value}" for key, value in corner.params.items()]
    if under_signoff():
        lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    else:
        lines += [f'.include "{path}"' for path in sorted((ROOT / "blocks").glob("*.sp")) if path.stem != "pll"]
    # runs that share a folder start ngspice while another writes this file, so it is replaced whole
    init = where / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    init.write_text("set num_threads=1\nset ng_nomodcheck\n" + OSDI.format(pdk=pdk) + "\n")
    os.replace(init, where / ".spiceinit")
    return "\n".join(lines) + "\n"


def single_pass(body):
    """The deck with `quit` closing its control block: in batch mode ngspice runs the netlist's
    analysis again after a control block that ran it, when the deck has .meas lines."""
    lines = body.rstrip().split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends or any(line.strip().lower() == "quit" for line in lines):
        return body
    return "\n".join(lines[:ends[-1]] + ["quit"] + lines[ends[-1]:])


def run(deck, name, where, corner, minutes=30, want=()):
    """Run one deck in `where` and return its log. Any ngspice error, a missing
    figure named in `want`, or a transient that stopped early raises SimulationError."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    path = where / f"{name}.sp"
    title, _, body = deck.partition("\n")
    path.write_text(f"{title}\n{header(corner, where)}{single_pass(body)}\n.end\n")
    log = where / f"{name}.log"
    env = dict(os.environ)
    if not under_signoff():
        env["SPICE_USERINIT_DIR"] = str(where)
    text, code, seconds = ngspice(path, env, minutes)
    if code is None:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log.write_text(text)
    # the run's own cpu, which the bench's total cannot split between runs side by side
    (where / f"{name}.cpu").write_text(f"{seconds:.2f}\n")
    if found := ERROR.search(text):
        line = text[found.start():].split("\n", 1)[0]
        raise SimulationError(f"{name}: {line.strip()[:160]}; see {log}")
    if code != 0:
        raise SimulationError(f"{name}: ngspice exit code {code}; see {log}")
    for figure in want:
        if figure.lower() not in values(text):
            raise SimulationError(f"{name}: the figure {figure} is missing or failed; see {log}")
    return text


def ngspice(path, env, minutes):
    """Run ngspice on one deck: its output, its exit code (None after a time-out) and its own cpu seconds.

    stdout and stderr go to files of their own and are joined stdout first, since ngspice writes its
    notes to stderr at once while printed values wait in a buffer, and one file would interleave them."""
    outputs = [path.with_suffix(".stdout"), path.with_suffix(".stderr")]
    with open(outputs[0], "w") as out, open(outputs[1], "w") as err:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, env=env, stdout=out, stderr=err)
        timer = threading.Timer(minutes * 60, child.kill)
        timer.start()
        _, status, usage = os.wait4(child.pid, 0)
        timed_out = not timer.is_alive()
        timer.cancel()
        child.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(output.read_text(errors="replace") for output in outputs)
    for output in outputs:
        output.unlink()
    return text, None if timed_out else child.returncode, usage.ru_utime + usage.ru_stime


def values(text):
    """{name: last value} of the 'name = number' lines in an ngspice log; failed measures are left out."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    for name in re.findall(r"(?mi)^\s*(?:error: measure\s+|\.?meas\w*\s+\w+\s+)(\w+).*failed", text):
        found.pop(name.lower(), None)
    return found


def read_table(path, columns):
    """Columns of a wrdata file (time and value pairs written side by side)."""
    import numpy as np

    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(columns)}")
    keep = np.concatenate([np.diff(data[:, 0]) > 0, [True]])
    result = {"time": data[keep, 0]}
    for index, column in enumerate(columns):
        result[column] = data[keep, 2 * index + 1]
    return result


def printed_values(text, first=False):
    """{name: value} of the 'name = number' lines of an ngspice print, names in lower case; a name
    printed twice keeps its last value, or its first with `first`."""
    state = {}
    for node, value in re.findall(r"(?m)^([A-Za-z_][\w.]*) = ([-+0-9.eE]+)$", text):
        if not (first and node.lower() in state):
            state[node.lower()] = float(value)
    return state


def operating_point(netlist, name, where, corner):
    """Node voltages at the operating point of a netlist with no analysis of its own."""
    text = run(f"{netlist}\n.control\nop\nprint all\n.endc", name, where, corner)
    state = printed_values(text)
    if not state:
        raise SimulationError(f"{name}: the operating point printed no node voltage")
    return state


def ic_lines(state, skip=(), card=".ic"):
    """.ic (or .nodeset) cards for a dictionary of node voltages, a few nodes a line."""
    items = [f"v({node})={value:.6g}" for node, value in state.items() if node not in skip]
    return [f"{card} " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
