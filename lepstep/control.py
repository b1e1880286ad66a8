import os
import sys
from pathlib import Path

import numpy as np

from lepstep import MeasurementError
from lepstep.noise import noise_figure_db
from lepstep.readers import check_log, read_table, read_touchstone
from lepstep.rf import db20, s11_max_db, s22_max_db, stability_worst
from lepstep.tone import gain_drop_db, tone_amplitude, transducer_gain_db
from lepstep.worst import highest, lowest

TONE = 28e9
PERIODS = 56

# range pin levels over vdd: k/30 for k = 0 to 30, with both range edges, ascending
LOW_EDGE = 0.15
HIGH_EDGE = 0.85
FRACTIONS = tuple(sorted([k / 30 for k in range(31)] + [LOW_EDGE, HIGH_EDGE]))
FRACTION_TOLERANCE = 1e-6

# levels printed for the datasheet, every tenth of vdd and both range edges
PRINTED = tuple(sorted([k / 10 for k in range(11)] + [LOW_EDGE, HIGH_EDGE]))

# compression bench: the deck's search grid, k/100 of vdd, and its 0.5 db drop
SEARCH_FRACTIONS = tuple(k / 100 for k in range(101))
DROP_DB = 0.5
LEVEL_TOLERANCE = 1e-4
COMPRESS_STOP = 5e-9
COMPRESS_LEVELS = ("drop", "steep")
GAIN_DRIFT_DB = 0.05

# standby bench: range low until the ramp, then 0 to vdd over 200 ns, held 5 ns.
# the current before the ramp must settle as on the en bench
SINK = 100e-6
RAMP_START = 10e-9
RAMP_STOP = 210e-9
STANDBY_STOP = 215e-9
STANDBY_WINDOW = 5e-9
STANDBY_DRIFT = 0.2e-6


