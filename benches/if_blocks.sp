* RX amplifier and TX driver at 300 MHz

.param txen=0 p4ac=0 p1ac=0 txac=0
.csparam vddc={vdd}

* Supplies and bias
* Each block has its own supply so that its current reads alone.
vdd vdd 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
vdd_tx vdd_tx 0 {vdd}
ven tx_en 0 {txen*vdd}
iib_rx vdd ib_rx 100u
iib_tx vdd ib_tx 100u

* Port 4 Norton source, 100 ohm differential
lp4_p src4_p vmix4 10u
lp4_n src4_n vmix4 10u
rp4 src4_p src4_n 100
ip4 src4_n src4_p dc 0 ac {p4ac}
vam4_p src4_p in4_p 0
vam4_n src4_n in4_n 0

xrx in4_p in4_n rxif_p rxif_n tx_en ib_rx vdd_rx 0 rx_amp
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

* TX IF source, 100 ohm differential
vtx_p txs_p 0 dc 0.6 ac {txac/2}
vtx_n txs_n 0 dc 0.6 ac {-txac/2}
rtx_p txs_p txif_p 50
rtx_n txs_n txif_n 50

xtx txif_p txif_n p1_p p1_n tx_en ib_tx vdd_tx 0 tx_driver

* Port 1 as the hybrid sees it
* 100 ohm stands in for the hybrid, and the ammeters read the current into the
* driver's pins only. The inductors join port 1 to the DC level that the RX
* amplifier sets at port 4, as the hybrid does in the macro.
lp1_p hyb_p vmix4 10u
lp1_n hyb_n vmix4 10u
rhyb hyb_p hyb_n 100
ip1 hyb_n hyb_p dc 0 ac {p1ac}
vam1_p hyb_p p1_p 0
vam1_n hyb_n p1_n 0

* Mode change with the hybrid in place
* A second driver, hybrid and RX amplifier on their own supply, with tx_en
* stepping up at 10 ns and down at 40 ns and the TX input held at rest.
* Resistors stand in for the mixers at ports 2 and 3.
.param t_up=10n t_down=40n
vdd_k vdd_k 0 {vdd}
iibk_rx vdd_k ibk_rx 100u
iibk_tx vdd_k ibk_tx 100u
vstep en_k 0 pwl(0 0 {t_up} 0 {t_up+100p} {vdd} {t_down} {vdd} {t_down+100p} 0)
rtk_p txk_p txs_p 50
rtk_n txk_n txs_n 50
xtxk txk_p txk_n k1_p k1_n en_k ibk_tx vdd_k 0 tx_driver
xhybk k1_p k1_n k2_p k2_n k3_p k3_n k4_p k4_n 0 if_hybrid
xrxk k4_p k4_n rxk_p rxk_n en_k ibk_rx vdd_k 0 rx_amp
rloadk rxk_p rxk_n 1k
cloadk rxk_p rxk_n 0.5p
rk2 k2_p k2_n 100
rk3 k3_p k3_n 100
ck2p k2_p 0 0.5p
ck2n k2_n 0 0.5p
ck3p k3_p 0 0.5p
ck3n k3_n 0 0.5p

.control
* Read supply currents in receive mode
op
let irx_rx_ma = -1000*i(vdd_rx)
let itx_rx_ua = -1e6*i(vdd_tx)
let vmix_rx_v = v(vmix4)
echo "if_blocks: receive operating point done"
echo "irx_rx_ma = $&irx_rx_ma"
echo "itx_rx_ua = $&itx_rx_ua"
echo "vmix_rx_v = $&vmix_rx_v"

* Measure transimpedance in receive mode
alterparam p4ac = 1
reset
ac lin 1 300meg 300meg
let zt = (v(rxif_p) - v(rxif_n))/i(vam4_p)
let zt_ohm = mag(zt)
echo "zt_ohm = $&zt_ohm"
set zt_rx = $&zt_ohm

* Measure port 1 in receive mode
alterparam p4ac = 0
alterparam p1ac = 1
reset
ac lin 1 300meg 300meg
let zp1 = (v(p1_p) - v(p1_n))/i(vam1_p)
let gamma = (zp1 - 100)/(zp1 + 100)
let zp1_rx_ohm = mag(zp1)
let zp1_rx_deg = 180/pi*cph(zp1)
let rp1_rx_ohm = 1/real(1/zp1)
let cp1_rx_pf = 1e12*imag(1/zp1)/(2*pi*300e6)
let gamma1_rx = mag(gamma)
let p1_txif_db = 20*log10(mag((v(p1_p) - v(p1_n))/(v(txif_p) - v(txif_n))))
echo "zp1_rx_ohm = $&zp1_rx_ohm"
echo "zp1_rx_deg = $&zp1_rx_deg"
echo "rp1_rx_ohm = $&rp1_rx_ohm"
echo "cp1_rx_pf = $&cp1_rx_pf"
echo "p1_txif_db = $&p1_txif_db"
set gamma1_rx = $&gamma1_rx

