* keelmix LO start-up from a supply ramp
.include $ROOT/cells/keelmix.sp
.include $ROOT/benches/macro_bench.inc
.param ramp=1 t_rise=10n rf_on=0 t_switch=1
.options method=gear reltol=1e-4
.csparam flo_value={flo}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.xcore.lo_i_p) v(xdut.xcore.lo_i_n) v(xdut.xcore.lo_q_p) v(xdut.xcore.lo_q_n)
tran 2p 60n 0 5p
let supply = v(vdd)
let flo = supply * 0 + $&flo_value
let lo_ip = v(xdut.xcore.lo_i_p)
let lo_in = v(xdut.xcore.lo_i_n)
let lo_qp = v(xdut.xcore.lo_q_p)
let lo_qn = v(xdut.xcore.lo_q_n)
wrdata startup.dat supply flo lo_ip lo_qp lo_in lo_qn
.endc
.end
