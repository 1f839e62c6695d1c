import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "extraction_table.py"

spec = importlib.util.spec_from_file_location("extraction_table", SCRIPT)
extraction_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extraction_table)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
ROWS = extraction_table.BLOCKS["titra"][0]


def values_file(path, netlist, base):
    lines = ["row,where,value,unit,netlist"]
    for offset, row in enumerate(("gain", "p1db", "drain_efficiency", "am_pm")):
        for index, corner in enumerate(CORNERS):
            lines.append(f"{row},{corner},{base + 10 * offset + index},x,{netlist}")
    # a condition that is not a plain corner is left out of the table
    lines.append(f"gain,tt temp=-40,99,dB,{netlist}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_change_is_extracted_minus_schematic(tmp_path):
    schematic = extraction_table.read_values(values_file(tmp_path / "s.csv", "schematic", 20.0), ROWS)
    extracted = extraction_table.read_values(values_file(tmp_path / "e.csv", "schematic", 19.5), ROWS)
    lines = extraction_table.table(schematic, extracted, "run a", "run b")
    assert "| P1dB | ss_cold | 31.00 | 30.50 | -0.50 | dBm |" in lines
    assert "| gain | tt | 20.00 | 19.50 | -0.50 | dB |" in lines
    assert not any("99" in line for line in lines)


def test_repeated_row_fails(tmp_path):
    path = values_file(tmp_path / "s.csv", "schematic", 20.0)
    path.write_text(path.read_text() + "gain,tt,1,dB,schematic\n")
    with pytest.raises(extraction_table.TableError, match="row gain at tt appears twice"):
        extraction_table.read_values(path, ROWS)


def test_missing_corner_fails(tmp_path):
    path = values_file(tmp_path / "s.csv", "schematic", 20.0)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if ",ff_hot," not in line))
    with pytest.raises(extraction_table.TableError, match="no value of gain at ff_hot"):
        extraction_table.read_values(path, ROWS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(extraction_table.TableError, match="file not found"):
        extraction_table.read_values(tmp_path / "none.csv", ROWS)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# TITRA\n")
    with pytest.raises(extraction_table.TableError, match="no extraction markers for titra"):
        extraction_table.write(readme, ["line"])


def test_driver_table_has_its_own_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# TITRA\n" + extraction_table.MARKER.format(" titra_driver") + "\nold\n"
                      + extraction_table.END.format(" titra_driver") + "\nrest\n")
    extraction_table.write(readme, ["new"], "titra_driver")
    text = readme.read_text()
    assert "new" in text and "old" not in text and text.endswith("rest\n")
    with pytest.raises(extraction_table.TableError, match="no extraction markers for titra$"):
        extraction_table.write(readme, ["line"])
