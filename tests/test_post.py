import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wiltune import measure, post

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent.parent / "build" / "cases"
EDGE_BUTTERWORTH = (10**0.3 - 1) ** (1 / 6)


def run(capsys, bench, folder, *options):
    code = post.main([bench, "--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    result = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def case_copy(tmp_path, name):
    return Path(shutil.copytree(CASES / name, tmp_path / name))


def write_wrdata(path, scale_name, scale, name, vector):
    """Same layout as ngspice wrdata with wr_singlescale and wr_vecnames."""
    write_vectors(path, scale_name, scale, {name: vector})


def write_vectors(path, scale_name, scale, vectors):
    """write_wrdata for several vectors, in the order given."""
    columns = [scale]
    names = [scale_name]
    for name, vector in vectors.items():
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
            names += [name, name]
        else:
            columns.append(vector)
            names.append(name)
    lines = [" " + "".join(f"{item:<16}" for item in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


# BENCHES ON NGSPICE OUTPUT

def test_tune_ac(capsys):
    code, out, err = run(capsys, "tune_ac", CASES / "tune_ac")
    assert code == 0 and err == ""
    result = figures(out)
    edge = 4 * EDGE_BUTTERWORTH
    assert list(result) == ["f3db_mhz", "gain_db", "ripple_db", "atten_db", "cmrr_db",
                            "vtune_hold_mv", "servo_hold_mv"]
    assert result["vtune_hold_mv"] == 17.0 and result["servo_hold_mv"] == 3.1
    assert result["f3db_mhz"] == pytest.approx(edge, rel=1e-4)
    assert result["gain_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-3)
    ripple_edge = EDGE_BUTTERWORTH / 1.2621
    assert result["ripple_db"] == pytest.approx(10 * np.log10(1 + ripple_edge**6), abs=2e-3)
    assert result["atten_db"] == pytest.approx(10 * np.log10(1 + 3**6), abs=2e-3)
    assert result["cmrr_db"] == pytest.approx(10 * np.log10(1 + (400 / edge) ** 2), abs=2e-3)


def test_im3(capsys):
    code, out, err = run(capsys, "im3", CASES / "im3")
    assert code == 0 and err == ""
    result = figures(out)

    # y = x + a3 x^3 + a4 x^4 with tones of 0.15 and 0.12 V and a 0.2 V reference
    tone_1, tone_2, reference, a3, a4 = 0.15, 0.12, 0.2, 0.2, 1.0
    smaller = tone_2 + a3 * (0.75 * tone_2**3 + 1.5 * tone_2 * tone_1**2 + 1.5 * tone_2 * reference**2)
    lower = 0.75 * a3 * tone_1**2 * tone_2
    harmonic = a4 * reference**4 / 8
    upper = np.hypot(0.75 * a3 * tone_1 * tone_2**2, harmonic)
    assert result["tone_mv"] == pytest.approx(smaller * 1e3, rel=1e-4)
    assert result["im3_lo_dbc"] == pytest.approx(20 * np.log10(lower / smaller), abs=0.01)
    assert result["im3_hi_dbc"] == pytest.approx(20 * np.log10(upper / smaller), abs=0.01)
    assert result["im3_dbc"] == result["im3_lo_dbc"]
    assert result["bin4_off_dbc"] == pytest.approx(20 * np.log10(harmonic / smaller), abs=0.01)


def write_cubic(path, level, step=2e-9, length=20e-6, a3=0.2):
    time = np.arange(int(round(length / step)) + 1) * step
    x = level * (np.sin(2 * np.pi * 3.8e6 * time) + np.sin(2 * np.pi * 3.9e6 * time))
    write_wrdata(path, "time", time, "v", x + a3 * x**3)


def test_im3_slope(capsys, tmp_path):
    folder = case_copy(tmp_path, "im3")
    for name, level in (("im3_up.txt", 0.1 * 10**0.05), ("im3_down.txt", 0.1 * 10**-0.05)):
        write_cubic(folder / name, level)
    code, out, err = run(capsys, "im3", folder)
    assert code == 0, err
    result = figures(out)

    # a cubic term raises IM3 by 2 dB per dB of tone, less a little compression
    assert result["im3_slope_db_per_db"] == pytest.approx(2.0, abs=0.03)
    assert result["im3_up_dbc"] - result["im3_down_dbc"] == pytest.approx(4.0, abs=0.1)
    assert result["im3_dbc"] == pytest.approx(figures(run(capsys, "im3", CASES / "im3")[1])["im3_dbc"])


@pytest.mark.parametrize("bench", ["settle", "startup"])
def test_settle(capsys, bench):
    code, out, err = run(capsys, bench, CASES / "settle")
    assert code == 0 and err == ""
    result = figures(out)
    excess = 0.9 * 5 * (np.exp(0.2) - 1)
    assert result["settle_us"] == pytest.approx(1 + 5 * np.log(excess / 2e-3), abs=0.02)
    assert result["vfinal_v"] == pytest.approx(0.9, abs=1e-5)
    assert result["ripple_mvpp"] == pytest.approx(2.0, rel=0.03)
    assert result["reversals"] == 0
    assert result["tau_us"] == pytest.approx(5 * np.log(np.sinh(0.1) / 0.1 / 0.368), rel=2e-3)


def test_step_time_option_overrides_header(capsys):
    code, out, _ = run(capsys, "settle", CASES / "settle", "--step-us", "58")
    assert code == 0
    assert figures(out)["tau_us"] == pytest.approx(7.0, abs=0.05)


def integrator_expected(gain, pole, parasitic=None):
    freq = np.logspace(2, 9, 70001)
    h = gain / (1 + 1j * freq / pole)
    if parasitic:
        h = h / (1 + 1j * freq / parasitic)
    unity = freq[np.argmin(np.abs(np.abs(h) - 1))]
    lag = np.arctan(unity / parasitic) if parasitic else 0
    return unity / 1e6, np.degrees(lag - np.arctan(pole / unity))


def test_integrator(capsys):
    code, out, err = run(capsys, "integrator", CASES / "integrator")
    assert code == 0 and err == ""
    result = figures(out)
    pole_1 = 1 / (2 * np.pi * 800e3 * 10e-12)
    pole_2 = 1 / (2 * np.pi * 240e3 * 10e-12)
    unity_1, phase_1 = integrator_expected(200, pole_1, 400e6)
    unity_2, phase_2 = integrator_expected(60, pole_2)
    assert result["ota_1_fu_mhz"] == pytest.approx(unity_1, rel=1e-3)
    assert result["ota_1_excess_phase_deg"] == pytest.approx(phase_1, abs=0.005)
    assert result["ota_2_excess_phase_deg"] == pytest.approx(phase_2, abs=0.005)
    assert result["ota_2_fu_mhz"] == pytest.approx(unity_2, rel=1e-3)
    assert result["ota_1_dc_gain_db"] == pytest.approx(20 * np.log10(200), abs=1e-3)
    assert result["ota_2_dc_gain_db"] == pytest.approx(20 * np.log10(60), abs=1e-3)
    assert result["dc_gain_db"] == result["ota_2_dc_gain_db"]
    assert result["excess_phase_deg"] == pytest.approx(-phase_2, abs=0.005)


def lossy_integrator(freq, gain_db, delay_deg, unity=3e6):
    """Lossy integrator with a pure delay of delay_deg at unity and its expected excess phase."""
    gain = 10 ** (gain_db / 20)
    delay = delay_deg / (360 * unity)
    h = unity / (1j * freq + unity / gain) * np.exp(-2j * np.pi * freq * delay)
    crossing = unity * np.sqrt(1 - 1 / gain**2)
    return h, 360 * crossing * delay - np.degrees(np.arctan(1 / np.sqrt(gain**2 - 1)))


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_integrator_picks_worst_in_either_order(capsys, tmp_path, names):
    freq = np.logspace(2, 9, 701)
    worse_phase, lag = lossy_integrator(freq, 45.0, 1.2)
    worse_gain, lead = lossy_integrator(freq, 41.0, -0.3)
    write_wrdata(tmp_path / f"integrator_{names[0]}.txt", "frequency", freq, "h", worse_phase)
    write_wrdata(tmp_path / f"integrator_{names[1]}.txt", "frequency", freq, "h", -worse_gain)
    (tmp_path / "hold.txt").write_text("vtune_hold_mv = 17\nservo_hold_mv = 3\n")
    code, out, err = run(capsys, "integrator", tmp_path)
    assert code == 0, err
    result = figures(out)
    assert abs(lead) < lag
    assert result[f"{names[0]}_excess_phase_deg"] == pytest.approx(lag, abs=2e-3)
    assert result[f"{names[1]}_excess_phase_deg"] == pytest.approx(lead, abs=2e-3)
    assert result["excess_phase_deg"] == pytest.approx(lag, abs=2e-3)
    assert result[f"{names[1]}_dc_gain_db"] == pytest.approx(41.0, abs=1e-3)
    assert result["dc_gain_db"] == pytest.approx(41.0, abs=1e-3)


def cmfb_case_loop(freq, pole_a_cap, third_pole=None):
    """Return ratio of one loop of tests/cases/ladder_cmfb_loop/loops.sp."""
    s = 2j * np.pi * freq
    za = 100e3 / (1 + s * 100e3 * pole_a_cap)
    zx = 10e3 / (1 + s * 10e3 * 1e-12)
    zy = 20e3 / (1 + s * 20e3 * 0.5e-12)
    t = 1e-3 * za * 1e-3 * zx * zy / (zx + zy)
    return t / (1 + s / (2 * np.pi * third_pole)) if third_pole else t


def test_ladder_cmfb_loop(capsys):
    code, out, err = run(capsys, "ladder_cmfb_loop", CASES / "ladder_cmfb_loop")
    assert code == 0 and err == ""
    result = figures(out)
    freq = np.logspace(3, 9, 600001)
    expected = {node: measure.loop_margins(freq, cmfb_case_loop(freq, *case))
                for node, case in ((1, (100e-12,)), (2, (50e-12, 20e6)), (3, (200e-12,)))}
    assert list(result) == ["node1_phase_margin_deg", "node1_ugf_mhz", "node2_phase_margin_deg", "node2_ugf_mhz",
                            "node2_gain_margin_db", "node3_phase_margin_deg", "node3_ugf_mhz",
                            "phase_margin_deg", "ugf_mhz", "op_shift_mv"]
    for node, margins in expected.items():
        assert result[f"node{node}_phase_margin_deg"] == pytest.approx(margins.phase_margin_deg, abs=0.05)
        assert result[f"node{node}_ugf_mhz"] == pytest.approx(margins.unity_hz / 1e6, rel=1e-3)
    assert result["node2_gain_margin_db"] == pytest.approx(expected[2].gain_margin_db, abs=0.02)
    assert result["phase_margin_deg"] == result["node2_phase_margin_deg"]
    assert result["ugf_mhz"] == result["node2_ugf_mhz"]
    assert result["op_shift_mv"] == 0.05


def write_loop(path, freq, t):
    """Injection records whose combined return ratio is t: x driven by -t v(y) through zero impedance."""
    vy = np.ones_like(t)
    write_vectors(path, "frequency", freq, {"vx": -t * vy, "vy": vy, "ip": np.full_like(t, -1 + 1e-9)})


@pytest.mark.parametrize("worst", [1, 3])
def test_ladder_cmfb_loop_picks_worst_node(capsys, tmp_path, worst):
    freq = np.logspace(3, 9, 241)
    for node in (1, 2, 3):
        write_loop(tmp_path / f"loop_{node}.txt", freq, cmfb_case_loop(freq, 20e-12 if node == worst else 200e-12))
    (tmp_path / "op.txt").write_text("op_shift_mv = 0.3\n")
    code, out, err = run(capsys, "ladder_cmfb_loop", tmp_path)
    assert code == 0, err
    result = figures(out)
    low = measure.loop_margins(freq, cmfb_case_loop(freq, 20e-12))
    assert result["phase_margin_deg"] == pytest.approx(low.phase_margin_deg, abs=0.5)
    assert result["phase_margin_deg"] == result[f"node{worst}_phase_margin_deg"]
    assert result["node2_phase_margin_deg"] > result["phase_margin_deg"] + 30


# FAILURES

def drop(path):
    path.unlink()


def empty(path):
    path.write_text("")


def garble(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:12] + "x" + lines[40][13:]
    path.write_text("\n".join(lines) + "\n")


def nan(path):
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[1] = "nan"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def keep(count):
    def truncate(path):
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:count]) + "\n")
    return truncate


def below(limit):
    def truncate(path):
        lines = path.read_text().splitlines()
        header = [line for line in lines if not line.split()[0][0].isdigit()]
        rows = [line for line in lines[len(header):] if float(line.split()[0]) <= limit]
        path.write_text("\n".join(header + rows) + "\n")
    return truncate


def shift_time(path):
    lines = path.read_text().splitlines()
    fields = lines[1000].split()
    fields[0] = f"{float(fields[0]) + 1e-9:.8e}"
    lines[1000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def strip_header_value(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")


@pytest.mark.parametrize("bench, case, files, change, message", [
    ("tune_ac", "tune_ac", ["ac_cm.txt"], drop, "ac_cm.txt: missing"),
    ("tune_ac", "tune_ac", ["ac_dm.txt"], empty, "ac_dm.txt: empty"),
    ("tune_ac", "tune_ac", ["ac_dm.txt"], garble, "ac_dm.txt: line 41: .* is not a number"),
    ("tune_ac", "tune_ac", ["ac_cm.txt"], nan, "ac_cm.txt: line 31: value is not finite"),
    ("tune_ac", "tune_ac", ["ac_dm.txt", "ac_cm.txt"], keep(11), "ac_dm.txt: 10 data points, at least 20"),
    ("tune_ac", "tune_ac", ["ac_dm.txt", "ac_cm.txt"], below(3e6), "no -3 dB crossing"),
    ("tune_ac", "tune_ac", ["ac_dm.txt", "ac_cm.txt"], below(90e6), "does not cover the stopband"),
    ("tune_ac", "tune_ac", ["ac_cm.txt"], keep(400), "different frequency grids"),
    ("im3", "im3", ["im3_off.txt"], drop, "im3_off.txt: missing"),
    ("im3", "im3", ["im3_on.txt"], shift_time, "im3_on.txt: time grid is not uniform"),
    ("im3", "im3", ["im3_on.txt"], keep(1500), "im3_on.txt: .* shorter than the 20 us window"),
    ("settle", "settle", ["settle.txt"], below(40e-6), "settle.txt: undecided"),
    ("startup", "settle", ["settle.txt"], garble, "settle.txt: line 41"),
    ("settle", "settle", ["step.txt"], strip_header_value, "step.txt: no step time"),
    ("integrator", "integrator", ["integrator_ota_1.txt", "integrator_ota_2.txt"], drop,
     "no integrator_.*txt file"),
    ("integrator", "integrator", ["integrator_ota_2.txt"], below(50e3), "integrator_ota_2.txt: .* unity"),
    ("tune_ac", "tune_ac", ["hold.txt"], drop, "hold.txt: missing"),
    ("ladder_cmfb_loop", "ladder_cmfb_loop", ["loop_2.txt"], drop, "loop_2.txt: missing"),
    ("ladder_cmfb_loop", "ladder_cmfb_loop", ["loop_3.txt"], garble, "loop_3.txt: line 41: .* is not a number"),
    ("ladder_cmfb_loop", "ladder_cmfb_loop", ["loop_1.txt"], keep(11), "loop_1.txt: 10 data points, at least 20"),
    ("ladder_cmfb_loop", "ladder_cmfb_loop", ["loop_1.txt"], below(5e6), "loop_1.txt: .* does not fall to unity"),
    ("ladder_cmfb_loop", "ladder_cmfb_loop", ["op.txt"], drop, "op.txt: missing"),
])
def test_bad_run_fails(capsys, tmp_path, bench, case, files, change, message):
    folder = case_copy(tmp_path, case)
    for name in files:
        change(folder / name)
    check_failure(capsys, bench, folder, message)


@pytest.mark.parametrize("bench", ["tune_ac", "integrator"])
@pytest.mark.parametrize("text, message", [
    ("vtune_hold_mv = 17\nservo_hold_mv = 0.01\n", "servo_hold_mv = 0.01, the hold did not move its node"),
    ("vtune_hold_mv = 0\nservo_hold_mv = 3\n", "vtune_hold_mv = 0, the hold did not move its node"),
    ("vtune_hold_mv = 17\n", "hold.txt: no servo_hold_mv"),
    ("vtune_hold_mv = 17\nservo_hold_mv = three\n", "hold.txt: line 2: 'three' is not a number"),
    ("vtune_hold_mv = nan\nservo_hold_mv = 3\n", "hold.txt: line 1: value is not finite"),
    ("vtune_hold_mv 17\nservo_hold_mv = 3\n", "hold.txt: line 1: not 'name = number'"),
])
def test_hold_that_moves_nothing_fails(capsys, tmp_path, bench, text, message):
    folder = case_copy(tmp_path, bench)
    (folder / "hold.txt").write_text(text)
    check_failure(capsys, bench, folder, message)


@pytest.mark.parametrize("text, message", [
    ("op_shift_mv = 2.5\n", "op_shift_mv = 2.5, the operating point left the settled transient"),
    ("vctrl_v = 0.3\n", "op.txt: no op_shift_mv"),
])
def test_ladder_cmfb_loop_off_its_operating_point_fails(capsys, tmp_path, text, message):
    folder = case_copy(tmp_path, "ladder_cmfb_loop")
    (folder / "op.txt").write_text(text)
    check_failure(capsys, "ladder_cmfb_loop", folder, message)


def test_ladder_cmfb_loop_positive_feedback_fails(capsys, tmp_path):
    freq = np.logspace(3, 9, 241)
    for node in (1, 2, 3):
        write_loop(tmp_path / f"loop_{node}.txt", freq, cmfb_case_loop(freq, 200e-12) * (-1 if node == 2 else 1))
    (tmp_path / "op.txt").write_text("op_shift_mv = 0.3\n")
    check_failure(capsys, "ladder_cmfb_loop", tmp_path, "loop_2.txt: loop gain starts at 17[0-9.]* degrees, so the loop is not negative feedback")


def one_step(name):
    def write(folder):
        write_cubic(folder / name, 0.1)
    return write


def equal_steps(folder):
    for name in ("im3_up.txt", "im3_down.txt"):
        write_cubic(folder / name, 0.1)


def swapped_steps(folder):
    for name, level in (("im3_up.txt", 0.1 * 10**-0.05), ("im3_down.txt", 0.1 * 10**0.05)):
        write_cubic(folder / name, level)


@pytest.mark.parametrize("write, message", [
    (one_step("im3_up.txt"), "im3_down.txt: missing"),
    (one_step("im3_down.txt"), "im3_up.txt: missing"),
    (equal_steps, "im3_up.txt against im3_down.txt: tones differ by 0 dB, not 2 dB"),
    (swapped_steps, "im3_up.txt against im3_down.txt: tones differ by -2[.0-9]* dB, not 2 dB"),
])
def test_bad_slope_run_fails(capsys, tmp_path, write, message):
    folder = case_copy(tmp_path, "im3")
    write(folder)
    check_failure(capsys, "im3", folder, message)


def check_failure(capsys, bench, folder, message):
    code, out, err = run(capsys, bench, folder)
    assert code == 1
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith(f"wiltune.post {bench}: ")
    assert re.search(message, err)


def test_missing_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["im3"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# COMMAND LINE

def module(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "wiltune.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_module_from_project_root():
    result = module("tune_ac", CASES / "tune_ac")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["f3db_mhz"] == pytest.approx(4 * EDGE_BUTTERWORTH, rel=1e-4)


def test_module_failure_exit_code(tmp_path):
    result = module("im3", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr == "wiltune.post im3: im3_on.txt: missing\n"