def report(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise MeasurementError(f"{name} is not set; run the bench through signoff")
    return value


def label(fraction):
    """Printed name of a pin level, in percent of vdd: u015 for 0.15."""
    return f"u{round(100 * fraction):03d}"


def wrap_deg(value):
    return (np.asarray(value, dtype=float) + 180) % 360 - 180


def _ascending(fractions, values):
    fractions = np.asarray(fractions, dtype=float)
    values = np.asarray(values, dtype=float)
    if fractions.ndim != 1 or fractions.shape != values.shape or fractions.size < 2:
        raise MeasurementError("levels and values must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(fractions)) and np.all(np.isfinite(values))):
        raise MeasurementError("a level or value is NaN or inf")
    order = np.argsort(fractions, kind="stable")
    fractions, values = fractions[order], values[order]
    if np.any(np.diff(fractions) <= 0):
        raise MeasurementError("a pin level repeats")
    return fractions, values


def at_level(fractions, values, fraction):
    """The value at a grid level, which must be present exactly."""
    fractions = np.asarray(fractions, dtype=float)
    rows = np.flatnonzero(np.abs(fractions - fraction) <= FRACTION_TOLERANCE)
    if rows.size != 1:
        raise MeasurementError(f"the sweep holds {rows.size} points at {fraction:g} of vdd, not one")
    return float(np.asarray(values, dtype=float)[rows[0]])


def flatness(fractions, values, wrap=False):
    """Largest move within either range: from the value at 0 up to LOW_EDGE, and from the value at 1 down to HIGH_EDGE."""
    fractions, values = _ascending(fractions, values)
    moves = []
    for anchor, edge in ((0.0, LOW_EDGE), (1.0, HIGH_EDGE)):
        at_level(fractions, values, edge)
        inside = np.abs(fractions - anchor) <= abs(edge - anchor) + FRACTION_TOLERANCE
        change = values[inside] - at_level(fractions, values, anchor)
        moves.append(highest(np.abs(wrap_deg(change) if wrap else change)))
    return highest(moves)


def least_step(fractions, values):
    """Least change between neighbouring levels in ascending order; negative where the value falls."""
    _, values = _ascending(fractions, values)
    return lowest(np.diff(values))


def law_error(fractions, values):
    """Largest distance from the straight line in voltage through the values at LOW_EDGE and HIGH_EDGE, between them."""
    fractions, values = _ascending(fractions, values)
    low = at_level(fractions, values, LOW_EDGE)
    high = at_level(fractions, values, HIGH_EDGE)
    inside = (fractions >= LOW_EDGE - FRACTION_TOLERANCE) & (fractions <= HIGH_EDGE + FRACTION_TOLERANCE)
    line = low + (high - low) * (fractions[inside] - LOW_EDGE) / (HIGH_EDGE - LOW_EDGE)
    return highest(np.abs(values[inside] - line))


def steepest(fractions, values, vdd):
    """Largest abs change per volt between neighbouring levels, and the pin voltage midway between them."""
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, not {vdd:g}")
    fractions, values = _ascending(fractions, values)
    slopes = np.abs(np.diff(values)) / (vdd * np.diff(fractions))
    worst = int(np.argmax(slopes))
    return float(slopes[worst]), float(vdd * (fractions[worst] + fractions[worst + 1]) / 2)


def spread_from_top(fractions, values, wrap=False):
    """Largest abs difference from the value at vdd over every level."""
    fractions, values = _ascending(fractions, values)
    change = values - at_level(fractions, values, 1.0)
    return highest(np.abs(wrap_deg(change) if wrap else change))


def rise_over_top(fractions, values):
    """Greatest value less the one at vdd, at least 0 since vdd is among the levels."""
    fractions, values = _ascending(fractions, values)
    return highest(values) - at_level(fractions, values, 1.0)


def drop_level(fractions, values, drop=DROP_DB):
    """Highest level, scanning down from vdd, whose value lies drop or more below the one at vdd."""
    fractions, values = _ascending(fractions, values)
    top = at_level(fractions, values, 1.0)
    below = np.flatnonzero(values <= top - drop)
    if below.size == 0:
        raise MeasurementError(f"the value never falls {drop:g} below its {top:.4g} at vdd")
    return float(fractions[below[-1]])


def at_tone(network):
    """S21 in dB and degrees at the 28 GHz point, which the sweep must hold exactly."""
    rows = np.flatnonzero(np.abs(network.f - TONE) <= 1e-6 * TONE)
    if rows.size != 1:
        raise MeasurementError(f"the sweep holds {rows.size} points at {TONE:g} Hz, not one")
    s21 = network.s[rows[0], 1, 0]
    return float(db20(s21)), float(np.degrees(np.angle(s21)))


def level_table(path, names, vdd):
    """A table with one row per pin level, checked against FRACTIONS and, through drive, against vdd."""
    table = read_table(path, ["drive", *names], end=1.0)
    fractions = table["fraction"]
    if len(fractions) != len(FRACTIONS) or np.any(np.abs(fractions - FRACTIONS) > FRACTION_TOLERANCE):
        raise MeasurementError(f"{path}: the levels are not the {len(FRACTIONS)} of the sweep")
    if np.any(np.abs(table["drive"] - vdd * fractions) > FRACTION_TOLERANCE * vdd):
        raise MeasurementError(f"{path}: the range source does not follow the levels at vdd {vdd:g} V")
    return table


def pin_resistance(table, source=1e3):
    """Lowest resistance the range pin shows to its source, in kohm, over the levels above vss."""
    current = (table["drive"] - table["pin"]) / source
    above = table["pin"] > 0.05 * table["drive"].max()
    if not np.any(above) or np.any(current[above] <= 0):
        raise MeasurementError("the range pin draws no current from its source, so its resistance is unread")
    return float(np.min(table["pin"][above] / current[above]) / 1e3)


def control_sp(run):
    vdd = float(environment("SIGNOFF_VDD"))
    table = level_table(run / "control_op.txt", ["pin", "supply", "gate", "tgate", "ogate"], vdd)
    networks = [read_touchstone(run / f"control_sp_{index}.s2p", 1e9, 60e9) for index in range(len(FRACTIONS))]
    gains, phases = zip(*(at_tone(network) for network in networks))

    report("control_flat_db", flatness(FRACTIONS, gains))
    report("control_flat_deg", flatness(FRACTIONS, phases, wrap=True))
    report("control_monotonic_db", least_step(FRACTIONS, gains))
    report("control_law_error_db", law_error(FRACTIONS, gains))
    slope, steep_v = steepest(FRACTIONS, gains, vdd)
    report("control_slope_db_per_v", slope)
    report("control_steepest_v", steep_v)
    report("control_phase_deg", spread_from_top(FRACTIONS, phases, wrap=True))
    report("control_s11_max_db", s11_max_db(networks))
    report("control_s22_max_db", s22_max_db(networks))
    k_min, delta_max = stability_worst(networks)
    report("control_k_min", k_min)
    report("control_delta_max", delta_max)

    # supply current, drawn out of vsupply
    supply = -1e3 * table["supply"]
    report("control_current_ma", rise_over_top(FRACTIONS, supply))
    report("control_current_u000_ma", at_level(FRACTIONS, supply, 0.0))
    report("control_current_u100_ma", at_level(FRACTIONS, supply, 1.0))
    report("control_pin_resistance_kohm", pin_resistance(table))

    for fraction in PRINTED:
        report(f"control_s21_{label(fraction)}_db", at_level(FRACTIONS, gains, fraction))
        report(f"control_s21_{label(fraction)}_deg", at_level(FRACTIONS, phases, fraction))


def control_noise(run):
    vdd = float(environment("SIGNOFF_VDD"))
    temp_c = float(environment("SIGNOFF_TEMP"))
    level_table(run / "control_noise_levels.txt", [], vdd)
    figures = [noise_figure_db(run / f"control_noise_{index}.txt", temp_c) for index in range(len(FRACTIONS))]
    report("control_nf_db", rise_over_top(FRACTIONS, figures))
    report("control_nf_u000_db", at_level(FRACTIONS, figures, 0.0))
    report("control_nf_u100_db", at_level(FRACTIONS, figures, 1.0))


def compress_levels(fractions, gains, vdd):
    """The drop level and the steep level, in volts, as the deck's search picks them."""
    drop = drop_level(fractions, gains)
    _, steep = steepest(fractions, gains, vdd)
    return vdd * drop, steep


def until(time, values, stop):
    """The waveform cut at stop, with a point placed exactly there."""
    keep = time < stop
    return np.append(time[keep], stop), np.append(values[keep], np.interp(stop, time, values))


def settled_gain(time, out, emf):
    """Tone gain over the last PERIODS, refused while its two halves differ by more than GAIN_DRIFT_DB."""
    def gain(stop, periods):
        return transducer_gain_db(tone_amplitude(*until(time, out, stop), TONE, periods),
                                  tone_amplitude(*until(time, emf, stop), TONE, periods))

    half = PERIODS // 2
    early = gain(time[-1] - half / TONE, half)
    late = gain(time[-1], half)
    if abs(late - early) > GAIN_DRIFT_DB:
        raise MeasurementError(f"the tone gain still moves {late - early:+.3g} dB in {1e9 * half / TONE:.3g} ns")
    return gain(time[-1], PERIODS)


def control_compress(run):
    vdd = float(environment("SIGNOFF_VDD"))
    search = read_table(run / "control_compress_search.txt", ["s21_db"], end=1.0)
    fractions = search["fraction"]
    if len(fractions) != len(SEARCH_FRACTIONS) or np.any(np.abs(fractions - SEARCH_FRACTIONS) > FRACTION_TOLERANCE):
        raise MeasurementError("control_compress_search.txt: the levels are not the search grid")

    # the deck's own choice, checked against the search table
    expected = compress_levels(fractions, search["s21_db"], vdd)
    chosen = read_table(run / "control_compress_levels.txt", ["level_v"])["level_v"]
    if len(chosen) != 2 or np.any(np.abs(chosen - expected) > LEVEL_TOLERANCE * vdd):
        raise MeasurementError(f"the deck chose {list(chosen)} V, the search table gives {list(expected)} V")

    drops = []
    for name, level in zip(COMPRESS_LEVELS, expected):
        gains = []
        for power in ("m40", "m20"):
            path = run / f"control_compress_{name}_{power}.txt"
            table = read_table(path, ["v(rf_out)", "v(source)", "v(rdrive)"], end=COMPRESS_STOP)
            if np.any(np.abs(table["v(rdrive)"] - level) > LEVEL_TOLERANCE * vdd):
                raise MeasurementError(f"{path}: the range source is not at {level:.4g} V")
            try:
                gains.append(settled_gain(table["time"], table["v(rf_out)"], table["v(source)"]))
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {error}") from None
        drops.append(gain_drop_db(*gains))
        report(f"control_{name}_level_v", level)
        report(f"control_tone_gain_{name}_db", gains[0])
        report(f"control_gain_drop_{name}_db", drops[-1])
    report("control_gain_drop_db", highest(drops))


def ramp_peak(time, supply, pin, vdd):
    """Greatest supply current less the iref sink from the start of the ramp on, with the pin level there.

    The current in the last window before the ramp must have settled."""
    time = np.asarray(time, dtype=float)
    if time[0] > 0 or time[-1] < STANDBY_STOP * (1 - 1e-9):
        raise MeasurementError(f"the run spans {time[0]:g} to {time[-1]:g} s, not 0 to {STANDBY_STOP:g} s")
    windows = [np.mean(np.interp(np.linspace(start, start + STANDBY_WINDOW, 1001), time, supply))
               for start in (RAMP_START - 2 * STANDBY_WINDOW, RAMP_START - STANDBY_WINDOW)]
    if abs(windows[1] - windows[0]) > STANDBY_DRIFT:
        raise MeasurementError(f"the standby current still moves {1e6 * (windows[1] - windows[0]):.3g} uA before the ramp")
    if abs(pin[time <= RAMP_START]).max() > 0.01 * vdd or abs(pin[-1] - vdd) > 0.01 * vdd:
        raise MeasurementError("range does not rise from 0 to vdd over the run")
    ramp = time >= RAMP_START
    peak = int(np.argmax(supply[ramp]))
    return float(supply[ramp][peak] - SINK), float(pin[ramp][peak]), float(windows[1] - SINK)


def control_standby(run):
    vdd = float(environment("SIGNOFF_VDD"))
    table = read_table(run / "control_standby.txt", ["i(vsupply)", "v(range)"], end=STANDBY_STOP)
    peak, pin, start = ramp_peak(table["time"], -table["i(vsupply)"], table["v(range)"], vdd)
    report("standby_current_control_ua", 1e6 * peak)
    report("standby_current_control_at_v", pin)
    report("standby_current_control_start_ua", 1e6 * start)


BENCHES = {
    "control_sp": control_sp,
    "control_noise": control_noise,
    "control_compress": control_compress,
    "control_standby": control_standby,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lepstep.control {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    run = Path(environment("SIGNOFF_DIR"))
    check_log(run / "run.log")
    BENCHES[argv[1]](run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
