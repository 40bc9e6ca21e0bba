import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "clamp"))

import upper_nodes  # noqa: E402

CELLS = """* cells
.subckt frcnn_cell X VPD
XQPYIA a b c VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends frcnn_cell
.subckt frcnn_state X VCLH VPU VSS
XQU1A cu1 X eu VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQU1B cu1 X eu VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQU5 X cu2 su VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRU3 VPU pu VSS rppd w=0.5e-6 l=8.813e-6 b=0
.ends frcnn_state
"""
RUN = "* run at tt\n.lib cornerHBT.lib hbt_typ\n.temp 27\n.include cells.spice\nVDD vdd 0 3.3\n.end\n"
DEVICES = [("QU1", "cu1", "X", "eu"), ("QU5", "X", "cu2", "su")]


def log_of(value=1.0, drop=()):
    """A log with every read that the table asks for, at one value, less the names in drop."""
    names = [f"i_{upper_nodes.stem_of(level)}" for level in upper_nodes.LEVELS] + ["i_vclh"]
    for level in upper_nodes.LEVELS:
        stem = upper_nodes.stem_of(level)
        names += [f"v_{stem}_{net.lower()}" for net in upper_nodes.NETS]
        names += [f"vce_{stem}_{name.lower()}" for name, _, _, _ in DEVICES]
    return "".join(f"{name} = {value:e} from= 2.5e-08 to= 3e-08\n" for name in names if name not in drop)


def test_hbts_of_the_state_node_only_and_parallel_devices_once():
    assert upper_nodes.hbts(CELLS) == DEVICES


def test_cells_without_a_state_node_hbt_fail():
    with pytest.raises(SystemExit, match="no npn13G2"):
        upper_nodes.hbts(CELLS.replace("npn13G2", "npn13G3"))


def test_deck_keeps_the_corner_header_and_holds_each_level():
    text = upper_nodes.deck(RUN, upper_nodes.NETS, DEVICES)
    assert text.startswith(RUN[:RUN.index(".include cells.spice")])
    assert "VDD vdd 0 3.3" not in text
    assert "VXhp100 xhp100n 0 pwl(0 0 1e-09 1.85)" in text
    assert "VXhm050 xhm050n 0 pwl(0 0 1e-09 1.325)" in text
    assert "let q = v(xhp097n)-v(xhp097.su)" in text
    assert "meas tran v_hp105_cu2 avg v(xhp105.cu2) from=2.5e-08 to=3e-08" in text


def test_run_deck_without_the_cells_include_fails():
    with pytest.raises(SystemExit, match="cells.spice"):
        upper_nodes.deck(RUN.replace(".include cells.spice", ""), upper_nodes.NETS, DEVICES)


def test_table_gives_the_current_into_x_and_every_column():
    rows = upper_nodes.table(log_of(-2e-6), upper_nodes.NETS, DEVICES).splitlines()
    assert rows[0].split("\t") == ["x", "into_X_uA", *upper_nodes.NETS, "vce_QU1", "vce_QU5"]
    assert rows[1].split("\t")[:3] == ["-1.00", "2.000", "-0.0000"]
    assert len(rows) == len(upper_nodes.LEVELS) + 2
    assert rows[-1] == "# VCLH line current over all instances: 2000.00 nA"


@pytest.mark.parametrize("name", ["v_hp100_su", "vce_hm050_qu5", "i_vclh"])
def test_a_missing_read_fails(name):
    with pytest.raises(SystemExit, match=name):
        upper_nodes.table(log_of(drop=(name,)), upper_nodes.NETS, DEVICES)


def test_a_garbled_read_fails():
    log = log_of().replace("v_hp100_su = 1.000000e+00", "v_hp100_su = nan")
    with pytest.raises(SystemExit, match="v_hp100_su"):
        upper_nodes.table(log, upper_nodes.NETS, DEVICES)
