import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session", autouse=True)
def shared_pcell_cache(tmp_path_factory):
    # One PCell cache for the whole session, so KLayout runs once per variant set.
    folder = tmp_path_factory.mktemp("pcells")
    os.environ["HASMIR_CACHE"] = str(folder)
    yield folder


@pytest.fixture(scope="session")
def pairs():
    from hasmir import prim
    return {ring: prim.hbt_pair(emitters=4, pattern="ABBA", ring=ring) for ring in ("ptap", "nwell")}


def run_control(lines, folder):
    """Run control lines after an operating point of a one-resistor circuit, so that a deck's own
    arithmetic sees values that the test chose. Returns the run and every printed (name, value)."""
    deck = "* figures\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n"
    (folder / "figures.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "figures.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return result, re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
