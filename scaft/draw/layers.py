import os
import re
from functools import cache
from pathlib import Path


class LayerError(Exception):
    pass


def layer_map_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerError("PDK_ROOT is not set, so the kit's layer map can't be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise LayerError(f"the kit's layer map {path} is missing")
    return path


@cache
def kit_layers(path=None):
    """{"Metal1.drawing": (8, 0), ...} from the kit's KLayout layer properties."""
    text = Path(path or layer_map_path()).read_text()
    found = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name, source = re.search(r"<name>([^<]*)</name>", block), re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            found.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    if not found:
        raise LayerError(f"{path or layer_map_path()} names no layer")
    return found


def layer(name):
    """(layer, datatype) of a kit layer name such as "GatPoly.drawing"."""
    try:
        return kit_layers()[name]
    except KeyError:
        raise LayerError(f"the kit's layer map has no layer {name}") from None
