"""Each bench's CPU minutes over its corners and its faults' reruns, from the command logs of a signoff run,
against its line of the CPU table."""

import re
import sys
from pathlib import Path

from onadcclock.spice import CPU_LINE

# the plan's cpu table (Verification), nominal minutes over all corners
TABLE = [("loop (three corners)", ("loop",), 80), ("osc", ("osc",), 10), ("dac, with its planted fault's reruns", ("dac",), 5),
         ("mismatch", ("mismatch",), 10), ("detector and divider", ("detector", "divider"), 10), ("model, with the jitter runs", ("model",), 18),
         ("logic (reset test, cocotb cases) and its fault", ("logic",), 6)]
CORNERS = ("tt", "ss", "ff")
LINE = re.compile(rf"^{re.escape(CPU_LINE)} ([0-9.]+)\s*$", re.M)


class CpuError(RuntimeError):
    pass


def bench_minutes(logs):
    """{bench: minutes} from command logs at .../BENCH/CORNER/command.log; a log without its line fails."""
    totals = {}
    for log in logs:
        found = LINE.findall(Path(log).read_text(errors="replace"))
        if len(found) != 1:
            raise CpuError(f"{log}: {len(found)} cpu lines, not one")
        bench = Path(log).parent.parent.name
        totals[bench] = totals.get(bench, 0.0) + float(found[0])
    return totals


def table(totals):
    """Rows (line, minutes, budget, within) for every line of the table; a bench that did not run fails."""
    rows = []
    for name, benches, budget in TABLE:
        missing = [bench for bench in benches if bench not in totals]
        if missing:
            raise CpuError(f"no command log of bench {', '.join(missing)}")
        minutes = sum(totals[bench] for bench in benches)
        rows.append((name, minutes, budget, minutes <= budget))
    return rows


def bench_logs(folder):
    """Command logs of the table's benches at the locked corners, outside the folders of `signoff sim` runs."""
    benches = {bench for _, names, _ in TABLE for bench in names}
    return sorted(log for log in Path(folder).glob("**/command.log")
                  if log.parent.name in CORNERS and log.parent.parent.name in benches
                  and not any(".sim." in part for part in log.parts))


def main(folder):
    logs = bench_logs(folder)
    if not logs:
        raise CpuError(f"no command log under {folder}")
    for name, minutes, budget, within in table(bench_minutes(logs)):
        print(f"bench cpu minutes: {name}: {minutes:.1f} (line {budget}{'' if within else ', over'})")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (CpuError, OSError, IndexError) as error:
        sys.exit(f"benchcpu: {error}")
