"""DAC bench: output current at every code into the oscillator's control node."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, spice  # noqa: E402


def deck(corner):
    # the ring's devices on ctrl load the DAC with the ring side held at mid-rail, because a
    # chain of 128 operating points through the ring's balance point fails to converge at some codes
    lines = [
        "dac at every code",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias {decks.code_ports()} dacout dac",
        "vsense dacout ctrl 0",
        decks.control_standin(),
        "vdrain standin_drain 0 {vdd/2}",
        "xcontrol vdd 0 ctrl standin_drain control_standin",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "dacout")],
        *decks.code_lines(0),
        ".options reltol=1e-6 abstol=1e-14",
        ".control",
        "op",
        "let code0 = i(vsense)",
        "print code0",
    ]
    for code in range(1, decks.DAC_UNITS + 1):
        lines += [f"alter vt{code - 1} dc={corner.vdd}", "op", f"let code{code} = i(vsense)", f"print code{code}"]
    lines.append(".endc")
    return "\n".join(lines)


def steps(currents):
    """Steps between neighbouring codes, in units of the mean step."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 3 or not np.all(np.isfinite(currents)):
        raise measure.MeasureError("the DAC sweep needs three or more finite currents")
    step = np.diff(currents)
    mean = (currents[-1] - currents[0]) / (currents.size - 1)
    if mean <= 0:
        raise measure.MeasureError("the DAC's full scale does not exceed its zero code")
    return step / mean, mean


def main():
    corner, where = spice.corner(), spice.folder() / "dac"
    names = [f"code{code}" for code in range(decks.DAC_UNITS + 1)]
    text = spice.run(deck(corner), "dac", where, corner, want=names)
    found = spice.values(text)
    currents = [found[name] for name in names]
    relative, lsb = steps(currents)
    print(f"# schematic, DAC bench at {corner.name}: every code into the oscillator's devices on its control node")
    print(f"dac_zero_ua = {currents[0] * 1e6:.3f}")
    print(f"dac_full_scale_ua = {(currents[-1] - currents[0]) * 1e6:.3f}")
    print(f"dac_lsb_na = {lsb * 1e9:.2f}")
    print(f"dac_smallest_step_lsb = {relative.min():.4f}")
    print(f"dac_largest_step_lsb = {relative.max():.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