* Read supply currents and cascode headroom in transmit mode
alterparam txen = 1
alterparam p1ac = 0
reset
op
let irx_tx_ma = -1000*i(vdd_rx)
let itx_tx_ma = -1000*i(vdd_tx)
let ptx_tx_mw = -1000*$&vddc*i(vdd_tx)
let prx_tx_mw = -1000*$&vddc*i(vdd_rx)
let vmix_tx_v = v(vmix4)
let margin_p = v(xtx.xcore.d_p) - v(xtx.xcore.s_p) - @n.xtx.xcore.xmc_p.nsg13_lv_nmos[vdss]
let margin_n = v(xtx.xcore.d_n) - v(xtx.xcore.s_n) - @n.xtx.xcore.xmc_n.nsg13_lv_nmos[vdss]
let casc_margin_v = min(margin_p, margin_n)
echo "if_blocks: transmit operating point done"
echo "irx_tx_ma = $&irx_tx_ma"
echo "itx_tx_ma = $&itx_tx_ma"
echo "ptx_tx_mw = $&ptx_tx_mw"
echo "prx_tx_mw = $&prx_tx_mw"
echo "vmix_tx_v = $&vmix_tx_v"
echo "casc_margin_v = $&casc_margin_v"

* Measure the mute in transmit mode
alterparam p4ac = 1
reset
ac lin 1 300meg 300meg
let zt = (v(rxif_p) - v(rxif_n))/i(vam4_p)
let mute_db = 20*log10(mag(zt)/$zt_rx)
echo "mute_db = $&mute_db"

* Measure the driver into 100 ohm
alterparam p4ac = 0
alterparam txac = 1
reset
ac lin 1 300meg 300meg
let gm = i(vam1_p)/(v(txif_p) - v(txif_n))
let gm_tx_ms = 1000*mag(gm)
echo "gm_tx_ms = $&gm_tx_ms"

* Measure port 1 in transmit mode
alterparam txac = 0
alterparam p1ac = 1
reset
ac lin 1 300meg 300meg
let zp1 = (v(p1_p) - v(p1_n))/i(vam1_p)
let gamma = (zp1 - 100)/(zp1 + 100)
let zp1_tx_ohm = mag(zp1)
let zp1_tx_deg = 180/pi*cph(zp1)
let rp1_tx_ohm = 1/real(1/zp1)
let cp1_tx_pf = 1e12*imag(1/zp1)/(2*pi*300e6)
let gamma1_tx = mag(gamma)
echo "zp1_tx_ohm = $&zp1_tx_ohm"
echo "zp1_tx_deg = $&zp1_tx_deg"
echo "rp1_tx_ohm = $&rp1_tx_ohm"
echo "cp1_tx_pf = $&cp1_tx_pf"

* Take the worse reflection of the two modes
let gamma1 = max($gamma1_rx, gamma1_tx)
echo "gamma1 = $&gamma1"

* Step the mode and watch V_MIX at ports 4 and 1
alterparam txen = 0
alterparam p1ac = 0
reset
save v(k1_p) v(k1_n) v(k4_p) v(k4_n)
tran 20p 70n
let v4 = (v(k4_p) + v(k4_n))/2
let v1 = (v(k1_p) + v(k1_n))/2
meas tran v_rx avg v4 from=5n to=9.9n
meas tran v_tx avg v4 from=35n to=39.9n
let up = (time gt 10n) * (time lt 40n)
let down = time gt 40n
let dev4_up = abs(v4 - v_rx)*up
let dev1_up = abs(v1 - v_rx)*up
let dev4_down = abs(v4 - v_tx)*down
let dev1_down = abs(v1 - v_tx)*down
let vmix_shift_mv = 1000*(v_tx - v_rx)
let kick_tx_mv = 1000*vecmax(dev4_up)
let kick1_tx_mv = 1000*vecmax(dev1_up)
let kick_rx_mv = 1000*vecmax(dev4_down)
let kick1_rx_mv = 1000*vecmax(dev1_down)
let settle_tx_ns = max(0, 1e9*(vecmax(time*(dev4_up gt 1e-3)) - 10e-9))
let settle_rx_ns = max(0, 1e9*(vecmax(time*(dev4_down gt 1e-3)) - 40e-9))
echo "if_blocks: mode steps done"
echo "vmix_shift_mv = $&vmix_shift_mv"
echo "kick_tx_mv = $&kick_tx_mv"
echo "kick1_tx_mv = $&kick1_tx_mv"
echo "settle_tx_ns = $&settle_tx_ns"
echo "kick_rx_mv = $&kick_rx_mv"
echo "kick1_rx_mv = $&kick1_rx_mv"
echo "settle_rx_ns = $&settle_rx_ns"
.endc
.end
