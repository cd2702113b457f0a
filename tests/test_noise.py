import math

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
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "share_a1_pct = 36" in out
    assert "share_triode_pct = 64" in out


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
