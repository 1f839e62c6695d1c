import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import rawfile, stress

CASES = Path(__file__).parent / "cases"
TOP = CASES / "stress_top.sp"
CELLS = CASES / "stress_cells"
STAND_IN = CASES / "stress_stdcell.lib"
RAW = CASES / "stress_top.raw"


@pytest.fixture
def kit_cells():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, and the kit's standard-cell SPICE is read from it"
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def parse(output):
    figures, comments = {}, []
    for line in output.splitlines():
        if line.startswith("# "):
            comments.append(line[2:])
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, comments


def test_flatten_follows_includes_ports_and_globals():
    netlist = stress.flatten(TOP, [STAND_IN])
    devices = {device.name: device for device in netlist.devices}
    assert sorted(devices) == [
        "xdut.x1.xm1", "xdut.xc1", "xdut.xinv1.xn", "xdut.xinv1.xp", "xdut.xinv2.xn", "xdut.xinv2.xp",
        "xdut.xm1", "xdut.xm2",
    ]
    assert devices["xdut.xm1"].model == "sky130_fd_pr__nfet_01v8"
    assert devices["xdut.xm1"].nodes == {"d": "hi", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.xm2"].nodes == {"d": "hi", "g": "0", "s": "0", "b": "0"}
    assert devices["xdut.xc1"].nodes == {"c0": "hi", "c1": "0"}
    assert devices["xdut.x1.xm1"].nodes == {"d": "in", "g": "xdut.x1.half", "s": "vnw", "b": "vnw"}
    # the stand-in cell's pins A VGND VNB VPB VPWR Y map onto the instance's nodes
    assert devices["xdut.xinv2.xn"].nodes == {"d": "0", "g": "xdut.nout1", "s": "xdut.nout2", "b": "0"}
    assert devices["xdut.xinv2.xp"].nodes == {"d": "vlogic", "g": "xdut.nout1", "s": "xdut.nout2", "b": "vlogic"}
    assert devices["xdut.xinv2.xp"].model == "sky130_fd_pr__pfet_01v8_hvt"
    assert netlist.unrated == {}


def test_cell_files_given_twice_are_accepted():
    direct = stress.flatten(TOP, [CELLS, STAND_IN])
    listed = stress.flatten(TOP, sorted(CELLS.glob("*.spice")) + [STAND_IN])
    assert [d.nodes for d in direct.devices] == [d.nodes for d in listed.devices]
    assert stress.nodes_needed(TOP, [CELLS, STAND_IN]) == [
        "hi", "in", "vlogic", "vnw", "xdut.nout1", "xdut.nout2", "xdut.x1.half",
    ]


def largest_difference(plot, pairs):
    voltage = {node: np.zeros_like(plot.scale) if node == "0" else plot[f"v({node})"] for pair in pairs for node in pair}
    return max(float(np.max(np.abs(voltage[a] - voltage[b]))) for a, b in pairs)


def test_cli_on_ngspice_case(capsys):
    assert stress.main([str(TOP), "--cells", str(CELLS), str(STAND_IN), "--raw", str(RAW)]) == 0
    figures, comments = parse(capsys.readouterr().out)
    assert figures == {"rating_ratio": pytest.approx(3.3 / 1.98, rel=1e-5)}
    ratios = {comment.split()[1]: float(comment.split()[0]) for comment in comments}
    assert list(ratios)[0] == "xdut.xm1"
    # the inverter on the 2.2 V rail is next, with its output edge overshooting the rail a little
    assert set(list(ratios)[1:3]) == {"xdut.xinv2.xn", "xdut.xinv2.xp"}
    plot = rawfile.read(RAW)
    nmos = [("0", "xdut.nout1"), ("0", "xdut.nout2"), ("xdut.nout1", "xdut.nout2")]
    pmos = [("vlogic", "xdut.nout1"), ("vlogic", "xdut.nout2"), ("xdut.nout1", "xdut.nout2")]
    assert ratios["xdut.xinv2.xn"] == pytest.approx(largest_difference(plot, nmos) / 1.98, abs=1e-4)
    assert ratios["xdut.xinv2.xp"] == pytest.approx(largest_difference(plot, pmos) / 1.98, abs=1e-4)
    assert 2.2 / 1.98 <= ratios["xdut.xinv2.xp"] < 2.5 / 1.98
    assert len(comments) == 5


def test_mim_rating_moves_the_worst_device(capsys):
    assert stress.main([str(TOP), "--cells", str(STAND_IN), "--raw", str(RAW), "--mim-rating", "1.5"]) == 0
    figures, comments = parse(capsys.readouterr().out)
    assert figures["rating_ratio"] == pytest.approx(2.2, rel=1e-5)
    assert comments[0].split()[1] == "xdut.xc1"


def test_nodes_mode_prints_a_save_list(capsys):
    assert stress.main([str(TOP), "--cells", str(STAND_IN), "--nodes"]) == 0
    assert capsys.readouterr().out.split() == [
        "v(hi)", "v(in)", "v(vlogic)", "v(vnw)", "v(xdut.nout1)", "v(xdut.nout2)", "v(xdut.x1.half)",
    ]


def test_missing_node_fails(tmp_path, capsys):
    plot = rawfile.read(RAW)
    names = [name for name in plot.names if name != "v(xdut.nout2)"]
    partial = tmp_path / "partial.raw"
    rawfile.write(partial, plot.plotname, names, [plot[name] for name in names])
    assert stress.main([str(TOP), "--cells", str(STAND_IN), "--raw", str(partial)]) == 1
    error = capsys.readouterr().err
    assert "1 needed node voltages are missing: xdut.nout2" in error and len(error.strip().splitlines()) == 1
    result = subprocess.run(
        [sys.executable, "-m", "titra.stress", str(TOP), "--cells", str(STAND_IN), "--raw", str(partial)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and result.stdout == ""
    assert "missing: xdut.nout2" in result.stderr


def test_an_undefined_standard_cell_fails(capsys):
    message = "xdut.xinv1 instantiates sky130_fd_sc_hd__inv_1, which none of the given files define"
    with pytest.raises(stress.NetlistError, match=message):
        stress.flatten(TOP)
    assert stress.main([str(TOP), "--raw", str(RAW)]) == 1
    assert "which none of the given files define" in capsys.readouterr().err


KIT_DECK = """* one kit cell
xcell a b c_n 0 0 vpwr vpwr y sky130_fd_sc_hd__nor3b_1
"""
KIT_NODES = ["a", "b", "c_n", "vpwr", "xcell.a_161_297#", "xcell.a_245_297#", "xcell.a_91_199#", "y"]


def kit_case(tmp_path, inner, output):
    top = tmp_path / "kit.sp"
    top.write_text(KIT_DECK)
    raw = tmp_path / "kit.raw"
    t = np.array([0.0, 1e-9, 2e-9])
    waves = {node: np.zeros(3) for node in KIT_NODES}
    waves["vpwr"] = np.full(3, 1.8)
    waves["xcell.a_161_297#"] = np.array([0.0, inner, 1.8])
    waves["y"] = np.array([0.0, 0.0, output])
    rawfile.write(raw, "Transient Analysis", ["time"] + [f"v({node})" for node in KIT_NODES],
                  [t] + [waves[node] for node in KIT_NODES])
    return top, raw


def test_kit_cells_are_flattened_and_rated(tmp_path, kit_cells):
    top, _ = kit_case(tmp_path, 0.0, 0.0)
    netlist = stress.flatten(top, [kit_cells])
    models = sorted({device.model for device in netlist.devices})
    assert models == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert len(netlist.devices) == 8
    assert stress.nodes_needed(top, [kit_cells]) == KIT_NODES


@pytest.mark.parametrize("inner, output, worst", [
    (2.5, 2.2, {"xcell.x2", "xcell.x4"}),
    (2.2, 2.5, {"xcell.x0", "xcell.x4", "xcell.x6", "xcell.x7"}),
])
def test_overstress_inside_a_kit_cell(tmp_path, capsys, kit_cells, inner, output, worst):
    # the node between the series pfets rises to 'inner' against the grounded gates of x2 and x4 at 1 ns,
    # and the output y reaches 'output' at 2 ns against the grounded gates of x0, x4, x6 and x7
    top, raw = kit_case(tmp_path, inner, output)
    results = stress.device_stress(rawfile.read(raw), stress.flatten(top, [kit_cells]))
    top_ratio = results[0].ratio
    assert {result.device.name for result in results if result.ratio == pytest.approx(top_ratio)} == worst
    expected = max(inner, output) / 1.98
    assert top_ratio == pytest.approx(expected)
    assert stress.main([str(top), "--cells", str(kit_cells), "--raw", str(raw)]) == 0
    assert parse(capsys.readouterr().out)[0]["rating_ratio"] == pytest.approx(expected, rel=1e-5)


RATED_DECK = """* rating deck
.subckt pair a b
MLOW a b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1
xthick b b b 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
xlow d g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
xhigh d 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xcap d 0 sky130_fd_pr__cap_mim_m3_2 w=5 l=5
xpair d g pair
.end
"""


def rated_case(tmp_path, d, g, reverse=False):
    deck = RATED_DECK
    if reverse:
        lines = deck.splitlines()
        body = lines[5:9][::-1]
        deck = "\n".join(lines[:5] + body + lines[9:]) + "\n"
    top = tmp_path / "top.sp"
    top.write_text(deck)
    raw = tmp_path / "top.raw"
    t = np.array([0.0, 1e-9, 2e-9])
    rawfile.write(raw, "Transient Analysis", ["time", "v(d)", "v(g)"], [t, np.array(d), np.array(g)])
    return top, raw


@pytest.mark.parametrize("reverse", [False, True])
def test_ratings_of_each_pair(tmp_path, reverse):
    top, raw = rated_case(tmp_path, [0.0, 8.0, 0.0], [0.0, 0.0, 6.0], reverse)
    results = stress.device_stress(rawfile.read(raw), stress.flatten(top))
    found = {result.device.name: result for result in results}
    # thin oxide, 8 V on d against everything
    assert found["xlow"].ratio == pytest.approx(8.0 / 1.98)
    assert found["xpair.mlow"].ratio == pytest.approx(8.0 / 1.98)
    # thick oxide with only d driven: gate to drain at 5.5 V beats drain to source at 10.5 V
    assert found["xhigh"].ratio == pytest.approx(8.0 / 5.5)
    assert found["xhigh"].pair == ("g", "d") and found["xhigh"].time == pytest.approx(1e-9)
    # d, g and s tied at 6 V over a grounded body: source to body is rated 5.5 V
    assert found["xpair.xthick"].ratio == pytest.approx(6.0 / 5.5)
    assert found["xpair.xthick"].pair in {("s", "b"), ("g", "b")}
    assert found["xcap"].ratio == pytest.approx(8.0 / 5.0)
    assert [result.ratio for result in results] == sorted((r.ratio for r in results), reverse=True)
    assert results[0].ratio == pytest.approx(8.0 / 1.98)


def test_thick_oxide_drain_rating(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* drain deck\nxhv d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n")
    raw = tmp_path / "top.raw"
    t = np.array([0.0, 1e-9])
    rawfile.write(raw, "Transient Analysis", ["time", "v(d)", "v(g)"], [t, np.array([0.0, 10.0]), np.array([0.0, 5.0])])
    # gate half way: 5 V on g-s and g-d against 5.5 V, 10 V on d-s and d-b against 10.5 V
    (result,) = stress.device_stress(rawfile.read(raw), stress.flatten(top))
    assert result.ratio == pytest.approx(10.0 / 10.5)
    assert result.pair in {("d", "s"), ("d", "b")}


def test_netlist_errors(tmp_path):
    def deck(text, name="top.sp"):
        path = tmp_path / name
        path.write_text("* title\n" + text)
        return path

    with pytest.raises(stress.NetlistError, match="missing.spice: netlist not found"):
        stress.flatten(deck(".include missing.spice\n"))
    with pytest.raises(stress.NetlistError, match="is a folder, not a netlist"):
        stress.flatten(tmp_path)
    with pytest.raises(stress.NetlistError, match="connects 1 nodes"):
        stress.flatten(deck(".subckt two a b\nxm a a a a sky130_fd_pr__nfet_01v8\n.ends\nx1 n two\n"))
    with pytest.raises(stress.NetlistError, match="no .ends"):
        stress.flatten(deck(".subckt open a\nxm a a a a sky130_fd_pr__nfet_01v8\n"))
    with pytest.raises(stress.NetlistError, match="no rated devices"):
        stress.flatten(deck("r1 a 0 1k\nxr a 0 0 sky130_fd_pr__res_high_po w=1 l=5\n"))
    with pytest.raises(stress.NetlistError, match="x1 instantiates sky130_fd_sc_hd__buf_1, which none of the given"):
        stress.flatten(deck("xm a a a a sky130_fd_pr__nfet_01v8\nx1 a sky130_fd_sc_hd__buf_1\n"))
    with pytest.raises(stress.NetlistError, match="has 3 nodes"):
        stress.flatten(deck("xm a b c sky130_fd_pr__nfet_01v8 w=1\n"))
    with pytest.raises(stress.NetlistError, match="differs"):
        other = tmp_path / "other.spice"
        other.write_text(".subckt two a b\nr1 a b 2k\n.ends\n")
        stress.flatten(deck(".subckt two a b\nr1 a b 1k\n.ends\nxm a a a a sky130_fd_pr__nfet_01v8\n"), [other])
    with pytest.raises(stress.NetlistError, match="folder holds no"):
        empty = tmp_path / "empty"
        empty.mkdir()
        stress.flatten(deck("xm a a a a sky130_fd_pr__nfet_01v8\n"), [empty])


def test_control_blocks_and_title_are_ignored(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(
        "xm9 a b c d sky130_fd_pr__nfet_01v8\n"
        "XM1 A B 0 GND sky130_fd_pr__NFET_01V8 W=1\n"
        ".control\nxm2 a b c d sky130_fd_pr__nfet_01v8\n.endc\n"
        ".end\nxm3 a b c d sky130_fd_pr__nfet_01v8\n"
    )
    netlist = stress.flatten(top)
    assert [(d.name, d.nodes) for d in netlist.devices] == [("xm1", {"d": "a", "g": "b", "s": "0", "b": "0"})]


def test_include_is_relative_to_the_including_file(tmp_path, monkeypatch):
    folder = tmp_path / "deck" / "Cells"
    folder.mkdir(parents=True)
    (folder / "Stage.SPICE").write_text(".SUBCKT Stage A\nXM1 A A 0 0 sky130_fd_pr__nfet_01v8\n.ENDS\n")
    top = tmp_path / "deck" / "top.sp"
    top.write_text("* include deck\n.include Cells/Stage.SPICE\nXDUT OUT Stage\n")
    monkeypatch.chdir(tmp_path)
    (device,) = stress.flatten(top).devices
    assert device.name == "xdut.xm1" and device.nodes == {"d": "out", "g": "out", "s": "0", "b": "0"}


def test_low_threshold_flavours_are_rated(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* flavour deck\nxlvt d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
                   "xhvt d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")
    raw = tmp_path / "top.raw"
    t = np.array([0.0, 1e-9])
    rawfile.write(raw, "Transient Analysis", ["time", "v(d)", "v(g)"], [t, np.array([0.0, 2.5]), np.array([0.0, 0.5])])
    results = stress.device_stress(rawfile.read(raw), stress.flatten(top))
    assert sorted(result.device.name for result in results) == ["xhvt", "xlvt"]
    assert all(result.ratio == pytest.approx(2.5 / 1.98) for result in results)


def unrated_case(tmp_path, card):
    top = tmp_path / "top.sp"
    top.write_text(
        "* unrated deck\n.subckt inner d g\n" + card + "\n.ends\n"
        "xlow d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\nxin d g inner\n"
    )
    raw = tmp_path / "top.raw"
    t = np.array([0.0, 1e-9])
    rawfile.write(raw, "Transient Analysis", ["time", "v(d)", "v(g)"], [t, np.array([0.0, 10.0]), np.array([0.0, 1.0])])
    return top, raw


@pytest.mark.parametrize("card, message", [
    ("xhv d g 0 0 sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9",
     "xin.xhv is a sky130_fd_pr__nfet_05v0_nvt, a kit device with no voltage rating in titra.stress"),
    ("xr d g 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5",
     "xin.xr is a sky130_fd_pr__res_xhigh_po, a kit device with no voltage rating"),
    ("d1 0 d sky130_fd_pr__diode_pw2nd_05v5 area=1e-12",
     "xin.d1 is a sky130_fd_pr__diode_pw2nd_05v5, a kit device with no voltage rating"),
    ("m1 d g 0 0 nch w=1 l=1", "transistor xin.m1 has model nch, which titra.stress does not rate"),
])
def test_an_unrated_device_fails(tmp_path, capsys, card, message):
    top, raw = unrated_case(tmp_path, card)
    with pytest.raises(stress.NetlistError, match=re.escape(message)):
        stress.flatten(top)
    assert stress.main([str(top), "--raw", str(raw)]) == 1
    output = capsys.readouterr()
    assert output.out == "" and message in output.err


def test_kit_resistors_are_counted_as_unrated(tmp_path, capsys):
    top, raw = unrated_case(
        tmp_path,
        "xhigh d g 0 sky130_fd_pr__res_high_po w=0.35 l=5\nxpoly d g sky130_fd_pr__res_generic_po w=2 l=13\n"
        "xpoly2 g 0 sky130_fd_pr__res_generic_po w=2 l=13",
    )
    assert stress.main([str(top), "--raw", str(raw)]) == 0
    figures, comments = parse(capsys.readouterr().out)
    assert figures["rating_ratio"] == pytest.approx(10.0 / 1.98)
    assert comments[-2:] == ["unrated sky130_fd_pr__res_generic_po x 2", "unrated sky130_fd_pr__res_high_po x 1"]
