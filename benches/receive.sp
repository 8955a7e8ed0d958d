* keelmix whole macro, receive only
.include $ROOT/cells/keelmix.sp
.include $ROOT/benches/macro_bench.inc
* reltol 1e-3 moves the image reading by less than 0.01 dB and halves the run
.options method=gear reltol=1e-3

* start the divider with I high and Q low
.ic v(xdut.ci_p)={vdd} v(xdut.ci_n)={vdd-0.4} v(xdut.cq_p)={vdd-0.4} v(xdut.cq_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(rxif_p) v(rxif_n) v(txif_p) v(txif_n) v(rf_p) v(rf_n) v(rf_available) v(rf_env) v(tx_env)

* wanted tone, receive mode throughout
* The window waits 20 ns for the LO chain.
alterparam t_switch=1
reset
tran 2p 40.5n 0 4p
let rx = v(rxif_p) - v(rxif_n)
let tx = v(txif_p) - v(txif_n)
let rf = v(rf_p) - v(rf_n)
let available = v(rf_available)
let rf_env = v(rf_env)
let tx_env = v(tx_env)
wrdata wanted.dat rx tx rf available rf_env tx_env

* image tone, same LO start
alterparam frf=1.85e9
reset
tran 2p 40.5n 0 4p
let rx = v(rxif_p) - v(rxif_n)
let tx = v(txif_p) - v(txif_n)
let rf = v(rf_p) - v(rf_n)
let available = v(rf_available)
let rf_env = v(rf_env)
let tx_env = v(tx_env)
wrdata image.dat rx tx rf available rf_env tx_env
.endc
.end
