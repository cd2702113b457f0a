import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from wiltune import measure
from wiltune.measure import MeasurementError
from wiltune.spicedata import read_ac, read_ac_per_volt, read_ac_vectors, read_noise_sources, read_spectrum, read_tran, read_values

AC_POINTS = 20
TRAN_POINTS = 100
HOLDS = ("vtune_hold_mv", "servo_hold_mv")
HOLD_MIN_MV = 0.5
OP_SHIFT_MAX_MV = 2.0
LADDER_NODES = (1, 2, 3)


# BENCHES

def _prefixed(name, error):
    return MeasurementError(f"{name}: {error}")


def holds(folder):
    """Figures of hold.txt; a hold that moved what it drives by less than HOLD_MIN_MV fails."""
    values = read_values(folder / "hold.txt")
    figures = []
    for name in HOLDS:
        if name not in values:
            raise MeasurementError(f"hold.txt: no {name}")
        if values[name] < HOLD_MIN_MV:
            raise MeasurementError(f"hold.txt: {name} = {values[name]:g}, the hold did not move its node")
        figures.append((name, values[name]))
    return figures


def tune_ac(folder, options):
    freq, h_dm = read_ac_per_volt(folder / "ac_dm.txt", "h", "drive", min_points=AC_POINTS)
    freq_cm, h_cm = read_ac_per_volt(folder / "ac_cm.txt", "h_cm", "drive_cm", min_points=AC_POINTS)
    if len(freq_cm) != len(freq) or not np.allclose(freq_cm, freq, rtol=1e-9, atol=0):
        raise MeasurementError("ac_dm.txt and ac_cm.txt are on different frequency grids")
    figures = measure.filter_figures(freq, h_dm, h_cm)
    return [
        ("f3db_mhz", figures.f3db_hz / 1e6),
        ("gain_db", figures.gain_db),
        ("ripple_db", figures.ripple_db),
        ("atten_db", figures.atten_db),
        ("cmrr_db", figures.cmrr_db),
    ] + holds(folder)


def im3(folder, options):
    time_on, v_on, _ = read_tran(folder / "im3_on.txt", min_points=TRAN_POINTS)
    time_off, v_off, _ = read_tran(folder / "im3_off.txt", min_points=TRAN_POINTS)
    try:
        result = measure.two_tone(time_on, v_on)
    except MeasurementError as error:
        raise _prefixed("im3_on.txt", error)
    upper_product = 2 * max(measure.TONES) - min(measure.TONES)
    try:
        bin4 = measure.bin_dbc(time_off, v_off, upper_product, result.smaller_tone_v)
    except MeasurementError as error:
        raise _prefixed("im3_off.txt", error)
    figures = [
        ("im3_dbc", result.im3_dbc),
        ("im3_lo_dbc", result.im3_lo_dbc),
        ("im3_hi_dbc", result.im3_hi_dbc),
        ("tone_mv", result.smaller_tone_v * 1e3),
        ("bin4_off_dbc", bin4),
    ]

    # The bench writes the windows at +1 and -1 dB of tone only when asked for the slope.
    steps = [folder / "im3_up.txt", folder / "im3_down.txt"]
    if any(path.exists() for path in steps):
        levels = []
        for path in steps:
            time, v, _ = read_tran(path, min_points=TRAN_POINTS)
            try:
                levels.append(measure.two_tone(time, v))
            except MeasurementError as error:
                raise _prefixed(path.name, error)
        upper, lower = levels
        try:
            slope = measure.im3_slope(lower, upper)
        except MeasurementError as error:
            raise _prefixed("im3_up.txt against im3_down.txt", error)
        figures += [
            ("im3_up_dbc", upper.im3_dbc),
            ("im3_down_dbc", lower.im3_dbc),
            ("im3_slope_db_per_db", slope),
        ]
    return figures


def settle(folder, options):
    period = options.period_us * 1e-6
    time, vctrl, _ = read_tran(folder / "settle.txt", min_points=TRAN_POINTS)
    try:
        result = measure.settling(time, vctrl, period)
    except MeasurementError as error:
        raise _prefixed("settle.txt", error)
    figures = [
        ("settle_us", result.settle_time * 1e6),
        ("vfinal_v", result.final_v),
        ("ripple_mvpp", result.ripple_vpp * 1e3),
        ("reversals", result.reversals),
    ]

    step_file = folder / "step.txt"
    if step_file.exists():
        time, vctrl, header = read_tran(step_file, min_points=TRAN_POINTS)
        step_us = options.step_us if options.step_us is not None else header.get("step_us")
        if step_us is None:
            raise MeasurementError("step.txt: no step time (header line 'step_us = N' or --step-us)")
        try:
            tau = measure.step_tau(time, vctrl, step_us * 1e-6, period)
        except MeasurementError as error:
            raise _prefixed("step.txt", error)
        figures.append(("tau_us", tau * 1e6))
    return figures


