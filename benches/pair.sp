* pair: Vbe difference of the 4-emitter ABBA npn13G2 pair at equal collector currents

VCC vcc 0 {vdd}
IA vcc na 10u
IB vcc nb 10u
XDUT na nb na nb 0 0 vcc 0 hbt_pair_e4_abba_nwell

.control
op
let dvbe_mv = (v(na) - v(nb)) * 1000
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
