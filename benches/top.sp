* keelmix whole macro, receive then transmit
.include $ROOT/cells/keelmix.sp
.include $ROOT/benches/macro_bench.inc
* reltol 1e-3 moves the image reading by less than 0.01 dB and halves the run
.options method=gear reltol=1e-3
.csparam vddc={vdd}

* start the divider with I high and Q low
.ic v(xdut.ci_p)={vdd} v(xdut.ci_n)={vdd-0.4} v(xdut.cq_p)={vdd-0.4} v(xdut.cq_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rxif_p) v(rxif_n) v(txif_p) v(txif_n) v(rf_p) v(rf_n) v(rf_available) v(rf_env) v(tx_env) vdd#branch

* wanted tone, receive then transmit
* The receive window waits 20 ns for the LO chain, and the mode changes at 40 ns.
tran 2p 72.7n 0 4p
let rx = v(rxif_p) - v(rxif_n)
let tx = v(txif_p) - v(txif_n)
let rf = v(rf_p) - v(rf_n)
let available = v(rf_available)
let rf_env = v(rf_env)
let tx_env = v(tx_env)
wrdata wanted.dat rx tx rf available rf_env tx_env

* image tone, receive only
alterparam frf=1.85e9
alterparam t_switch=1
reset
tran 2p 40.5n 0 4p
let rx = v(rxif_p) - v(rxif_n)
let tx = v(txif_p) - v(txif_n)
let rf = v(rf_p) - v(rf_n)
let available = v(rf_available)
let rf_env = v(rf_env)
let tx_env = v(tx_env)
wrdata image.dat rx tx rf available rf_env tx_env

* receive power at LO 2.3 GHz, trim_q at 63
alterparam flo=2.3e9
alterparam rf_on=0
alterparam bq0=1
alterparam bq1=1
alterparam bq2=1
alterparam bq3=1
alterparam bq4=1
alterparam bq5=1
reset
* average over 23 LO cycles, once the LO chain has settled
tran 2p 30n 0 4p
let supply = -vdd#branch * $&vddc
meas tran power_w avg supply from=20n to=30n
let rx_power_mw = power_w * 1e3
print rx_power_mw
.endc
.end