def integrator(folder, options):
    files = sorted(folder.glob("integrator_*.txt"))
    if not files:
        raise MeasurementError("no integrator_*.txt file")

    figures, gains, phases = [], [], []
    for path in files:
        name = path.stem.removeprefix("integrator_")
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise MeasurementError(f"{path.name}: '{name}' cannot name a figure")
        freq, h = read_ac(path, min_points=AC_POINTS)
        try:
            result = measure.integrator(freq, h)
        except MeasurementError as error:
            raise _prefixed(path.name, error)
        figures += [
            (f"{name}_fu_mhz", result.unity_hz / 1e6),
            (f"{name}_excess_phase_deg", result.excess_phase_deg),
            (f"{name}_dc_gain_db", result.dc_gain_db),
        ]
        gains.append(result.dc_gain_db)
        phases.append(result.excess_phase_deg)

    # Print the magnitude because a large phase lead would otherwise pass the row's maximum.
    figures += [
        ("dc_gain_db", min(gains)),
        ("excess_phase_deg", max(abs(phase) for phase in phases)),
    ]
    return figures + holds(folder)


def noise(folder, options):
    # The row's figure integrates the input-referred density over the band itself,
    # not ngspice's inoise_total, which weights it by the output density's slope.
    freq, density = read_spectrum(folder / "noise_density.txt", "inoise_spectrum",
                                  min_points=AC_POINTS)
    try:
        rms = measure.input_noise_rms(freq, density)
    except MeasurementError as error:
        raise _prefixed("noise_density.txt", error)

    total, sources = read_noise_sources(folder / "noise_devices.txt")
    try:
        shares = measure.noise_shares(sources, total)
    except MeasurementError as error:
        raise _prefixed("noise_devices.txt", error)
    return [("inoise_uvrms", rms * 1e6)] + [(f"share_{group}_pct", share) for group, share in shares.items()]


def ladder_cmfb_loop(folder, options):
    # An operating point away from the settled transient would give the margins
    # of some other circuit, so it fails the run.
    shift = read_values(folder / "op.txt")
    if "op_shift_mv" not in shift:
        raise MeasurementError("op.txt: no op_shift_mv")
    if shift["op_shift_mv"] > OP_SHIFT_MAX_MV:
        raise MeasurementError(f"op.txt: op_shift_mv = {shift['op_shift_mv']:g}, the operating point "
                               f"left the settled transient by more than {OP_SHIFT_MAX_MV:g} mV")

    figures, worst = [], None
    for node in LADDER_NODES:
        path = folder / f"loop_{node}.txt"
        freq, (vx, vy, ip) = read_ac_vectors(path, ("vx", "vy", "ip"), min_points=AC_POINTS)
        try:
            result = measure.loop_margins(freq, measure.return_ratio(vx, vy, ip))
        except MeasurementError as error:
            raise _prefixed(path.name, error)
        figures += [
            (f"node{node}_phase_margin_deg", result.phase_margin_deg),
            (f"node{node}_ugf_mhz", result.unity_hz / 1e6),
        ]
        if np.isfinite(result.gain_margin_db):
            figures.append((f"node{node}_gain_margin_db", result.gain_margin_db))
        if worst is None or result.phase_margin_deg < worst.phase_margin_deg:
            worst = result
    return figures + [
        ("phase_margin_deg", worst.phase_margin_deg),
        ("ugf_mhz", worst.unity_hz / 1e6),
        ("op_shift_mv", shift["op_shift_mv"]),
    ]


BENCHES = {
    "tune_ac": tune_ac,
    "im3": im3,
    "settle": settle,
    "startup": settle,
    "core_settle": settle,
    "integrator": integrator,
    "noise": noise,
    "ladder_cmfb_loop": ladder_cmfb_loop,
}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wiltune.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--period-us", type=float, default=1.0, help="reference period")
    parser.add_argument("--step-us", type=float, help="step time in step.txt")
    options = parser.parse_args(argv)

    folder = options.dir
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print(f"wiltune.post {options.bench}: SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        figures = BENCHES[options.bench](folder, options)
    except (MeasurementError, OSError) as error:
        print(f"wiltune.post {options.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
