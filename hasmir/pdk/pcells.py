"""Kit device PCells, made by KLayout in one batch call and cached as GDS."""

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import KIT, kit_root
from ..errors import ParameterError

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
RUNNER = Path(__file__).with_name("pcell_runner.klayout.py")
DEVICES = ("npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim", "ptap1", "ntap1")
PCELL_NAMES = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "cap_cmim": "cmim"}


@dataclass(frozen=True)
class Variant:
    """One kit device with its PCell parameters, every value a string as the kit expects."""

    device: str
    params: tuple = field(default_factory=tuple)

    @classmethod
    def of(cls, device, **params):
        if device not in DEVICES:
            raise ParameterError(f"unknown device {device!r}; the kit devices in use are {', '.join(DEVICES)}")
        return cls(device, tuple(sorted((name, str(value)) for name, value in params.items())))

    @property
    def key(self):
        text = json.dumps([self.device, self.params])
        return hashlib.sha1(text.encode()).hexdigest()[:10]

    @property
    def cell_name(self):
        return f"{self.device}_{self.key}"


def cache_folder():
    return Path(os.environ.get("HASMIR_CACHE", "build/pcells"))


def klayout_command():
    found = shutil.which("klayout")
    if not found:
        raise RuntimeError("klayout is not on PATH; it runs the kit's PCells")
    return found


def make(variants, kit=KIT):
    """Write one GDS holding a cell for every variant, and return its path.

    The file is named by a hash of the kit path and the variants, so a second
    call with the same set reads the cache and starts no KLayout.
    """
    root = kit_root(kit)
    unique = sorted(set(variants), key=lambda variant: variant.cell_name)
    spec = [{"name": v.cell_name, "pcell": PCELL_NAMES.get(v.device, v.device), "params": dict(v.params)} for v in unique]
    digest = hashlib.sha1(json.dumps([str(root), spec]).encode()).hexdigest()[:16]
    target = cache_folder() / f"{digest}.gds"
    if target.exists():
        return target

    target.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="hasmir-pcells-") as work:
        spec_file = Path(work) / "spec.json"
        spec_file.write_text(json.dumps(spec))
        partial = Path(work) / "out.gds"
        env = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"),
                   KLAYOUT_HOME=str(Path(work) / "home"))
        result = subprocess.run(
            [klayout_command(), "-zz", "-t", "-r", str(RUNNER), "-rd", f"spec={spec_file}", "-rd", f"out={partial}",
             "-rd", f"library={LIBRARY}", "-rd", f"technology={TECHNOLOGY}"],
            env=env, capture_output=True, text=True, timeout=600)
        if result.returncode != 0 or not partial.exists():
            raise RuntimeError(f"KLayout could not make the PCells (exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        # Rename into place so that an interrupted run leaves no half-written cache entry.
        shutil.move(str(partial), str(target))
    return target


def cell(variant, kit=KIT):
    """The gdstk cell of one variant, made or read from the cache."""
    import gdstk

    library = gdstk.read_gds(str(make([variant], kit)))
    return next(found for found in library.cells if found.name == variant.cell_name)
