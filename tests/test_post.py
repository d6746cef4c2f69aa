# -----------------------------------------------------------------------------
# test_post.py  noise by block, the tree's share and the counted resistors
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import numpy as np
import pytest

from ankor import measure, post, rawfile
from ankor.rawfile import Plot

CASES = Path(__file__).resolve().parent / "cases"


def plot_of(values):
    return Plot("noise", "Integrated Noise", False, {name: np.array([value]) for name, value in values.items()})


def test_blocks_add_in_power():
    plot = plot_of({
        "v(onoise_total)": 5e-6,
        "v(onoise_total.m.xtop.xloop.xamp.xpp.msky130_fd_pr__pfet_g5v0d10v5)": 3e-6,
        "v(onoise_total.m.xtop.xloop.xamp.xpp.msky130_fd_pr__pfet_g5v0d10v5.1overf)": 2.9e-6,
        "v(onoise_total_q.xtop.xloop.xpnp.xq22.qsky130_fd_pr__pnp_05v5_w3p40l3p40)": 4e-6,
        "v(onoise_total_q.xtop.xloop.xpnp.xq22.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ib)": 3.9e-6,
        "v(onoise_total_r.xtop.xloop.xrnet.xr1_1.rbody)": 1e-6,
        "v(onoise_total_r.xtop.xloop.xrnet.xr1_2.rbody)": 1e-6,
        "v(onoise_total_r.xtop.xloop.xrnet.xr1_2.rbody_thermal)": 0.9e-6,
        "v(onoise_total_rsupply)": 1e-9,
    })
    blocks, unread = post.noise_by_block(plot)
    assert unread == {}
    assert blocks["xamp"] == pytest.approx(3e-6)
    assert blocks["xpnp"] == pytest.approx(4e-6)
    assert blocks["xrnet"] == pytest.approx(np.sqrt(2) * 1e-6)
    assert blocks["rsupply"] == pytest.approx(1e-9)


def test_nan_fails_outside_the_named_blocks():
    values = {"v(onoise_total)": 5e-6,
              "v(onoise_total.m.xtop.xloop.xtree.xs0_0.msky130_fd_pr__nfet_05v0_nvt)": float("nan"),
              "v(onoise_total.m.xtop.xloop.xtree.xs0_1.msky130_fd_pr__nfet_05v0_nvt)": 1e-7,
              "v(onoise_total.m.xtop.xloop.xamp.xpp.msky130_fd_pr__pfet_g5v0d10v5)": 3e-6}
    blocks, unread = post.noise_by_block(plot_of(values), unread=("xtree",))
    assert unread == {"xtree": 1}
    assert blocks["xtree"] == pytest.approx(1e-7)
    with pytest.raises(measure.MeasureError):
        post.noise_by_block(plot_of(values))


def test_plot_without_devices_fails():
    with pytest.raises(measure.MeasureError):
        post.noise_by_block(plot_of({"v(onoise_total)": 5e-6}))


def test_tc_from_bench_sweep(capsys):
    post.tc(CASES / "tc_sweep.raw")
    printed = capsys.readouterr().out
    assert "tc_ppm = 34.41" in printed


def test_tc_refuses_start_up_still_on():
    with pytest.raises(measure.MeasureError, match="125 C"):
        post.tc(CASES / "tc_startup_on.raw")


def test_tree_noise_is_four_kt_r_over_the_band(tmp_path):
    path = tmp_path / "top_noise.raw"
    ohms = 20e3
    text = ("Title: tree\nDate: none\nPlotname: Constant values\nFlags: real\nNo. Variables: 1\n"
            "No. Points: 1\nVariables:\n\t0\ttree_ohm\tnotype\nValues:\n 0\t2.0e4\n\n")
    (tmp_path / "top_noise_tree.raw").write_text(text)
    resistance, volts = post.tree_noise(path, 27.0)
    assert resistance == ohms
    assert volts == pytest.approx((4 * 1.380649e-23 * 300.15 * ohms * (100e3 - 10)) ** 0.5, rel=1e-9)
    assert 5.6e-6 < volts < 5.8e-6
    with pytest.raises(rawfile.RawFileError):
        post.tree_noise(tmp_path / "other.raw", 27.0)


def noise_figures(path, capsys):
    post.noise(path)
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}


def test_counted_resistors_known_answer(monkeypatch, capsys):
    # 3, 1 (switch, swapped for the tree's 1 uV), 2, 1.5 and 0.5 uV in power
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    figures = noise_figures(CASES / "noise_pairs.raw", capsys)
    assert figures["vn_uvrms"] == pytest.approx(16.5 ** 0.5, abs=1e-3)
    assert figures["vn_silent_uvrms"] == pytest.approx(14 ** 0.5, abs=1e-3)
    assert figures["counted_uvrms"] == pytest.approx(2.5 ** 0.5, abs=1e-3)
    assert figures["counted_resistors"] == 2
    assert figures["counted_bias_xref1_uvrms"] == pytest.approx(1.5)
    assert figures["counted_startup_xfeed1_uvrms"] == pytest.approx(0.5)
    assert figures["noise_bias_uvrms"] == pytest.approx(6.25 ** 0.5, abs=1e-3)
    assert figures["noise_tree_uvrms"] == pytest.approx(1.0, abs=1e-3)


def copy_case(tmp_path):
    for name in ("noise_pairs.raw", "noise_pairs_tree.raw", "noise_pairs_counted.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / "noise_pairs.raw"


@pytest.mark.parametrize("listed, message", [
    ("xtop.xloop.xbias.xref1 99475.8\n", "xfeed1"),
    ("xtop.xloop.xbias.xref1 99475.8\nxtop.xloop.xstartup.xfeed1 498880\nxtop.xloop.xbias.xref2 99481\n", "xref2"),
    ("xtop.xloop.xbias.xref1 99475.8\nxtop.xloop.xstartup.xfeed1\n", "unreadable"),
    (None, "cannot read"),
])
def test_counted_list_must_match_the_plot(tmp_path, monkeypatch, listed, message):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = copy_case(tmp_path)
    table = tmp_path / "noise_pairs_counted.txt"
    if listed is None:
        table.unlink()
    else:
        table.write_text(listed)
    with pytest.raises(measure.MeasureError, match=message):
        post.noise(path)


def test_counted_nan_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    path = copy_case(tmp_path)
    text = path.read_text().splitlines()
    text[text.index("\t5.000000000000000e-07")] = "\tnan"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError, match="xfeed1 reads nan"):
        post.noise(path)
