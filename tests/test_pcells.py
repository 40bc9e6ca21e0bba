import pytest

from hasmir import ParameterError
from hasmir.pdk import pcells


def test_second_call_reads_the_cache(monkeypatch):
    variant = pcells.Variant.of("npn13G2", Nx="1", le="0.9u", we="0.07u")
    first = pcells.make([variant])
    monkeypatch.setattr(pcells, "klayout_command", lambda: pytest.fail("KLayout ran again"))
    assert pcells.make([variant, variant]) == first


def test_cache_key_follows_the_parameters():
    one = pcells.Variant.of("npn13G2", Nx="1", le="0.9u", we="0.07u")
    two = pcells.Variant.of("npn13G2", Nx="2", le="0.9u", we="0.07u")
    assert one.cell_name != two.cell_name
    assert one.cell_name == pcells.Variant.of("npn13G2", we="0.07u", le="0.9u", Nx=1).cell_name


def test_unknown_device():
    with pytest.raises(ParameterError, match="unknown device"):
        pcells.Variant.of("npn99")


def test_missing_klayout_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("HASMIR_CACHE", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="klayout is not on PATH"):
        pcells.make([pcells.Variant.of("ptap1", w="1u", l="1u")])


def test_unknown_kit():
    with pytest.raises(ParameterError, match="nokit"):
        pcells.make([pcells.Variant.of("ptap1", w="1u", l="1u")], kit="nokit")


def test_klayout_failure_is_reported(monkeypatch, tmp_path):
    monkeypatch.setenv("HASMIR_CACHE", str(tmp_path))
    monkeypatch.setattr(pcells, "PCELL_NAMES", {"ptap1": "no_such_pcell"})
    with pytest.raises(RuntimeError, match="could not make the PCells"):
        pcells.make([pcells.Variant.of("ptap1", w="1u", l="1u")])
    assert list(tmp_path.glob("*.gds")) == []
