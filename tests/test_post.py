# -----------------------------------------------------------------------------
# test_post.py  noise grouping by block and the tree's share
# -----------------------------------------------------------------------------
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
