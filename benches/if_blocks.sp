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
* 100 ohm stands in for the hybrid, the inductors bring V_MIX, and the
* ammeters read the current into the driver's pins only.
vmix1 vmix1 0 0.3
lp1_p hyb_p vmix1 10u
lp1_n hyb_n vmix1 10u
rhyb hyb_p hyb_n 100
ip1 hyb_n hyb_p dc 0 ac {p1ac}
vam1_p hyb_p p1_p 0
vam1_n hyb_n p1_n 0

.control
* Read supply currents in receive mode
op
let irx_rx_ma = -1000*i(vdd_rx)
let itx_rx_ua = -1e6*i(vdd_tx)
echo "if_blocks: receive operating point done"
echo "irx_rx_ma = $&irx_rx_ma"
echo "itx_rx_ua = $&itx_rx_ua"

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
let zp1_rx_ohm = mag(zp1)
let zp1_rx_deg = 180/pi*cph(zp1)
echo "zp1_rx_ohm = $&zp1_rx_ohm"
echo "zp1_rx_deg = $&zp1_rx_deg"

* Read supply currents in transmit mode
alterparam txen = 1
alterparam p1ac = 0
reset
op
let irx_tx_ma = -1000*i(vdd_rx)
let itx_tx_ma = -1000*i(vdd_tx)
let ptx_tx_mw = -1000*$&vddc*i(vdd_tx)
let prx_tx_mw = -1000*$&vddc*i(vdd_rx)
echo "if_blocks: transmit operating point done"
echo "irx_tx_ma = $&irx_tx_ma"
echo "itx_tx_ma = $&itx_tx_ma"
echo "ptx_tx_mw = $&ptx_tx_mw"
echo "prx_tx_mw = $&prx_tx_mw"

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
let zp1_tx_ohm = mag(zp1)
let zp1_tx_deg = 180/pi*cph(zp1)
echo "zp1_tx_ohm = $&zp1_tx_ohm"
echo "zp1_tx_deg = $&zp1_tx_deg"
.endc
.end
