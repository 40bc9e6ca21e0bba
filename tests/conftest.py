import os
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
