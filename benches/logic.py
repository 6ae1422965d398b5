"""Logic bench: the reset test of pll_control in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from onadcclock import spice  # noqa: E402

RESET_TEST = ROOT / "tests" / "rtl" / "reset_test.sv"
# the co-simulation wrapper is the loop bench's, not part of pll_control
SOURCES = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "integrator_cosim.sv")
PORT_LINE = re.compile(r"(\w+) unknown bits: (\d+)")
CHECKS_LINE = re.compile(r"checks = (\d+)")
TOTAL_LINE = re.compile(r"reset_unknowns = (\d+)")
PORTS = ("bus_data_out", "m", "band", "trim", "ip_trim", "ip_enable", "coarse_sink", "fine_sink", "locked",
         "search_failed")
LEAST_CHECKS = 2000


class LogicError(RuntimeError):
    pass


def reset_unknowns(log, ports=PORTS, least_checks=LEAST_CHECKS):
    """The reset test's log: (unknown bits of each port, total). Every port, the check count and the total must be
    there, and the total must be their sum."""
    found = {}
    checks = total = None
    for line in log.splitlines():
        line = line.strip()
        if not line or line.startswith(("VCD info", "WARNING")):
            continue
        if match := PORT_LINE.fullmatch(line):
            if match[1] in found:
                raise LogicError(f"port {match[1]} reported twice")
            found[match[1]] = int(match[2])
        elif match := CHECKS_LINE.fullmatch(line):
            checks = int(match[1])
        elif match := TOTAL_LINE.fullmatch(line):
            total = int(match[1])
        else:
            raise LogicError(f"unparsed line in the reset test's log: {line!r}")
    missing = [port for port in ports if port not in found]
    if missing:
        raise LogicError(f"the reset test reported no count for {', '.join(missing)}")
    if set(found) - set(ports):
        raise LogicError(f"the reset test reported unknown ports {sorted(set(found) - set(ports))}")
    if checks is None or checks < least_checks:
        raise LogicError(f"the reset test made {checks} checks, fewer than {least_checks}")
    if total is None:
        raise LogicError("the reset test printed no total")
    if total != sum(found.values()):
        raise LogicError(f"the reset test's total {total} is not the sum of its ports, {sum(found.values())}")
    return found, total


def run_reset_test(where, sources=SOURCES, bench=RESET_TEST):
    """Compile and run the reset test in Icarus; returns its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    image = where / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(bench),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (where / "reset_test.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"the reset test stopped with status {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    return ran.stdout


def main():
    spice.corner()
    where = spice.folder() / "logic"
    where.mkdir(parents=True, exist_ok=True)
    ports, total = reset_unknowns(run_reset_test(where))
    print("# logic: pll_control in Icarus, reset held for 4 reference and 4 feedback cycles and then released, "
          "every output checked on each of 2000 reference cycles")
    for port, count in ports.items():
        print(f"# {port}: {count} unknown bits")
    print(f"reset_unknowns = {total}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
