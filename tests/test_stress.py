import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from titra import rawfile, stress

CASES = Path(__file__).parent / "cases"
TOP = CASES / "stress_top.sp"
CELLS = CASES / "stress_cells"
RAW = CASES / "stress_top.raw"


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
    netlist = stress.flatten(TOP)
    devices = {device.name: device for device in netlist.devices}
    assert sorted(devices) == ["xdut.x1.xm1", "xdut.xc1", "xdut.xm1", "xdut.xm2"]
    assert devices["xdut.xm1"].model == "sky130_fd_pr__nfet_01v8"
    assert devices["xdut.xm1"].nodes == {"d": "hi", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.xm2"].nodes == {"d": "hi", "g": "0", "s": "0", "b": "0"}
    assert devices["xdut.xc1"].nodes == {"c0": "hi", "c1": "0"}
    assert devices["xdut.x1.xm1"].nodes == {"d": "in", "g": "xdut.x1.half", "s": "vnw", "b": "vnw"}
    assert netlist.skipped == {"sky130_fd_sc_hd__inv_1": 2}


def test_cell_files_given_twice_are_accepted():
    direct = stress.flatten(TOP, [CELLS])
    listed = stress.flatten(TOP, sorted(CELLS.glob("*.spice")))
    assert [d.nodes for d in direct.devices] == [d.nodes for d in listed.devices]
    assert stress.nodes_needed(TOP, [CELLS]) == ["hi", "in", "vnw", "xdut.x1.half"]


def test_cli_on_ngspice_case(capsys):
    assert stress.main([str(TOP), "--cells", str(CELLS), "--raw", str(RAW)]) == 0
    figures, comments = parse(capsys.readouterr().out)
    assert figures == {"rating_ratio": pytest.approx(3.3 / 1.98, rel=1e-5)}
    names = [comment.split()[1] for comment in comments[:4]]
    assert names == ["xdut.xm1", "xdut.x1.xm1", "xdut.xc1", "xdut.xm2"]
    ratios = [float(comment.split()[0]) for comment in comments[:4]]
    assert ratios == pytest.approx([3.3 / 1.98, 1.8 / 1.98, 3.3 / 5.0, 3.3 / 5.5], abs=1e-4)
    assert comments[4] == "skipped sky130_fd_sc_hd__inv_1 x 2"


def test_mim_rating_moves_the_worst_device(capsys):
    assert stress.main([str(TOP), "--raw", str(RAW), "--mim-rating", "1.5"]) == 0
    figures, comments = parse(capsys.readouterr().out)
    assert figures["rating_ratio"] == pytest.approx(2.2, rel=1e-5)
    assert comments[0].split()[1] == "xdut.xc1"


def test_nodes_mode_prints_a_save_list(capsys):
    assert stress.main([str(TOP), "--nodes"]) == 0
    assert capsys.readouterr().out.split() == ["v(hi)", "v(in)", "v(vnw)", "v(xdut.x1.half)"]


def test_missing_node_fails(tmp_path, capsys):
    plot = rawfile.read(RAW)
    names = [name for name in plot.names if name != "v(xdut.x1.half)"]
    partial = tmp_path / "partial.raw"
    rawfile.write(partial, plot.plotname, names, [plot[name] for name in names])
    assert stress.main([str(TOP), "--raw", str(partial)]) == 1
    error = capsys.readouterr().err
    assert "xdut.x1.half" in error and len(error.strip().splitlines()) == 1
    result = subprocess.run(
        [sys.executable, "-m", "titra.stress", str(TOP), "--raw", str(partial)],
        capture_output=True, text=True, cwd=Path(__file__).parent.parent,
    )
    assert result.returncode == 1 and result.stdout == ""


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

    with pytest.raises(stress.NetlistError, match="not found"):
        stress.flatten(deck(".include missing.spice\n"))
    with pytest.raises(stress.NetlistError, match="connects 1 nodes"):
        stress.flatten(deck(".subckt two a b\nxm a a a a sky130_fd_pr__nfet_01v8\n.ends\nx1 n two\n"))
    with pytest.raises(stress.NetlistError, match="no .ends"):
        stress.flatten(deck(".subckt open a\nxm a a a a sky130_fd_pr__nfet_01v8\n"))
    with pytest.raises(stress.NetlistError, match="no rated devices"):
        stress.flatten(deck("r1 a 0 1k\nx1 a sky130_fd_sc_hd__buf_1\n"))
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
