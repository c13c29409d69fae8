"""The ngspice settings of every run that a command bench starts.

ngspice reads .spiceinit from the folder it runs in. These are the settings signoff gives its
deck benches, so the command benches' runs behave as those do. Without ngbehavior=hsa this
ngspice takes about 50 s to set up each run of the whole deck before its analysis starts.
"""

import os
import threading
from pathlib import Path

SETTINGS = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set numdgt=10
set num_threads=1
"""


def write(folder):
    """The settings, in the folder a run starts in.

    Benches start runs side by side in one folder, so the file is replaced whole and a run
    starting meanwhile reads either copy complete.
    """
    path = Path(folder) / ".spiceinit"
    part = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    part.write_text(SETTINGS)
    os.replace(part, path)
