zcd bench: delay, offset and current of the gated zero-crossing detector
.include ../spice/zcd.spice
* P side, the B phase as it runs: LX_P at 2.7 V (energize), A opens and LX_P falls to the
* body diode (-0.8 V) in 5 ns, B closes 45 ns later: LX_P = -I x 2.5 ohm = -30 mV, rising at
* 11 mA/us x 2.5 ohm = 27.5 mV/us through 0 (at 2.14 us) and on to +30 mV. LX_P through the
* switch's 2.5 ohm. ZENP from a sg13g2_buf_1 when B closes, low at 4 us.
* N side: a slow ramp (0.3 mV/us, -3 to +3 mV) for the offset; ZENN high from 1 us to 25 us.
* ZCP, ZCN loaded by sg13g2_buf_1 inputs. Bias block: 10 nA sink || 1 Gohm.
VDD vdd 0 {vdd}
VMEAS vdd vdd_x 0
VLP lxp0 0 PWL(0 2.7 1u 2.7 1.005u -0.8 1.05u -0.8 1.055u -0.03 3.237u 0.03 4u 0.03 4.005u 2.7)
RLP lxp0 lxp 2.5
CLP lxp 0 20p
VLN lxn0 0 PWL(0 0 1u 0 1.005u -0.003 21u 0.003 25u 0.003 25.005u 0)
RLN lxn0 lxn 2.5
VZP zp0 0 PWL(0 0 1.05u 0 1.055u {vdd} 4u {vdd} 4.005u 0)
XBZP zenp zp0 vdd 0 sg13g2_buf_1
VZN zn0 0 PWL(0 0 1.0u 0 1.005u {vdd} 25u {vdd} 25.005u 0)
XBZN zenn zn0 vdd 0 sg13g2_buf_1
IBIAS ib 0 10n
RBIAS ib 0 1g
XDUT lxp lxn zenp zenn zcp zcn vdd_x 0 ib zcd
XLP lp zcp vdd 0 sg13g2_buf_1
XLN ln zcn vdd 0 sg13g2_buf_1
.control
set num_threads=1
tran 0.2n 30u 0 1n
meas tran t_x WHEN v(lxp)=0 RISE=1 FROM=1.1u
meas tran t_zc WHEN v(zcp)=0.6 RISE=1 FROM=1.1u
meas tran zcp_armed MAX v(zcp) FROM=1.3u TO=1.9u
meas tran t_zn WHEN v(zcn)=0.6 RISE=1 FROM=1.2u
meas tran lxn_trip FIND v(lxn) AT=t_zn
meas tran i_on AVG i(VMEAS) FROM=5u TO=20u
meas tran i_off AVG i(VMEAS) FROM=27u TO=30u
let zcd_delay_ns = (t_zc - t_x)*1e9
let zcd_offset_mv = lxn_trip*1000
let zcd_on_current_ua = (i_on - i_off)*1e6
let zcd_off_current_na = i_off*1e9
print zcd_delay_ns zcd_offset_mv zcd_on_current_ua zcd_off_current_na zcp_armed
.endc
.end
