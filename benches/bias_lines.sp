* bias_lines: Iunit, the predistorter and weight units, and the scale a on a replica fragment
* written by benches/bias_decks.py; do not edit

* Gear integration and 10 GOhm from every node to ground keep the solver on the ramp.
.options method=gear rshunt=1e10 klu

.subckt fragment IN VBI0 BW VMID VPD VCLH VSS
XQPIA yn IN p_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPRA yp VMID p_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPIB yn IN p_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPRB yp VMID p_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPDN VPD VPD yn VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPDP VPD VPD yp VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMPTI1 p_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPTI2 p_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPTR1 p_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPTR2 p_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XRPD1 p_ein p_rd1 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPD2 p_rd1 p_rd2 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPD3 p_rd2 p_rd3 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPD4 p_rd3 p_eref VSS rppd w=0.5e-6 l=51.274e-6 b=0
XQWP cp yp we VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQWN cn yn we VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMWT1 we BW VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMWT2 we BW VSS VSS sg13_hv_nmos w=2u l=20u ng=1
VCP VCLH cp 0
VCN VCLH cn 0
.ends fragment

* supplies and the fragment's ideal rails ramp up together from zero
VVDD vdd 0 pwl(0 0 1e-05 {vdd})
VVMID vmid 0 pwl(0 0 1e-05 1.5)
VVPD vpd 0 pwl(0 0 1e-05 2.22)
VVCLH vclh 0 pwl(0 0 1e-05 1.85)

XBIAS vdd 0 iunit vbi0 bw frcnn_bias

* Iunit into a replica of Rx on VMID, so that its top is x = +1 and its mirror image x = -1
XRRX0 iunit RRX_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX1 RRX_1 RRX_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX2 RRX_2 RRX_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX3 RRX_3 RRX_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX4 RRX_4 RRX_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX5 RRX_5 RRX_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX6 RRX_6 RRX_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRX7 RRX_7 rxb 0 rppd w=0.5e-6 l=57.041e-6 b=0
VIU rxb vmid 0
* mirror image through 100 ns of low-pass, which keeps the ramp's steps off the fragment
BMINUS xmf 0 V = 2 * v(vmid) - v(iunit)
RMINUS xmf xminus 10k
CMINUS xminus 0 10p

* one fragment at each end of the range
XPLUS iunit vbi0 bw vmid vpd vclh 0 fragment
XMINUS xminus vbi0 bw vmid vpd vclh 0 fragment

* unit probes on the lines
XMI0 i0d vbi0 0 0 sg13_hv_nmos w=10u l=5u ng=1
VI0 vmid i0d 0
XMW wd bw 0 0 sg13_hv_nmos w=2u l=20u ng=1
VW vmid wd 0

.control
tran 2e-09 2.5e-05 0 2e-09 uic
meas tran iu find i(viu) at=2.4e-05
meas tran rx_top find v(iunit) at=2.4e-05
meas tran i0_unit find i(vi0) at=2.4e-05
meas tran w_unit find i(vw) at=2.4e-05
meas tran plus_p find i(v.xplus.vcp) at=2.4e-05
meas tran plus_n find i(v.xplus.vcn) at=2.4e-05
meas tran minus_p find i(v.xminus.vcp) at=2.4e-05
meas tran minus_n find i(v.xminus.vcn) at=2.4e-05
meas tran vfs_node find v(xbias.vfs) at=2.4e-05
meas tran vrd_node find v(xbias.vrd) at=2.4e-05
meas tran core_pp pp v(xbias.vg0) from=2e-05 to=2.4e-05
meas tran rx_pp pp v(xbias.x_g) from=2e-05 to=2.4e-05
meas tran rd_pp pp v(xbias.d_g) from=2e-05 to=2.4e-05

let iunit_ua = iu * 1e6
echo "iunit_ua = $&iunit_ua"
let vfs_mv = (rx_top - 1.5) * 1e3
echo "vfs_mv = $&vfs_mv"
let i0_unit_ua = i0_unit * 1e6
echo "i0_unit_ua = $&i0_unit_ua"
let w_unit_ua = w_unit * 1e6
echo "w_unit_ua = $&w_unit_ua"
let ptat_step_mv = (vfs_node - vrd_node) * 1e3
echo "ptat_step_mv = $&ptat_step_mv"
* swing of each amplifier's output over the 4 us before the reading
let core_swing_mv = core_pp * 1e3
echo "core_swing_mv = $&core_swing_mv"
let rx_swing_mv = rx_pp * 1e3
echo "rx_swing_mv = $&rx_swing_mv"
let rd_swing_mv = rd_pp * 1e3
echo "rd_swing_mv = $&rd_swing_mv"
* collector currents flow from VCLH into the pair; the differential swing over 2 Iunit
let scale = ((plus_p - plus_n) - (minus_p - minus_n)) / (2 * iu)
echo "scale = $&scale"
let scale_dev_pct = 100 * abs(scale / 1.0284 - 1)
echo "scale_dev_pct = $&scale_dev_pct"
.endc
.end
