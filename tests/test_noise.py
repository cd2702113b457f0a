import math

import numpy as np
import pytest

from wiltune import post
from wiltune.measure import MeasurementError, noise_group, noise_shares
from wiltune.spicedata import read_noise_sources

MOS = "m.xdut.xladder.xota_2.xhalf_n.{}.msky130_fd_pr__nfet_01v8"


def noise_file(tmp_path, lines):
    path = tmp_path / "noise_devices.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def plain_sources(total):
    a1, triode = 3e-5, 4e-5  # rms, so the total is 5e-5
    return [
        "inoise_total = 1.0e-04",
        f"inoise_total.{MOS.format('xa_in')} = 2.0e-05",
        f"onoise_total = {total:.6e}",
        f"onoise_total.{MOS.format('xa_in')} = {a1:.6e}",
        f"onoise_total.{MOS.format('xa_in')}.1overf = 1.0e-05",
        f"onoise_total.{MOS.format('xa_in')}.id = 2.0e-05",
        f"onoise_total.{MOS.format('xt_a')} = {triode:.6e}",
        "onoise_total_r.xdut.xbias.xr_top1.x0.rbody = 0.000000e+00",
        "onoise_total_r.xdut.xbias.xr_top1.x0.rbody_thermal = 0.000000e+00",
        "onoise_total_rhold = 0.000000e+00",
    ]


def density_file(tmp_path, density, start=9e3, stop=5e6, per_decade=20):
    """Input density on a decade grid, laid out as ngspice wrdata writes it."""
    freq = np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)
    lines = [" frequency       inoise_spectrum"]
    lines += [f"{f: .8e}  {d: .8e} " for f, d in zip(freq, density(freq))]
    path = tmp_path / "noise_density.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def white(freq):
    return np.full_like(freq, 20e-9)


def test_groups():
    assert noise_group(MOS.format("xa_md")) == "a1"
    assert noise_group(MOS.format("xt_b")) == "triode"
    assert noise_group(MOS.format("xp_load")) == "load"
    assert noise_group("m.xdut.xladder.xcmfb1.xm1.msky130_fd_pr__nfet_01v8") == "cmfb"
    assert noise_group("r.xdut.xbias.xr_top1.x0.rbody") == "other"


def test_shares_known_answer(tmp_path):
    total, sources = read_noise_sources(noise_file(tmp_path, plain_sources(5e-5)))
    assert total == pytest.approx(5e-5)
    assert set(sources) == {MOS.format("xa_in"), MOS.format("xt_a"),
                            "r.xdut.xbias.xr_top1.x0.rbody", "rhold"}
    shares = noise_shares(sources, total)
    assert shares["a1"] == pytest.approx(36.0)
    assert shares["triode"] == pytest.approx(64.0)
    assert sum(shares.values()) == pytest.approx(100.0)


def test_post_prints_shares(tmp_path, capsys):
    noise_file(tmp_path, plain_sources(5e-5))
    density_file(tmp_path, white)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "share_a1_pct = 36" in out
    assert "share_triode_pct = 64" in out


def post_figure(tmp_path, capsys):
    code = post.main(["noise", "--dir", str(tmp_path)])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    first = captured.out.splitlines()[0]
    name, value = first.split(" = ")
    assert name == "inoise_uvrms"
    return float(value)


@pytest.mark.parametrize("density, expected", [
    (white, 20e-9 * math.sqrt(4e6 - 10e3)),
    (lambda freq: np.sqrt(4e-12 / freq), math.sqrt(4e-12 * math.log(400))),
])
def test_post_integrates_input_density_over_the_band(tmp_path, capsys, density, expected):
    noise_file(tmp_path, plain_sources(5e-5))
    density_file(tmp_path, density)
    assert post_figure(tmp_path, capsys) == pytest.approx(expected * 1e6, rel=1e-5)


@pytest.mark.parametrize("start, stop, message", [
    (10e3, 3.98e6, "outside the sweep"),
    (20e3, 5e6, "outside the sweep"),
])
def test_post_fails_on_a_short_sweep(tmp_path, capsys, start, stop, message):
    noise_file(tmp_path, plain_sources(5e-5))
    density_file(tmp_path, white, start, stop)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_post_fails_without_density(tmp_path, capsys):
    noise_file(tmp_path, plain_sources(5e-5))
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise_density.txt: missing" in capsys.readouterr().err


def test_post_fails_on_garbled_density(tmp_path, capsys):
    noise_file(tmp_path, plain_sources(5e-5))
    path = density_file(tmp_path, white)
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e-08", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "noise_density.txt: line 31" in capsys.readouterr().err


@pytest.mark.parametrize("total", [2.5e-5, 1e-4])
def test_sources_must_add_up(tmp_path, total):
    _, sources = read_noise_sources(noise_file(tmp_path, plain_sources(total)))
    with pytest.raises(MeasurementError, match="add up"):
        noise_shares(sources, total)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="noise_devices.txt: missing"):
        read_noise_sources(tmp_path / "noise_devices.txt")


@pytest.mark.parametrize("bad, message", [
    (f"onoise_total.{MOS.format('xa_in')} = abc", "cannot read"),
    (f"onoise_total.{MOS.format('xa_in')} = nan", "cannot read"),
    ("onoise_total.q1 2e-5", "cannot read"),
    ("onoise_totalx = 1e-5", "cannot read"),
])
def test_garbled_line(tmp_path, bad, message):
    with pytest.raises(MeasurementError, match=message):
        read_noise_sources(noise_file(tmp_path, plain_sources(5e-5) + [bad]))


def test_no_total(tmp_path):
    lines = [line for line in plain_sources(5e-5) if not line.startswith("onoise_total =")]
    with pytest.raises(MeasurementError, match="no onoise_total"):
        read_noise_sources(noise_file(tmp_path, lines))


def test_source_twice(tmp_path):
    lines = plain_sources(5e-5) + [f"onoise_total.{MOS.format('xt_a')} = 4e-5"]
    with pytest.raises(MeasurementError, match="appears twice"):
        read_noise_sources(noise_file(tmp_path, lines))


def test_no_sources():
    with pytest.raises(MeasurementError, match="no noise sources"):
        noise_shares({}, 1e-5)
    with pytest.raises(MeasurementError, match="not a positive number"):
        noise_shares({"x": 1e-5}, math.nan)
