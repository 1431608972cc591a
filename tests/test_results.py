import pytest

from pipsa import results
from pipsa.sndr import MeasurementError

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"

[[spec]]
name = "delay_spread"
about = "Spread of the DAC edges"
figure = "delay.spread_ps"
max = 25
unit = "ps"
"""

PROJECT = """
include = "LIMITS"

[[spec]]
name = "loop_rc"
figure = "loop_rc.rc_error_pct"
min = -3
max = 3
unit = "%"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Spread of the DAC edges | at most 25 | 6.7 | ps | ss_cold | 1.2 | 6.7 | met |
| loop_rc | at least -3, at most 3 | 1.1 | % | tt | -0.8 | 1.1 | met |
"""

VALUES = """row,where,value,unit,netlist
delay_spread,tt,1.2,ps,schematic
delay_spread,ss_cold,6.7,ps,layout
delay_spread,ss_cold,2.5,ps,layout
loop_rc,tt range=0,-0.8,%,schematic
loop_rc,tt range=1,1.1,%,schematic
"""


def project(tmp_path, values=VALUES, table=TABLE):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    configuration = tmp_path / "project.toml"
    configuration.write_text(PROJECT.replace("LIMITS", str(limits)))
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    return configuration, folder


def test_rows_by_corner(tmp_path):
    corners, lines = results.table(*project(tmp_path))
    assert corners == ["tt", "ss_cold"]
    spread, loop = lines
    assert spread == ("delay_spread", "at most 25 ps", ["1.2", "2.5 to 6.7 (2 values)"], "extracted and schematic", "met")
    assert loop[1] == "within 3 %"
    assert loop[2] == ["-0.8 to 1.1 (2 values)", "not run"]


def test_spread_in_either_order():
    assert results.spread([6.7, 2.5]) == results.spread([2.5, 6.7]) == "2.5 to 6.7 (2 values)"


def test_one_sided_limits():
    assert results.limit_text({"name": "a", "min": 56, "unit": "dB"}) == "at least 56 dB"
    assert results.limit_text({"name": "b", "min": 200, "max": 400, "unit": "ps"}) == "200 to 400 ps"


def test_section_replaced_once():
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_section(text, "new") == "head\nnew\ntail\n"
    with pytest.raises(MeasurementError):
        results.replace_section("no section", "new")


@pytest.mark.parametrize("values", [
    VALUES.replace("6.7,ps", "fast,ps"),
    VALUES.replace("tt range=0", "hot"),
    VALUES.replace("netlist", "source"),
    VALUES.replace("layout", "guess"),
])
def test_garbled_values_fail(tmp_path, values):
    with pytest.raises(MeasurementError):
        results.table(*project(tmp_path, values=values))


def test_missing_files_fail(tmp_path):
    configuration, folder = project(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(MeasurementError):
        results.table(configuration, folder)
    with pytest.raises(MeasurementError):
        results.table(tmp_path / "none.toml", folder)


def test_logic_rows_read_as_logic(tmp_path):
    values = VALUES.replace("loop_rc,tt range=0,-0.8,%,schematic", "loop_rc,tt range=0,-0.8,%,configured")
    values = values.replace("loop_rc,tt range=1,1.1,%,schematic", "loop_rc,tt range=1,1.1,%,configured")
    _, lines = results.table(*project(tmp_path, values=values))
    assert lines[1][3] == "logic"
