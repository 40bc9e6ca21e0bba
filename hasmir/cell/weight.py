"""One template weight: an npn pair on a sender's lines, its tail of unit devices and its sign switch."""

from .state_node import hv_nmos, hv_pmos, npn

POSITIONS = ("00", "01", "02", "10", "11", "12", "20", "21", "22")
DIRECTIONS = {"00": "NW", "01": "N", "02": "NE", "10": "W", "12": "E", "20": "SW", "21": "S", "22": "SE"}


def lines(kind, position):
    """The line pair that weight kind (A or B) at position reads."""
    if kind == "Z":
        return "ZP", "ZN"
    own = ("YP", "YN") if kind == "A" else ("UP", "UN")
    if position == "11":
        return own
    return f"{own[0]}_{DIRECTIONS[position]}", f"{own[1]}_{DIRECTIONS[position]}"


def weight(name, line_p, line_n, units, sizes):
    """Weight name (A00 .. B22, Z); SG_name high routes it with a positive sign."""
    group = name.lower()
    tail, c_n, c_p = f"w{group}_e", f"w{group}_cn", f"w{group}_cp"
    devices = [
        npn(f"Q{name}P", c_p, line_p, tail, group),
        npn(f"Q{name}N", c_n, line_n, tail, group),
    ]

    # Every unit carries at most a weight of 1, so a weight of up to 4 has four units on its line.
    for unit in range(units):
        devices.append(hv_nmos(f"M{name}T{unit + 1}", tail, f"BW_{name}", "VSS", group,
                               sizes.unit_width, sizes.unit_length))

    # sign switch: SG straight sends the P side to SN, which sources into X
    sign, inverse = f"SG_{name}", f"w{group}_sgb"
    w, l = sizes.switch_width, sizes.switch_length
    devices += [
        hv_nmos(f"M{name}S1", c_n, sign, "SP", group, 2 * w, l, 2),
        hv_nmos(f"M{name}S2", c_p, sign, "SN", group, 2 * w, l, 2),
        hv_nmos(f"M{name}S3", c_n, inverse, "SN", group, 2 * w, l, 2),
        hv_nmos(f"M{name}S4", c_p, inverse, "SP", group, 2 * w, l, 2),
        hv_nmos(f"M{name}I1", inverse, sign, "VSS", group, w, l),
        hv_pmos(f"M{name}I2", inverse, sign, "VDD", group, 2 * w, l),
    ]
    return devices
