"""The kit: its location, layer map and the rules the generators draw to."""

import os
from pathlib import Path

from ..errors import ParameterError

KIT = "ihp-sg13g2"
KNOWN_KITS = (KIT,)


def check_kit(kit):
    if kit not in KNOWN_KITS:
        raise ParameterError(f"unknown kit {kit!r}: hasmir draws only for {', '.join(KNOWN_KITS)}")
    return kit


def kit_root(kit=KIT):
    check_kit(kit)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not root.is_dir():
        raise ParameterError(f"the kit {kit} is not installed under {root.parent} (set PDK_ROOT)")
    return root
