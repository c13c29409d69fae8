import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import corner

HEADER = """* ss
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.temp 125
.param vdd=1.71
"""


def environ(path, **changes):
    values = {"SIGNOFF_CORNER": "ss", "SIGNOFF_HEADER": str(path), "SIGNOFF_VDD": "1.71",
              "SIGNOFF_TEMP": "125", "SIGNOFF_PROCESS": "ss"}
    values.update(changes)
    return values


def test_matching_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    assert corner.corner_from_env(environ(path)) == ("ss", 1.71)


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_TEMP": "-40"},
    {"SIGNOFF_VDD": "1.89"},
    {"SIGNOFF_PROCESS": "ff"},
    {"SIGNOFF_CORNER": ""},
    {"SIGNOFF_HEADER": ""},
])
def test_other_corner_fails(tmp_path, changes):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    with pytest.raises(ValueError):
        corner.corner_from_env(environ(path, **changes))


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".temp 125\n", ""))
    with pytest.raises(ValueError):
        corner.corner_from_env(environ(path))
