"""The corner a command bench runs at, checked against the header signoff wrote for it."""

import os
import re
from pathlib import Path


def corner_from_env(environ=os.environ):
    """(corner, vdd) from the SIGNOFF_ variables, after checking the header agrees."""
    corner = environ.get("SIGNOFF_CORNER")
    header = environ.get("SIGNOFF_HEADER")
    if not corner or not header:
        raise ValueError("SIGNOFF_CORNER and SIGNOFF_HEADER must be set")
    text = Path(header).read_text()
    vdd = float(environ["SIGNOFF_VDD"])
    temp = float(environ["SIGNOFF_TEMP"])
    process = environ["SIGNOFF_PROCESS"]
    temp_line = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd_line = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temp_line or float(temp_line.group(1)) != temp:
        raise ValueError(f"header temperature does not match corner {corner}")
    if not vdd_line or float(vdd_line.group(1)) != vdd:
        raise ValueError(f"header supply does not match corner {corner}")
    if f"parameters_fet_{process}.spice" not in text:
        raise ValueError(f"header does not load the {process} device parameters")
    return corner, vdd
