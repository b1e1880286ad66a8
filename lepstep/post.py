import os
import sys
from pathlib import Path

import numpy as np

from lepstep import MeasurementError
from lepstep.noise import noise_figure_curve_db, noise_figure_db
from lepstep.readers import check_log, read_table, read_touchstone
from lepstep.rf import (
    largest_stable,
    phase_change_band_deg,
    phase_change_deg,
    s11_max_db,
    s21_db,
    s22_max_db,
    stability_worst,
    step_range_db,
)
from lepstep.tone import (
    available_power_dbm,
    gain_drop_db,
    input_ip3_dbm,
    product_slope,
    tone_amplitude,
    tone_amplitudes,
    tone_power_dbm,
    tone_step_db,
    transducer_gain_db,
)
from lepstep.worst import highest, lowest

TONE = 28e9
PERIODS = 56

# function bench: the range pin toggles at 5 ns, and the tone returns once the driver has settled
FUNCTION_TOGGLE = 5e-9
FUNCTION_STOP = 79e-9

# two-tone bench, with every tone and product whole in the last 5 ns of 12 ns
TWO_TONES = (28.0e9, 28.2e9)
TWO_TONE_WINDOW = 5e-9
TWO_TONE_STOP = 12e-9
TWO_TONE_LEVELS = ("m30", "m25")

# shared ground bump of the package bench, swept in pH
SHARED_BUMP_PH = range(5, 101, 5)

# collector and emitter nets of every hbt, as the testbench names them
HBTS = {
    "q1": ("v(xcore.xinput.q1c)", "v(e1_core)"),
    "q2": ("v(c1)", "v(xcore.xinput.q1c)"),
    "q3": ("v(xcore.xoutput.q3c)", "v(e2_core)"),
    "q4": ("v(c2)", "v(xcore.xoutput.q3c)"),
    "qref1": ("v(xcore.xbias.ref1)", "v(xcore.xbias.eref1)"),
    "qref2": ("v(xcore.xbias.ref2)", "v(xcore.xbias.eref2)"),
}

# drain, gate and source nets of each switch of the range block (the coupling and tuning
# switches have their sources on vss, which the testbench ties to node 0)
SWITCHES = {
    "coupling": ("v(tert)", "v(xcore.xswitch.gate)", None),
    "tuning": ("v(xcore.xswitch.plate)", "v(xcore.xswitch.tgate)", None),
    "output": ("v(sec)", "v(xcore.xswitch.ogate)", "v(xcore.mo)"),
}

# emitter currents of each stage, from the zero-volt sources on the e1 and e2 lines
# (the extraction renumbers hbts that share their nets, so no device is probed)
INPUT_CURRENT = "i(vemitter1)"
OUTPUT_CURRENT = "i(vemitter2)"

# en bench, with its 28 ghz ac runs at the nominal reference and one 5% lower
STAGES = (INPUT_CURRENT, OUTPUT_CURRENT)
REFERENCES = ("v(xcore.xbias.ref1)", "v(xcore.xbias.ref2)")
SINK = 100e-6
REFERENCE_RUNS = ("nominal", "reduced")
GAIN_BAND_DB = 0.5
PHASE_BAND_DEG = 5.0
EN_STOP = 141e-9
STEEPEST_STOP = 251e-9
EN_EDGE = 0.1e-9
EN_FINAL = 10e-9
EN_HOLD = 20e-9
OFF_FRACTION = 0.01
STANDBY_WINDOW = 5e-9
STANDBY_DRIFT = 0.2e-6
# the active state after turn-on must match the one before standby to a tenth of the tolerance
RETURN_FRACTION = 0.1

# en bench's search for the steepest pin voltage, 31 points from 0 to vdd and 11 across the
# steepest step. the deck hands its chosen voltages on to 6 digits, so they match to 10 uV
SWITCH_GATES = tuple(SWITCHES)
GATES = tuple(nets[1] for nets in SWITCHES.values())
RANGE_DRIVE = "v(rdrive)"
GRID_POINTS = 31
FINE_POINTS = 11
PIN_MATCH = 1e-5
GATE_MOVE_MIN = 0.1e-3

