"""Prescaler and divider on transistors at every divide ratio."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from onadcclock import measure, spice  # noqa: E402

REFERENCE_HZ = 250e6
RATIOS = range(8, 16)
SETTLE = 5e-9
PERIODS = 3
HIGH_MIN = 100e-12
INTERVAL_TOLERANCE = 0.05
# the retiming flops resolve within 9 ps of their clock edge at every corner
MARGIN_MIN = 15e-12

# retiming stages inside the divider, each with its clock and data inputs
STAGES = (("catch", "ringn", ("fbd", "midd")), ("retime", "ring", ("fbc", "midc")))
PROBES = ("ringn", "fbd", "midd", "fbc", "midc")
MARGINS = [f"{stage}_{side}_ps" for stage, _, _ in STAGES for side in ("setup", "hold")]
RAMP = 50e-12


def ring_period(ratio):
    return 1.0 / (2 * ratio * REFERENCE_HZ)


def deck(ratio, lag=0.0):
    period = ring_period(ratio)
    edge = 20e-12
    stop = SETTLE + (PERIODS + 1.2) / REFERENCE_HZ
    code = ratio - 8
    bits = [(code >> k) & 1 for k in range(3)]
    return f"""divider bench, m = {ratio}
.options method=trap
vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})
vdivider vdd_divider 0 pwl(0 0 {RAMP} {{vdd}})
vsource source 0 pulse(0 {{vdd}} {2 * RAMP} {edge} {edge} {period / 2 - edge} {period})

* two inverters give the clock real edges and a source impedance
Nsrc1p phasen source vdd vdd pmos_lvt l=20n nfin=2
Nsrc1n phasen source 0 0 nmos_lvt l=20n nfin=2
Nsrc2p phase phasen vdd vdd pmos_lvt l=20n nfin=3
Nsrc2n phase phasen 0 0 nmos_lvt l=20n nfin=3
{retiming_clock(lag, period, edge)}
xprescaler vdd 0 phase prescaled prescaledb prescaler
xdivider vdd_divider 0 prescaled ring m0 m1 m2 fb mid divider
vm0 m0 0 {{{bits[0]}*vdd}}
vm1 m1 0 {{{bits[1]}*vdd}}
vm2 m2 0 {{{bits[2]}*vdd}}

* the edge-pulse generators' input inverters
Nfbloadp fbload fb vdd vdd pmos_lvt l=20n nfin=2
Nfbloadn fbload fb 0 0 nmos_lvt l=20n nfin=2
Nmidloadp midload mid vdd vdd pmos_lvt l=20n nfin=2
Nmidloadn midload mid 0 0 nmos_lvt l=20n nfin=2

* dynamic flop nodes float at dc, so the run starts from a supply ramp, not an operating point
.tran 0.5p {stop} 0 1p uic
.meas tran supply_current avg i(vdivider) from={SETTLE} to={stop}
.meas tran end_level find v(fb) at={stop - 1e-12}
.control
run
wrdata waveforms_m{ratio}.txt v(ring) v(fb) v(mid) {" ".join(f"v(xdivider.{node})" for node in PROBES)}
.endc
"""


def retiming_clock(lag, period, edge):
    """The divider's ring input: the prescaler's clock itself, or a copy delayed by a share of the period."""
    if not lag:
        return "vring ring phase 0\n"
    return f"""vlate late 0 pulse(0 {{vdd}} {2 * RAMP + lag * period} {edge} {edge} {period / 2 - edge} {period})
