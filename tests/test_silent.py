# -----------------------------------------------------------------------------
# test_silent.py  silent resistors found and paired
# -----------------------------------------------------------------------------
import pytest

from ankor import silent

NETLIST = """
.subckt bias VDD VSS REF
xref1 REF ref1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=13.55  $ first segment
xref2 ref1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35
+ l = 13.55
xsense REF REF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 params: w=36 l=2
.ends bias
.subckt rnet A B VSS
xr1 A B VSS sky130_fd_pr__res_high_po_1p41 l=46
.ends rnet
.subckt loop VDD VSS
xbias VDD VSS ref bias
xrnet ref b VSS rnet
* xold ref VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1
XFEED VDD ref VSS sky130_fd_pr__res_xhigh_po w={2 * 0.35} l=67.8
.ends loop
"""
TOP = "xtop vdd 0 loop\n.control\nxnot a control line\n.endc\n"


def test_finds_every_silent_resistor_by_path():
    found = silent.find(NETLIST + TOP)
    assert [resistor.path for resistor in found] == ["xtop.xbias.xref1", "xtop.xbias.xref2", "xtop.xfeed"]
    assert found[0].nodes == ("xtop.xbias.xref1.x0.t1", "xtop.xbias.xref1.x0.t2")
    assert found[0].source == "@b.xtop.xbias.xref1.x0.brbody"
    assert found[2].nodes == ("xtop.xfeed.t1", "xtop.xfeed.t2")


def test_cell_left_out_fails():
    with pytest.raises(silent.SilentError, match="does not define"):
        silent.find(NETLIST.replace(".subckt rnet", ".subckt rnet_old") + TOP)
    with pytest.raises(silent.SilentError, match="no .ends"):
        silent.find(NETLIST.replace(".ends loop", "") + TOP)
    with pytest.raises(silent.SilentError, match="not known"):
        silent.find(NETLIST.replace("res_xhigh_po w=", "res_xhigh_po_wide w=") + TOP)


def test_pair_is_noisy_plus_and_noiseless_minus():
    resistor = silent.Resistor("xtop.xbias.xref1", "sky130_fd_pr__res_xhigh_po_0p35")
    plus, minus = silent.pair_lines([resistor])
    assert plus.split() == ["rcount.xtop.xbias.xref1", "xtop.xbias.xref1.x0.t1", "xtop.xbias.xref1.x0.t2", "1e+06"]
    assert minus.split() == ["rcancel.xtop.xbias.xref1", "xtop.xbias.xref1.x0.t1", "xtop.xbias.xref1.x0.t2",
                             "-1e+06", "noisy=0"]

    lines = silent.alter_lines([resistor])
    counted = lines.index("alter @rcount.xtop.xbias.xref1[resistance] = body_ohm")
    negated = lines.index("let body_ohm = -body_ohm")
    cancel = lines.index("alter @rcancel.xtop.xbias.xref1[resistance] = body_ohm")
    assert counted < negated < cancel


RESISTORS = [silent.Resistor("xtop.xbias.xref1", "sky130_fd_pr__res_xhigh_po_0p35"),
             silent.Resistor("xtop.xfeed", "sky130_fd_pr__res_xhigh_po")]


def test_points_read_in_any_order():
    printed = "counted_point 1 498880 0.41 3e-17\nnoise\ncounted_point 0 99475.8 0.0991664 1e-18\n"
    assert silent.read_points(printed, RESISTORS) == {"xtop.xbias.xref1": 99475.8, "xtop.xfeed": 498880.0}


@pytest.mark.parametrize("printed, message", [
    ("counted_point 0 99475.8 0.0991664 0\n", "1 of 2"),
    ("counted_point 0 99475.8 0.0991664 0\ncounted_point 1 498880 0.41 1e-3\n", "not across"),
    ("counted_point 0 nan 0 0\ncounted_point 1 498880 0.41 0\n", "nan"),
    ("counted_point 0 -99475.8 0.0991664 0\ncounted_point 1 498880 0.41 0\n", "-99475.8"),
    ("counted_point 0 99475.8 0.0991664\ncounted_point 1 498880 0.41 0\n", "unreadable"),
    ("counted_point 0 99475.8 0.0991664 0\ncounted_point 0 498880 0.41 0\n", "unexpected"),
])
def test_bad_points_fail(printed, message):
    with pytest.raises(silent.SilentError, match=message):
        silent.read_points(printed, RESISTORS)


def test_table_round_trip_and_garbled(tmp_path):
    path = tmp_path / "top_noise_counted.txt"
    silent.write_table(path, {"xtop.xbias.xref1": 99475.8, "xtop.xfeed": 498880.0})
    assert silent.read_table(path) == {"xtop.xbias.xref1": 99475.8, "xtop.xfeed": 498880.0}
    path.write_text("xtop.xbias.xref1 99475.8\nxtop.xfeed\n")
    with pytest.raises(silent.SilentError, match="unreadable"):
        silent.read_table(path)
    with pytest.raises(silent.SilentError, match="cannot read"):
        silent.read_table(tmp_path / "other.txt")