# standby overload bench. a peak that still rises 0.05 mV/ns gains 50 mV over a
# microsecond of standby, so it is refused as unsettled. a falling peak is kept, since
# its last window bounds it from above
OVERLOAD_STOP = 6e-9
OVERLOAD_DRIFT = 0.05e-3 / 1e-9

# supply ripple bench, 1 V of ripple behind the bond wire
RIPPLE_POINTS = {"0p1ghz": 0.1e9, "1ghz": 1e9, "2p5ghz": 2.5e9}
RIPPLE_BAND = (0.05e9, 5e9)
RIPPLE_CURRENT_AT = 1e9


def report(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise MeasurementError(f"{name} is not set; run the bench through signoff")
    return value


def window(table, stop):
    keep = table["time"] <= stop * (1 + 1e-9)
    return {name: values[keep] for name, values in table.items()}


def amplitude(table, name):
    return tone_amplitude(table["time"], table[name], TONE, PERIODS)


def mean_over_window(table, name):
    keep = table["time"] >= table["time"][-1] - PERIODS / TONE
    return float(np.mean(table[name][keep]))


def tone_gain(table):
    return transducer_gain_db(amplitude(table, "v(rf_out)"), amplitude(table, "v(source)"))


def sp(run):
    high = read_touchstone(run / "sp_high.s2p", 1e9, 60e9)
    low = read_touchstone(run / "sp_low.s2p", 1e9, 60e9)
    k_min, delta_max = stability_worst([high, low])
    report("s21_high_db", s21_db(high))
    report("s21_low_db", s21_db(low))
    report("gain_step_db", s21_db(high) - s21_db(low))
    report("s11_max_db", s11_max_db([high, low]))
    report("k_min", k_min)
    report("delta_max", delta_max)
    step_min, step_max = step_range_db(high, low)
    report("step_min_db", step_min)
    report("step_max_db", step_max)
    report("step_flatness_db", step_max - step_min)
    report("phase_change_deg", phase_change_deg(high, low))
    report("phase_change_abs_deg", abs(phase_change_deg(high, low)))
    report("phase_change_band_deg", phase_change_band_deg(high, low))
    report("s22_high_max_db", s22_max_db([high]))
    report("s22_low_max_db", s22_max_db([low]))


def ground(run):
    own = [read_touchstone(run / f"ground_{mode}.s2p", 1e9, 60e9) for mode in ("high", "low")]
    k_min, delta_max = stability_worst(own)
    report("k_min", k_min)
    report("delta_max", delta_max)
    report("s21_high_db", s21_db(own[0]))
    report("s21_low_db", s21_db(own[1]))
    report("s11_max_db", s11_max_db(own))
    sweep = [
        (value, [read_touchstone(run / f"ground_shared_{value}_{mode}.s2p", 1e9, 60e9) for mode in ("high", "low")])
        for value in SHARED_BUMP_PH
    ]
    report("shared_bump_max_ph", largest_stable(sweep))


def noise(run):
    temp_c = float(environment("SIGNOFF_TEMP"))
    high = noise_figure_db(run / "noise_high.txt", temp_c)
    low = noise_figure_db(run / "noise_low.txt", temp_c)
    report("nf_high_db", high)
    report("nf_low_db", low)
    report("nf_change_db", abs(high - low))


def noise_sweep(run):
    temp_c = float(environment("SIGNOFF_TEMP"))
    for mode in ("high", "low"):
        _, nf = noise_figure_curve_db(run / f"noise_sweep_{mode}.txt", temp_c)
        report(f"nf_{mode}_min_db", lowest(nf))
        report(f"nf_{mode}_max_db", highest(nf))


def compress(run):
    names = ["v(rf_out)", "v(source)", "v(c1)", "v(xcore.vb2)", OUTPUT_CURRENT, INPUT_CURRENT]
    small = read_table(run / "compress_m40.txt", names, end=7e-9)
    large = read_table(run / "compress_m20.txt", names, end=7e-9)
    report("gain_small_db", tone_gain(small))
    report("gain_large_db", tone_gain(large))
    report("gain_drop_db", gain_drop_db(tone_gain(small), tone_gain(large)))
    report("c1_swing_v", amplitude(large, "v(c1)"))
    report("q3_base_swing_v", amplitude(large, "v(xcore.vb2)"))
    report("output_current_small_ma", 1e3 * mean_over_window(small, OUTPUT_CURRENT))
    report("output_current_large_ma", 1e3 * mean_over_window(large, OUTPUT_CURRENT))
    report("input_ac_ratio", amplitude(large, INPUT_CURRENT) / mean_over_window(large, INPUT_CURRENT))


def switch_stress(table, keep):
    """Highest gate-drain, gate-source and drain-source voltage of each switch, in V."""
    stress = {}
    for name, (drain, gate, source) in SWITCHES.items():
        d = table[drain][keep]
        g = table[gate][keep]
        s = table[source][keep] if source else np.zeros_like(d)
        stress[name] = max(np.abs(g - d).max(), np.abs(g - s).max(), np.abs(d - s).max())
    return stress


def headroom(run):
    switch_nets = [net for nets in SWITCHES.values() for net in nets if net]
    nets = sorted({net for pair in HBTS.values() for net in pair} | set(switch_nets))
    peaks, lows, stresses = [], [], {}
    for mode in ("high", "low"):
        table = read_table(run / f"headroom_{mode}.txt", nets + [OUTPUT_CURRENT, INPUT_CURRENT], end=7e-9)
        keep = table["time"] >= table["time"][-1] - PERIODS / TONE
        for collector, emitter in HBTS.values():
            vce = table[collector][keep] - table[emitter][keep]
            peaks.append(vce.max())
            lows.append(vce.min())
        for name, value in switch_stress(table, keep).items():
            stresses[name] = max(stresses.get(name, 0.0), value)
        report(f"c2_swing_{mode}_v", amplitude(table, "v(c2)"))
        report(f"output_ac_ratio_{mode}", amplitude(table, OUTPUT_CURRENT) / mean_over_window(table, OUTPUT_CURRENT))
        report(f"input_ac_ratio_{mode}", amplitude(table, INPUT_CURRENT) / mean_over_window(table, INPUT_CURRENT))
    report("vce_peak_v", highest(peaks))
    report("vce_min_v", lowest(lows))
    for name, value in stresses.items():
        report(f"{name}_switch_stress_v", value)
    report("switch_stress_v", highest(list(stresses.values())))


def power(run):
    vdd = float(environment("SIGNOFF_VDD"))
    powers, pins = [], []
    for mode in ("high", "low"):
        names = ["i(vsupply)", "v(vcc)", "v(iref)", INPUT_CURRENT, OUTPUT_CURRENT]
        table = read_table(run / f"power_{mode}.txt", names, end=3e-9)
        keep = table["time"] >= table["time"][-1] - 1e-9
        supply = -np.mean(table["i(vsupply)"][keep])
        powers.append(1e3 * vdd * supply)
        report(f"supply_{mode}_ma", 1e3 * supply)
        report(f"input_stage_{mode}_ma", 1e3 * np.mean(table[INPUT_CURRENT][keep]))
        report(f"output_stage_{mode}_ma", 1e3 * np.mean(table[OUTPUT_CURRENT][keep]))
        pins.append(np.mean(table["v(vcc)"][keep] - table["v(iref)"][keep]))
    report("dc_power_mw", highest(powers))
    report("iref_pin_v", lowest(pins))


def ripple_transfer(path):
    table = read_table(path, ["vm(rf_out)", "output_current"], end=RIPPLE_BAND[1])
    f = table["frequency"]
    if f[0] <= 0 or f[0] > RIPPLE_BAND[0] * (1 + 1e-6):
        raise MeasurementError(f"{path}: starts at {f[0]:g} Hz, not within 0 to {RIPPLE_BAND[0]:g} Hz")
    if np.any(np.diff(f) <= 0):
        raise MeasurementError(f"{path}: frequency repeats")
    if np.any(table["vm(rf_out)"] <= 0):
        raise MeasurementError(f"{path}: output ripple of zero, so the supply is not connected")
    return f, 20 * np.log10(table["vm(rf_out)"]), table["output_current"]


def at_frequency(f, values, frequency):
    return float(np.interp(np.log(frequency), np.log(f), values))


def ripple(run):
    peaks = []
    for mode in ("high", "low"):
        f, transfer, current = ripple_transfer(run / f"ripple_{mode}.txt")
        for label, frequency in RIPPLE_POINTS.items():
            report(f"ripple_{mode}_{label}_db", at_frequency(f, transfer, frequency))

        # 10 mV of ripple, in mA
        report(f"output_ripple_{mode}_ma", 10 * at_frequency(f, current, RIPPLE_CURRENT_AT))

        band = (f >= RIPPLE_BAND[0] * (1 - 1e-9)) & (f <= RIPPLE_BAND[1] * (1 + 1e-9))
        peak = np.argmax(transfer[band])
        peaks.append((transfer[band][peak], f[band][peak]))
        report(f"ripple_{mode}_max_db", peaks[-1][0])

    worst, frequency = max(peaks)
    report("ripple_max_db", worst)
    report("ripple_max_ghz", frequency / 1e9)


def function(run):
    table = read_table(run / "function.txt", ["v(rf_out)", "v(source)", "v(xcore.xswitch.gate)"], end=FUNCTION_STOP)
    high = tone_gain(window(table, FUNCTION_TOGGLE))
    low = tone_gain(table)
    report("tone_gain_high_db", high)
    report("tone_gain_low_db", low)
    report("tone_step_db", tone_step_db(high, low))


def twotone(run):
    low, high = TWO_TONES
    frequencies = [low, high, 2 * low - high, 2 * high - low]
    pins, products = [], []
    for level in TWO_TONE_LEVELS:
        table = read_table(run / f"twotone_{level}.txt", ["v(rf_out)", "v(source)"], end=TWO_TONE_STOP)
        emf = tone_amplitudes(table["time"], table["v(source)"], TWO_TONES, TWO_TONE_WINDOW)
        out = tone_amplitudes(table["time"], table["v(rf_out)"], frequencies, TWO_TONE_WINDOW)
        pin = float(np.mean([available_power_dbm(value) for value in emf]))
        fundamental = [tone_power_dbm(value) for value in out[:2]]
        third = [tone_power_dbm(value) for value in out[2:]]
        report(f"pin_{level}_dbm", pin)
        report(f"tone_low_{level}_dbm", fundamental[0])
        report(f"tone_high_{level}_dbm", fundamental[1])
        report(f"product_low_{level}_dbm", third[0])
        report(f"product_high_{level}_dbm", third[1])
        report(f"iip3_{level}_dbm", input_ip3_dbm(pin, fundamental, third))
        pins.append(pin)
        products.append(np.mean(third))
    report("product_slope", product_slope(pins, products))


def window_mean(time, values, start, stop, points=1001):
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    return float(np.mean(np.interp(np.linspace(start, stop, points), time, values)))


def en_edges(time, en, directions):
    """Mid-edge times of en's edges, which must go the given directions ("down", "up") in that order."""
    top = float(np.max(en))
    if not top > 0:
        raise MeasurementError("en never rises above 0 V")
    above = en > top / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    seen = ["down" if above[i] else "up" for i in changes]
    if seen != list(directions):
        raise MeasurementError(f"en crosses its mid level {len(changes)} times, not {' then '.join(directions)}")
    edges = []
    for i in changes:
        fraction = (top / 2 - en[i]) / (en[i + 1] - en[i])
        edges.append(float(time[i] + fraction * (time[i + 1] - time[i])))
    return edges


def settle_time(time, values, final, band, start, stop):
    """Time from which values stay within band of final, from start until stop."""
    keep = np.flatnonzero((time >= start) & (time <= stop))
    outside = keep[np.abs(values[keep] - final) > band]
    if outside.size == 0:
        return start
    i = outside[-1]
    if i == keep[-1]:
        raise MeasurementError(f"still outside {band:g} of {final:g} at {time[i]:g} s")
    bound = final + np.sign(values[i] - final) * band
    fraction = (bound - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def at_tone(path):
    table = read_table(path, ["s21_db", "s21_deg"], end=TONE, min_rows=1)
    if len(table["frequency"]) != 1 or abs(table["frequency"][0] - TONE) > 1e-6 * TONE:
        raise MeasurementError(f"{path}: holds no single point at {TONE:g} Hz")
    return float(table["s21_db"][0]), float(table["s21_deg"][0])


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


def en_tolerance(run):
    """Percent of stage current, and volts on each reference node, that move the 28 GHz gain
    by GAIN_BAND_DB or its phase by PHASE_BAND_DEG, whichever is fewer."""
    bias = read_table(run / "en_bias.txt", [INPUT_CURRENT, OUTPUT_CURRENT, *REFERENCES])
    if len(bias["i-sweep"]) != 2 or not bias["i-sweep"][0] < bias["i-sweep"][1]:
        raise MeasurementError(f"{run / 'en_bias.txt'}: not the reduced and the nominal reference, in that order")

    # both stages move together, so one tolerance covers both
    shares = [100 * (1 - bias[name][0] / bias[name][1]) for name in (INPUT_CURRENT, OUTPUT_CURRENT)]
    if min(shares) < 1:
        raise MeasurementError(f"the stage currents move {min(shares):.3g}% with the reference, so they do not follow it")
    share = float(np.mean(shares))
    report("current_change_pct", share)

    limits = []
    for mode in ("high", "low"):
        (gain, phase), (gain_reduced, phase_reduced) = (at_tone(run / f"en_{mode}_{label}.txt") for label in REFERENCE_RUNS)
        gain_slope = (gain - gain_reduced) / share
        phase_slope = wrapped(phase - phase_reduced) / share
        report(f"active_s21_{mode}_db", gain)
        report(f"gain_per_pct_{mode}_db", gain_slope)
        report(f"phase_per_pct_{mode}_deg", phase_slope)
        limits += [GAIN_BAND_DB / abs(gain_slope) if gain_slope else np.inf,
                   PHASE_BAND_DEG / abs(phase_slope) if phase_slope else np.inf]
    tolerance = min(limits)
    if not np.isfinite(tolerance):
        raise MeasurementError("neither gain nor phase moves with the stage current")

    bands = []
    for name in REFERENCES:
        slope = abs(bias[name][1] - bias[name][0]) / share
        if not slope > 0:
            raise MeasurementError(f"{name} does not move with the reference")
        bands.append(tolerance * slope)
    return tolerance, bands


def steepest_step(pin, gain, path):
    """Index of the upper point of the greatest gain change between neighbouring pin voltages."""
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"{path}: pin voltages do not rise")
    return int(np.argmax(np.abs(np.diff(gain)))) + 1


def same_pin(measured, chosen, what):
    if abs(measured - chosen) > PIN_MATCH:
        raise MeasurementError(f"{what} is at {measured:.6g} V, not at {chosen:.6g} V where the grid's steepest step lies")


def gate_tolerance(run):
    """Steepest pin voltage, the volts on every switch gate that move the 28 GHz gain by
    GAIN_BAND_DB or its phase by PHASE_BAND_DEG, whichever is fewer, with the gates moving
    together along the law, and the dc state at the steepest voltage. The gain change is
    taken per volt of the mean gate change."""
    grid = read_table(run / "en_grid.txt", ["s21_db", "s21_deg"], min_rows=GRID_POINTS)
    fine = read_table(run / "en_fine.txt", ["s21_db", "s21_deg"], min_rows=FINE_POINTS)
    for path, table, points in ((run / "en_grid.txt", grid, GRID_POINTS), (run / "en_fine.txt", fine, FINE_POINTS)):
        if len(table["range_pin"]) != points:
            raise MeasurementError(f"{path}: {len(table['range_pin'])} pin voltages, expected {points}")

    # the bench's own choice, checked against its grids
    coarse = steepest_step(grid["range_pin"], grid["s21_db"], run / "en_grid.txt")
    same_pin(fine["range_pin"][0], grid["range_pin"][coarse - 1], "the fine grid's first point")
    same_pin(fine["range_pin"][-1], grid["range_pin"][coarse], "the fine grid's last point")
    upper = steepest_step(fine["range_pin"], fine["s21_db"], run / "en_fine.txt")
    pins = fine["range_pin"][upper - 1], np.mean(fine["range_pin"][upper - 1:upper + 1]), fine["range_pin"][upper]
    dc = read_table(run / "en_steepest_dc.txt", [*GATES, *STAGES, *REFERENCES])
    if len(dc["v-sweep"]) != 3:
        raise MeasurementError(f"{run / 'en_steepest_dc.txt'}: {len(dc['v-sweep'])} pin voltages, expected both ends and the middle of the steepest step")
    for measured, chosen in zip(dc["v-sweep"], pins):
        same_pin(measured, chosen, "the dc sweep")
    (gain_lower, phase_lower), (gain_upper, phase_upper) = (at_tone(run / f"en_steepest_{end}.txt") for end in ("lower", "upper"))

    moves = [float(dc[name][2] - dc[name][0]) for name in GATES]
    mean_move = float(np.mean(np.abs(moves)))
    if not mean_move > GATE_MOVE_MIN:
        raise MeasurementError(f"the gates move {1e3 * mean_move:.3g} mV over the steepest step, so they do not follow the pin")
    gain_slope = (gain_upper - gain_lower) / mean_move
    phase_slope = wrapped(phase_upper - phase_lower) / mean_move
    tolerance = min(GAIN_BAND_DB / abs(gain_slope) if gain_slope else np.inf,
                    PHASE_BAND_DEG / abs(phase_slope) if phase_slope else np.inf)
    if not np.isfinite(tolerance):
        raise MeasurementError("neither gain nor phase moves with the gates at the steepest pin voltage")

    steepest = float(pins[1])
    report("steepest_v", steepest)
    report("steepest_slope_db_per_v", (gain_upper - gain_lower) / (pins[2] - pins[0]))
    for label, move in zip(SWITCH_GATES, moves):
        report(f"{label}_gate_move_mv", 1e3 * move)
    report("gain_per_gate_v_db", gain_slope)
    report("phase_per_gate_v_deg", phase_slope)
    report("gate_tolerance_mv", 1e3 * tolerance)
    return steepest, tolerance, {name: float(dc[name][1]) for name in (*GATES, *STAGES, *REFERENCES)}


def standby_current(time, supply, stop, label):
    """Supply current less the iref sink's over the window before stop, refused while it still moves."""
    last = window_mean(time, supply, stop - STANDBY_WINDOW, stop)
    before = window_mean(time, supply, stop - 2 * STANDBY_WINDOW, stop - STANDBY_WINDOW)
    if abs(last - before) > STANDBY_DRIFT:
        raise MeasurementError(f"{label} still moves {1e6 * (last - before):.3g} uA in {1e9 * STANDBY_WINDOW:g} ns")
    return last - SINK


def turn_off(table, active, fall, rise):
    """Time from fall until each stage stays below OFF_FRACTION of its active current, held until rise."""
    time = table["time"]
    offs = []
    for name in STAGES:
        try:
            settled = settle_time(time, table[name], 0.0, OFF_FRACTION * active[name], fall, rise - EN_EDGE)
        except MeasurementError as error:
            raise MeasurementError(f"{name} never turns off: {error}") from None
        if rise - EN_EDGE - settled < EN_HOLD:
            raise MeasurementError(f"{name} turns off only {1e9 * (rise - settled):.3g} ns before en rises")
        offs.append(settled - fall)
    return max(offs)


def returned(table, bands, active, stop):
    """Each signal's mean over the last EN_FINAL before stop, which must match active to
    RETURN_FRACTION of its band."""
    finals = {}
    for name, band in bands.items():
        finals[name] = window_mean(table["time"], table[name], stop - EN_FINAL, stop)
        if abs(finals[name] - active[name]) > RETURN_FRACTION * band:
            raise MeasurementError(f"{name} settles at {finals[name]:g}, not at its active {active[name]:g}")
    return finals


def turn_on(table, bands, finals, rise, stop):
    """Time from rise until each signal stays within its band of its final value, held until stop."""
    time = table["time"]
    ons = {}
    for name, band in bands.items():
        try:
            settled = settle_time(time, table[name], finals[name], band, rise, stop)
        except MeasurementError as error:
            raise MeasurementError(f"{name} never settles after en rises: {error}") from None
        if stop - settled < EN_HOLD:
            raise MeasurementError(f"{name} settles only {1e9 * (stop - settled):.3g} ns before {1e9 * stop:.4g} ns")
        ons[name] = settled - rise
    return ons


def active_state(active):
    for name in STAGES:
        if not active[name] > 0:
            raise MeasurementError(f"{name} is {active[name]:g} A in the active state")
    return active


def report_turn_on(run, ons):
    groups = {"input": [INPUT_CURRENT], "output": [OUTPUT_CURRENT], "ref1": [REFERENCES[0]], "ref2": [REFERENCES[1]], "gates": GATES}
    for label, names in groups.items():
        report(f"turn_on_{run}_{label}_ns", 1e9 * max(ons[name] for name in names))
    report(f"turn_on_{run}_ns", 1e9 * max(ons.values()))


def en(run):
    tolerance, reference_bands = en_tolerance(run)
    report("tolerance_pct", tolerance)
    for name, band in zip(("ref1", "ref2"), reference_bands):
        report(f"{name}_tolerance_mv", 1e3 * band)
    steepest, gate_band, steepest_state = gate_tolerance(run)

    def bands(active):
        limits = {name: tolerance / 100 * active[name] for name in STAGES}
        limits.update(zip(REFERENCES, reference_bands))
        limits.update((name, gate_band) for name in GATES)
        return limits

    # high range, en toggled from the active operating point
    table = read_table(run / "en_tran.txt", ["v(en)", "i(vsupply)", *STAGES, *REFERENCES, *GATES], end=EN_STOP)
    time = table["time"]
    fall, rise = en_edges(time, table["v(en)"], ("down", "up"))
    if fall - EN_EDGE < time[0] + 1e-12:
        raise MeasurementError("en falls before the active state is recorded")
    active = active_state({name: window_mean(time, table[name], time[0], fall - EN_EDGE) for name in (*STAGES, *REFERENCES, *GATES)})
    report("input_stage_ma", 1e3 * active[INPUT_CURRENT])
    report("output_stage_ma", 1e3 * active[OUTPUT_CURRENT])
    offs = {"high": turn_off(table, active, fall, rise)}

    # standby current over the last window before en rises, once it has stopped moving
    stop = rise - EN_EDGE
    if stop - 2 * STANDBY_WINDOW < fall + offs["high"]:
        raise MeasurementError("standby is too short to read its current after turn-off")
    high = standby_current(time, -table["i(vsupply)"], stop, "standby current")
    limits = bands(active)
    ons = {"high": turn_on(table, limits, returned(table, limits, active, time[-1]), rise, time[-1])}

    # from standby in the low range, en and range together to the steepest voltage, then en
    # toggled there. both settle to the dc operating point at that voltage rather than to a
    # window at the end, since a driver held at its trip point still creeps by a few mV there
    table = read_table(run / "en_steepest_tran.txt", ["v(en)", RANGE_DRIVE, "i(vsupply)", *STAGES, *REFERENCES, *GATES],
                       end=STEEPEST_STOP)
    time = table["time"]
    together, fall, rise = en_edges(time, table["v(en)"], ("up", "down", "up"))
    low = standby_current(time, -table["i(vsupply)"], together - EN_EDGE, "low range standby current")
    if abs(table[RANGE_DRIVE][0]) > PIN_MATCH:
        raise MeasurementError(f"range is driven from {table[RANGE_DRIVE][0]:.4g} V, not from the low range at 0 V")
    drive = window_mean(time, table[RANGE_DRIVE], fall - EN_EDGE - EN_FINAL, fall - EN_EDGE)
    same_pin(drive, steepest, "range in the transient")
    active = active_state(steepest_state)
    limits = bands(active)
    ons["together"] = turn_on(table, limits, active, together, fall - EN_EDGE)
    offs["steepest"] = turn_off(table, active, fall, rise)
    ons["steepest"] = turn_on(table, limits, active, rise, time[-1])

    for name, value in offs.items():
        report(f"turn_off_{name}_ns", 1e9 * value)
    report("turn_off_ns", 1e9 * max(offs.values()))
    report("standby_current_high_ua", 1e6 * high)
    report("standby_current_low_ua", 1e6 * low)
    report("standby_current_ua", 1e6 * max(high, low))
    for name, times in ons.items():
        report_turn_on(name, times)
    report("turn_on_ns", 1e9 * max(max(times.values()) for times in ons.values()))

    # 28 ghz isolation in standby
    standby = [at_tone(run / f"en_standby_{mode}.txt")[0] for mode in ("high", "low")]
    report("standby_s21_high_db", standby[0])
    report("standby_s21_low_db", standby[1])
    report("standby_s21_db", highest(standby))


def standby_overload(run):
    switch_nets = [net for nets in SWITCHES.values() for net in nets if net]
    nets = sorted({net for pair in HBTS.values() for net in pair} | set(switch_nets))
    span = PERIODS / TONE
    peaks, stresses = {}, {}
    for mode in ("high", "low"):
        table = read_table(run / f"standby_overload_{mode}.txt", nets, end=OVERLOAD_STOP)
        time = table["time"]
        if time[-1] - 2 * span < time[0]:
            raise MeasurementError(f"standby_overload_{mode}.txt: shorter than two windows of {PERIODS} periods")
        last = time >= time[-1] - span
        before = (time >= time[-1] - 2 * span) & ~last

        # every peak settled, from one window to the next
        windows = {}
        for name, (collector, emitter) in HBTS.items():
            vce = table[collector] - table[emitter]
            windows[name] = (vce[before].max(), vce[last].max())
        stress_before, stress_last = switch_stress(table, before), switch_stress(table, last)
        for name in SWITCHES:
            windows[f"{name} switch"] = (stress_before[name], stress_last[name])
        for name, (early, late) in windows.items():
            drift = (late - early) / span
            if drift > OVERLOAD_DRIFT:
                raise MeasurementError(
                    f"{name} peak of {late:.4g} V in the {mode} range still rises {1e-6 * drift:.3g} mV/ns, so it has not settled"
                )

        for name in HBTS:
            peaks[name] = max(peaks.get(name, -np.inf), windows[name][1])
        for name in SWITCHES:
            stresses[name] = max(stresses.get(name, 0.0), windows[f"{name} switch"][1])
        report(f"vce_peak_{mode}_v", highest([windows[name][1] for name in HBTS]))

    for name, value in peaks.items():
        report(f"{name}_vce_peak_v", value)
    report("vce_peak_v", highest(list(peaks.values())))
    for name, value in stresses.items():
        report(f"{name}_switch_stress_v", value)
    report("switch_stress_v", highest(list(stresses.values())))


BENCHES = {
    "sp": sp,
    "ground": ground,
    "noise": noise,
    "noise_sweep": noise_sweep,
    "compress": compress,
    "headroom": headroom,
    "power": power,
    "function": function,
    "ripple": ripple,
    "twotone": twotone,
    "en": en,
    "standby_overload": standby_overload,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m lepstep.post {{{','.join(BENCHES)}}}", file=sys.stderr)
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
