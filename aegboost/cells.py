import os
import re
from pathlib import Path


class CellError(Exception):
    pass


def kit_cells(names):
    """The transistor netlists of the kit's standard cells that the harness instantiates."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends\b", text)
        if not match:
            raise CellError(f"{library} has no {name}")
        found.append(match[0])
    return "\n".join(found) + "\n"
