# Kit descriptions and their errors

import shutil
from pathlib import Path

import pytest

from crossings.__main__ import main
from crossings.kit import KitError, cell_area, load_kit, read_thresholds
from crossings.netlist import find_outputs, read_subckt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def copy_project(tmp_path):
    """A project root with the kit files and the locked limits."""
    for folder in ("kits", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_both_kits_load():
    print("sky130 and sg13g2 load with their corners and thresholds")
    sky130 = load_kit("sky130")
    assert sky130.corner("tt_025C_1v80").vdd == pytest.approx(1.8)
    assert sky130.corner("ss_n55C_1v60").extrapolated
    assert not sky130.corner("ss_n40C_1v60").extrapolated
    assert sky130.thresholds["slew_lower_threshold_pct_rise"] == pytest.approx(20)
    sg13g2 = load_kit("sg13g2")
    assert sg13g2.corner("fast_1p32V_m55C").extrapolated
    assert not sg13g2.corner("slow_1p08V_125C").extrapolated
    assert sg13g2.thresholds["input_threshold_pct_fall"] == pytest.approx(50)


def test_unknown_kit_fails():
    print("the made-up kit nokit fails with the file it looked for")
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_unknown_kit_writes_nothing(tmp_path, capsys):
    print("the command line stops on nokit and writes nothing")
    build = tmp_path / "build"
    assert main(["characterise", "--kit", "nokit", "--corner", "tt", "--build",
                 str(build)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not build.exists()


def test_missing_netlist_fails(tmp_path):
    print("a kit whose netlist is missing names the file")
    root = copy_project(tmp_path)
    path = root / "kits" / "sky130.toml"
    text = path.read_text().replace("sky130_fd_sc_hd.spice", "missing_cells.spice")
    path.write_text(text)
    with pytest.raises(KitError, match="missing_cells.spice"):
        load_kit("sky130", root=root)


def test_garbled_kit_file_fails(tmp_path):
    print("a kit file that is not TOML, and one that lacks a key")
    root = copy_project(tmp_path)
    path = root / "kits" / "sky130.toml"
    path.write_text("name = \"sky130\"\nmodels = [unclosed\n")
    with pytest.raises(KitError, match="sky130.toml"):
        load_kit("sky130", root=root)
    path.write_text("name = \"sky130\"\n")
    with pytest.raises(KitError, match="missing keys"):
        load_kit("sky130", root=root)


def test_garbled_header_fails():
    print("a Liberty header with a broken threshold line, and one with none")
    with pytest.raises(KitError, match="garbled_header.lib"):
        read_thresholds(CASES / "garbled_header.lib")
    with pytest.raises(KitError, match="no_thresholds.lib"):
        read_thresholds(CASES / "no_thresholds.lib")
    with pytest.raises(KitError, match="not found"):
        read_thresholds(CASES / "absent.lib")


def test_missing_cell_fails():
    print("a cell that the netlist does not hold")
    kit = load_kit("sky130")
    with pytest.raises(KitError, match="no subckt"):
        read_subckt(kit.netlist, "sky130_fd_sc_hd__nokit_1")


def test_ports_and_area():
    print("ports by name, the output found from the channels, and LEF areas")
    kit = load_kit("sky130")
    subckt = read_subckt(kit.netlist, "sky130_fd_sc_hd__inv_1")
    assert subckt.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert find_outputs(subckt, kit.supplies) == ["Y"]
    assert cell_area(kit.lef, "sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)
    sg13g2 = load_kit("sg13g2")
    subckt = read_subckt(sg13g2.netlist, "sg13g2_inv_4")
    assert subckt.ports == ("Y", "A", "VDD", "VSS")
    assert cell_area(sg13g2.lef, "sg13g2_inv_4") == pytest.approx(2.88 * 3.78)
