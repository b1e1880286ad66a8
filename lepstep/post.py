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
    table = read_table(run / "function.txt", ["v(rf_out)", "v(source)", "v(xcore.xswitch.gate)"], end=10e-9)
    high = tone_gain(window(table, 5e-9))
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
