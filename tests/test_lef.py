import re


def test_lef_pins_match_the_ports(pairs):
    from hasmir.lef import lef
    pair = pairs["nwell"]
    text = lef(pair)
    assert re.findall(r"^  PIN (\S+)", text, re.M) == list(pair.ports)
    x0, y0, x1, y1 = pair.bbox
    assert f"SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;" in text
    for port in pair.ports.values():
        block = text.split(f"  PIN {port.name}\n")[1].split("END")[0]
        assert "RECT {:.3f} {:.3f} {:.3f} {:.3f}".format(*port.rect) in block
    assert re.search(r"OBS\n    LAYER Metal1 ;", text)
