* V_MIX start-up and mode change on the passive network
.include $ROOT/cells/mixer.sp
.param t_mode=200n

* Supply and bias ramp together
vdd vdd 0 pwl(0 0 10n {vdd})
iib_rx vdd ib_rx pwl(0 0 10n 100u)
iib_tx vdd ib_tx pwl(0 0 10n 100u)
ven tx_en 0 pwl(0 0 {t_mode} 0 {t_mode+100p} {vdd})

* Mixers held in one LO phase
* The servo sets V_MIX through the closed switches, so the LO is held on the
* supply as a started driver would hold it.
blo_p lo_p 0 v=v(vdd)
vlo_n lo_n 0 0
xmix_i lo_p lo_n rf_p rf_n ifi_p ifi_n vdd 0 mixer
xmix_q lo_p lo_n rf_p rf_n ifq_p ifq_n vdd 0 mixer
rrf rf_p rf_n 100

* Passive network and IF blocks as wired in keelmix
xhyb p1_p p1_n ifi_p ifi_n ifq_p ifq_n p4_p p4_n 0 if_hybrid
xrx p4_p p4_n rxif_p rxif_n tx_en ib_rx vdd 0 rx_amp
xtx txif_p txif_n p1_p p1_n tx_en ib_tx vdd 0 tx_driver
rtx txif_p txif_n 100
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

.options method=gear reltol=1e-4

.control
save v(p4_p) v(p4_n)
tran 0.1n 300n 0 0.2n
let vmix = (v(p4_p) + v(p4_n))/2

* Read the settled levels before and after the mode change
meas tran vmix_rx find vmix at=199n
meas tran vmix_tx find vmix at=299n

* Time to settle within 1 mV from the start of the ramp
* The last sample outside 1 mV gives it, and none at all gives zero.
let receive = time lt 199n
let start_error = abs(vmix - vmix_rx)
let vmix_ready_ns = 1e9*vecmax(time*receive*(start_error gt 1m))

* Largest excursion after the mode change and time to settle within 1 mV
let transmit = time gt 200n
let mode_error = abs(vmix - vmix_tx)*transmit
let mode_kick_mv = 1000*vecmax(mode_error)
let mode_settle_ns = max(0, 1e9*(vecmax(time*(mode_error gt 1m)) - 200n))
echo "vmix_startup: done"
echo "vmix_rx_v = $&vmix_rx"
echo "vmix_ready_ns = $&vmix_ready_ns"
echo "mode_kick_mv = $&mode_kick_mv"
echo "mode_settle_ns = $&mode_settle_ns"
.endc
.end
