"""DAC bench: every code into the filter's Rsecond and the oscillator's control devices, at two coarse-trim settings."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from onadcclock import decks, measure, spice  # noqa: E402

SETTINGS = (decks.NOMINAL_SETTING, decks.SETTINGS - 1)
STEPS = 4


def deck(corner, setting):
    # the ring's devices on ctrl load the DAC with the ring side held at mid-rail, because the ring's
    # balance point fails to converge at some codes. the code lines follow one swept level, so each
    # code starts from the last code's solution.
    lines = [
        f"dac at every code, setting {setting}",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 nbias pbias bias",
        f"xdac vdd 0 nbias coarse0 coarse1 coarse2 {decks.code_ports()} ctrl unitsense dac",
        "vsense unitsense middle 0",
        "xfilter pout middle ctrl 0 filter",
        decks.control_standin(),
        "vdrain standin_drain 0 {vdd/2}",
        "xcontrol vdd 0 ctrl standin_drain control_standin",
        *[f"c{net} {net} 0 {{cwire}}" for net in ("nbias", "pbias", "ctrl", "middle", "pout")],
        *decks.coarse_lines(setting),
        "vcode code 0 0",
        # each line rises over its code in STEPS sweep points, from the switches' source (middle) to the
        # supply, faster at first: Newton diverges when a switch leaves saturation in one large step, and
        # each such point falls back on gmin stepping, which made up nine tenths of the bench's time.
        *[f"bt{index} t{index} 0 v = v(code) > {index} ? v(middle) + ({corner.vdd} - v(middle)) * {rise(index)} : 0"
          for index in range(decks.DAC_UNITS)],
        # itl2 cuts a diverging point short, and noopiter sends its fallback and the first point straight to
        # gmin stepping, since Newton from the initial guess never converges here. gshunt (1e-14 S, under
        # 1e-5 LSB in the units' current) keeps that gmin stepping off a singular matrix at ff.
        ".options reltol=1e-6 abstol=1e-14 itl1=500 itl2=50 noopiter gshunt=1e-14",
        ".control",
        f"dc vcode 0 {decks.DAC_UNITS} {1 / STEPS}",
        f"wrdata dac_setting{setting}.txt i(vsense) v(ctrl) v(middle)",
        f"alter vcode dc={decks.DAC_UNITS}",
        "op",
        f"let unit_vsd = v(vdd) - v(xdac.drain{decks.DAC_UNITS - 1})",
        f"let unit_vdssat = @n.xdac.nsource{decks.DAC_UNITS - 1}[vdssat]",
        "print unit_vsd unit_vdssat",
        ".endc",
    ]
    return "\n".join(lines)


def rise(index):
    """Share of the swing from middle to the supply on line `index`: 0.4, 0.7, 0.85 and 1 at its code's quarters."""
    share = f"min(max(v(code) - {index}, 0), 1)"
    return f"min(1.6 * {share}, 0.4 + 0.6 * {share})"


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


def sweep(corner, setting, where):
    text = spice.run(deck(corner, setting), f"dac_setting{setting}", where, corner, want=["unit_vsd", "unit_vdssat"])
    table = spice.read_table(Path(where) / f"dac_setting{setting}.txt", ["units", "ctrl", "middle"])
    return every_code(table, setting), decks.headroom_from(spice.values(text))


def every_code(table, setting):
    """The sweep's rows at whole codes, checked to hold each code from 0 to full scale once with finite values."""
    codes = np.asarray(table["time"], dtype=float)
    if not all(np.all(np.isfinite(table[name])) for name in ("units", "ctrl", "middle")):
        raise measure.MeasureError(f"the DAC sweep at setting {setting} holds a value that is not finite")
    whole = np.abs(codes - np.round(codes)) < 1e-6
    codes = codes[whole]
    if codes.size != decks.DAC_UNITS + 1 or not np.allclose(codes, np.arange(decks.DAC_UNITS + 1)):
        raise measure.MeasureError(f"the DAC sweep at setting {setting} did not reach every code")
    return {name: np.asarray(values, dtype=float)[whole] for name, values in table.items()}


def main():
    corner, where = spice.corner(), spice.folder() / "dac"
    with ThreadPoolExecutor(len(SETTINGS)) as pool:
        results = dict(zip(SETTINGS, pool.map(lambda setting: sweep(corner, setting, where), SETTINGS)))
    print(f"# schematic, DAC bench at {corner.name}: every code through Rsecond into the oscillator's control devices, "
          f"coarse-trim settings {SETTINGS[0]} and {SETTINGS[1]}")
    smallest = []
    for setting, (table, headroom) in results.items():
        currents = table["units"]
        relative, lsb = steps(currents)
        smallest.append(relative.min())
        print(f"dac_full_scale_ua_setting{setting} = {(currents[-1] - currents[0]) * 1e6:.3f}")
        print(f"dac_lsb_na_setting{setting} = {lsb * 1e9:.2f}")
        print(f"dac_largest_step_lsb_setting{setting} = {relative.max():.4f}")
        print(f"dac_ctrl_v_setting{setting} = {table['ctrl'][0]:.4f}")
        print(f"dac_middle_full_v_setting{setting} = {table['middle'][-1]:.4f}")
        print(f"dac_unit_headroom_mv_setting{setting} = {headroom * 1e3:.1f}")
    print(f"dac_smallest_step_lsb = {min(smallest):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
