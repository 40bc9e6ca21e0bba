import subprocess
import sys

import pytest

from conftest import ROOT

BAD = [
    (["prim", "hbt-pair", "--emitters", "0"], "even number"),
    (["prim", "hbt-pair", "--emitters", "3", "--pattern", "ABA"], "even number"),
    (["prim", "hbt-pair", "--emitters", "4", "--pattern", "ABA"], "must have 4 letters"),
    (["prim", "hbt-pair", "--emitters", "4", "--pattern", "ABCA"], "each A or B"),
    (["prim", "hbt-pair", "--emitters", "4", "--pattern", "AAAB"], "as many A as B"),
    (["prim", "hbt-pair", "--ring", "pwell"], "unknown ring type"),
    (["prim", "hbt-pair", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["prim", "hbt-pair", "--dummies", "-1"], "dummies"),
    (["prim", "hbt-pair", "--emitters", "four"], "invalid int"),
    (["prim", "mirror", "--ratio", "1:1", "--centroid"], "can't be placed in common centroid"),
    (["prim", "mirror", "--ratio", "1:3", "--centroid"], "can't be placed in common centroid"),
    (["prim", "mirror", "--ratio", "1:x"], "whole numbers"),
    (["prim", "mirror", "--ratio", "4"], "two or more branches"),
    (["prim", "mirror", "--ratio", "1:0:2"], "two or more branches"),
    (["prim", "mirror", "--dev", "sg13_lv_nmos"], "unknown device 'sg13_lv_nmos'"),
    (["prim", "mirror", "--dev", "npn13G2"], "unknown device 'npn13G2'"),
    (["prim", "mirror", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["prim", "mirror", "--dummies", "-1"], "dummies"),
    (["prim", "mirror", "--l", "0.3"], "l must be"),
    (["prim", "mirror", "--w", "1.002"], "w must be"),
    (["prim", "ring", "--type", "pwell"], "unknown ring type"),
    (["prim", "ring", "--around", "0", "3"], "positive size"),
    (["prim", "ring", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["prim", "nothing"], "invalid choice"),
    (["cell", "bias", "--kit", "nokit"], "unknown kit 'nokit'"),
    (["cell", "bias", "--code", "0"], "code 0 is not built"),
]


def run(args, cwd):
    return subprocess.run([sys.executable, "-m", "hasmir.cli", *args], cwd=cwd, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin:/usr/local/bin", "PYTHONPATH": str(ROOT)})


@pytest.mark.parametrize("args, words", BAD, ids=[" ".join(args[1:]) for args, _ in BAD])
def test_bad_parameters_stop_with_one_message_and_write_nothing(tmp_path, args, words):
    result = run([*args, "-o", "out/x.gds"] if args[1] != "nothing" else args, tmp_path)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and words in lines[0], result.stderr
    assert list(tmp_path.iterdir()) == []


def test_pair_without_output_goes_to_build_under_its_parameters(tmp_path):
    result = run(["prim", "hbt-pair", "--emitters", "2", "--pattern", "AB", "--ring", "nwell"], tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "spice", "lef"):
        assert (tmp_path / "build" / f"hbt_pair_e2_ab_nwell.{suffix}").is_file()


def test_ring_with_output(tmp_path):
    result = run(["prim", "ring", "--type", "ptap", "--around", "4", "3", "-o", "r/ring.gds"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert {path.name for path in (tmp_path / "r").iterdir()} == {"ring.gds", "ring.spice", "ring.lef"}


def test_python_dash_m_runs_the_same_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "hasmir", "cell", "state-node", "-o", str(tmp_path / "state")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "state.spice").exists()
    wrong = subprocess.run([sys.executable, "-m", "hasmir", "cell", "frcnn", "--weights", "5x5", "-o", str(tmp_path / "c")],
                           capture_output=True, text=True, timeout=120)
    assert wrong.returncode == 2 and wrong.stderr.startswith("hasmir: error:")


def test_bias_block_writes_its_ports(tmp_path):
    result = run(["cell", "bias", "-o", "out/frcnn_bias"], tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "frcnn_bias.spice").read_text()
    assert ".subckt frcnn_bias VDD VSS IUNIT VBI0 BW" in text
