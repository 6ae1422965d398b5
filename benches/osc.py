"""Oscillator bench: every band at DAC codes 0 and full scale, the prescaler, divider and buffer as loads."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, spice  # noqa: E402

WORKERS = 3
STOP = 7.0e-9
SETTLE = decks.RING_SETTLE
STEP = 2e-12


def ring_frequency(corner, band, code, where):
    wave = decks.run_forward(corner, band, code, STOP, ["phase1", "ctrl"], Path(where) / f"band{band}_code{code}", step=STEP, name="osc")
    late = wave["time"] >= SETTLE
    rising = measure.edges(wave["time"][late], wave["phase1"][late], corner.vdd / 2)
    return measure.frequency(rising), float(wave["ctrl"][late].mean())


def main():
    corner, where = spice.corner(), spice.folder()
    jobs = [(band, code) for band in range(decks.BANDS) for code in (0, decks.DAC_UNITS)]
    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(zip(jobs, pool.map(lambda job: ring_frequency(corner, *job, where), jobs)))
    low = [found[band, 0][0] for band in range(decks.BANDS)]
    high = [found[band, decks.DAC_UNITS][0] for band in range(decks.BANDS)]
    table = where / "osc_table.csv"
    table.write_text("band,f_code0_ghz,f_full_ghz,ctrl_code0_v,ctrl_full_v\n" + "".join(
        f"{band},{low[band] / 1e9:.4f},{high[band] / 1e9:.4f},{found[band, 0][1]:.4f},{found[band, decks.DAC_UNITS][1]:.4f}\n"
        for band in range(decks.BANDS)))
    bottom, top, overlaps = band_figures(low, high)
    print(f"# schematic, oscillator bench at {corner.name}: ring with prescaler, divider and buffer loads, DAC as control")
    print(f"f_low_ghz = {bottom / 1e9:.4f}")
    print(f"f_high_ghz = {top / 1e9:.4f}")
    for overlap in overlaps:
        print(f"overlap_pct = {overlap:.2f}")
    print(f"dac_lsb_max_mhz = {max(h - l for l, h in zip(low, high)) / decks.DAC_UNITS / 1e6:.3f}")


def band_figures(low, high):
    """Range ends and the overlap of each band with the next, as a share of the wider band's span.

    low and high are each band's frequency at DAC code 0 and full scale, in band order."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.size != high.size or low.size < 2 or not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("band figures need two or more bands with finite frequencies at both codes")
    if np.any(high <= low):
        raise measure.MeasureError(f"the DAC does not raise the frequency in band {int(np.argmax(high <= low))}")
    span = high - low
    overlaps = [100 * (high[band] - low[band + 1]) / max(span[band], span[band + 1]) for band in range(low.size - 1)]
    return float(low.min()), float(high.max()), overlaps


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