Nlate1p laten late vdd vdd pmos_lvt l=20n nfin=2
Nlate1n laten late 0 0 nmos_lvt l=20n nfin=2
Nlate2p ring laten vdd vdd pmos_lvt l=20n nfin=3
Nlate2n ring laten 0 0 nmos_lvt l=20n nfin=3
"""


def transitions(time, wave, level):
    return np.sort(np.concatenate([measure.edges(time, wave, level, "rise"), measure.edges(time, wave, level, "fall")]))


def simulate(ratio, corner, where, lag=0.0):
    name = f"divider_m{ratio}"
    text = spice.run(deck(ratio, lag), name, where, corner, want=["supply_current", "end_level"])
    found = spice.values(text)
    table = spice.read_table(where / f"waveforms_m{ratio}.txt", ["ring", "fb", "mid", *PROBES])
    time = table["time"]
    level = corner.vdd / 2
    ring = measure.edges(time, table["ring"], level, "rise")
    fb = measure.edges(time, table["fb"], level, "rise")
    fb = fb[fb > SETTLE]
    mid = measure.edges(time, table["mid"], level, "rise")
    if len(fb) < PERIODS + 1:
        raise spice.SimulationError(f"{name}: {len(fb)} fb edges after start-up, {PERIODS + 1} needed")
    period = np.mean(np.diff(ring))

    count = int(max(measure.counts(ring, fb), key=lambda value: abs(value - 2 * ratio)))

    intervals = []
    for start, stop in zip(fb[:-1], fb[1:]):
        inside = mid[(mid > start) & (mid < stop)]
        if len(inside) != 1:
            raise spice.SimulationError(f"{name}: {len(inside)} mid edges in one fb period")
        intervals.append(inside[0] - start)
    interval = max(intervals, key=lambda value: abs(value / period - ratio))

    highs = []
    for wave in ("fb", "mid"):
        up = measure.edges(time, table[wave], level, "rise")
        down = measure.edges(time, table[wave], level, "fall")
        highs += [down[down > edge][0] - edge for edge in up[up > SETTLE] if np.any(down > edge)]

    margins = {}
    for stage, clock, inputs in STAGES:
        edges = measure.edges(time, table[clock], level, "rise")
        setup = hold = np.inf
        for wave in inputs:
            for moment in transitions(time, table[wave], level):
                if moment < SETTLE or moment > edges[-1]:
                    continue
                setup = min(setup, edges[edges > moment][0] - moment)
                hold = min(hold, moment - edges[edges <= moment][-1])
        if not np.isfinite(setup):
            raise spice.SimulationError(f"{name}: no {stage} input transition found")
        margins[f"{stage}_setup_ps"] = setup * 1e12
        margins[f"{stage}_hold_ps"] = hold * 1e12

    return {
        "count": count,
        "periods": interval / period,
        "interval_ps": interval * 1e12,
        **margins,
        "high_ps": min(highs) * 1e12,
        "power_uw": -found["supply_current"] * corner.vdd * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-lag", type=float, default=0.0,
                        help="delay of the divider's ring clock behind the prescaler's clock, as a share of the ring period")
    arguments = parser.parse_args()

    corner = spice.corner()
    where = spice.folder() / "divider"
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {ratio: pool.submit(simulate, ratio, corner, where, arguments.ring_lag) for ratio in RATIOS}
            results = {ratio: job.result() for ratio, job in jobs.items()}
    except (spice.SimulationError, measure.MeasureError) as error:
        print(error, file=sys.stderr)
        return 1

    failures = 0
    for ratio, result in results.items():
        print(f"count_m{ratio} = {result['count']}")
        print(f"mid_interval_periods_m{ratio} = {result['periods']:.2f}")
        print(f"mid_interval_ps_m{ratio} = {result['interval_ps']:.1f}")
        for key in MARGINS:
            print(f"{key}_m{ratio} = {result[key]:.1f}")
        print(f"high_time_ps_m{ratio} = {result['high_ps']:.1f}")
        print(f"divider_power_uw_m{ratio} = {result['power_uw']:.1f}")
        failed = (result["count"] != 2 * ratio or abs(result["periods"] - ratio) > INTERVAL_TOLERANCE
                  or result["high_ps"] < HIGH_MIN * 1e12
                  or min(result[key] for key in MARGINS) < MARGIN_MIN * 1e12)
        failures += failed

    for key in MARGINS:
        print(f"{key} = {min(result[key] for result in results.values()):.1f}")
    print(f"retime_margin_ps = {min(result[key] for result in results.values() for key in MARGINS):.1f}")
    print(f"divider_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
