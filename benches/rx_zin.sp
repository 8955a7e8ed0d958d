* RX amplifier input impedance

.param txen=0
.csparam vddc={vdd}

* Supplies and bias
vdd vdd 0 {vdd}
ven tx_en 0 {txen*vdd}
iib vdd ib_rx 100u

* Port 4 drive
* The inductors give the DC path that the hybrid gives and leave the common
* mode to the amplifier. The ammeters read the current into the amplifier only.
lsrc_p src_p vmix 10u
lsrc_n src_n vmix 10u
iac src_n src_p dc 0 ac 1
vam_p src_p in_p 0
vam_n src_n in_n 0

xdut in_p in_n rxif_p rxif_n tx_en ib_rx vdd 0 rx_amp

* Load
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

.control
* Check the DC level of the passive network
op
let vmix_v = v(vmix)
echo "rx_zin: operating point done"
echo "vmix_v = $&vmix_v"

* Measure receive mode
ac lin 1 300meg 300meg
let zin = (v(in_p) - v(in_n))/i(vam_p)
let zin_rx_ohm = mag(zin)
let zin_rx_deg = 180/pi*cph(zin)
let gamma_rx = mag((zin - 100)/(zin + 100))
echo "zin_rx_ohm = $&zin_rx_ohm"
echo "zin_rx_deg = $&zin_rx_deg"
set gamma_rx = $&gamma_rx

* Measure transmit mode
alterparam txen = 1
reset
op
let vmix_tx_v = v(vmix)
echo "vmix_tx_v = $&vmix_tx_v"
ac lin 1 300meg 300meg
let zin = (v(in_p) - v(in_n))/i(vam_p)
let zin_tx_ohm = mag(zin)
let zin_tx_deg = 180/pi*cph(zin)
let gamma_tx = mag((zin - 100)/(zin + 100))
echo "zin_tx_ohm = $&zin_tx_ohm"
echo "zin_tx_deg = $&zin_tx_deg"

* Report the larger reflection against 100 ohm
set gamma4 = $gamma_rx
if $&gamma_tx > $gamma_rx
  set gamma4 = $&gamma_tx
end
echo "gamma4 = $gamma4"
.endc
.end
