"""ngspice start-up file for the decks that the project runs itself."""

import os
from pathlib import Path

from .errors import MeasurementError

SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def kit_ngspice():
    """The kit's ngspice folder under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit(folder, sourcepath=None):
    """Write a .spiceinit that loads the kit's compiled device models, one thread a run.

    With sourcepath, a deck's relative .include paths are found under that folder.
    """
    osdi = [kit_ngspice() / "osdi" / f"{name}.osdi" for name in OSDI]
    missing = [str(path) for path in osdi if not path.is_file()]
    if missing:
        raise MeasurementError(f"no compiled device model {', '.join(missing)}")
    lines = [*SETTINGS, *(f"osdi {path}" for path in osdi)]
    if sourcepath is not None:
        lines.append(f"setcs sourcepath = ( $sourcepath {Path(sourcepath).resolve()} )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
