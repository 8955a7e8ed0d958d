* Mixer switch resistance and IF port impedance

.include $ROOT/cells/mixer.sp

* Supplies and bias
vdd vdd 0 {vdd}
iib vdd ib_rx 100u

* Set V_MIX with the RX amplifier
* The inductors carry only its DC to the node that the mixer sits on.
lin_p in_p vmix 1m
lin_n in_n vmix 1m
xamp in_p in_n rxif_p rxif_n 0 ib_rx vdd 0 rx_amp
rload rxif_p rxif_n 1k

* Hold the LO in one phase
vlop lo_p 0 {vdd}
vlon lo_n 0 0

* Hold the RF side at V_MIX
vrfp rf_p vmix 0
vrfn rf_n vmix 0

* Drive across the IF pins
* The two drives are equal and opposite, so no AC current returns through vmix.
vifp if_p vmix dc 0 ac 0.5
vifn if_n vmix dc 0 ac -0.5

xmix lo_p lo_n rf_p rf_n if_p if_n vdd 0 mixer

.control
op
let vmix_v = v(vmix)
echo "mixer_port: one transmission gate per side, ac at 1 MHz, channel at the amplifier's V_MIX"
echo "vmix_v = $&vmix_v"
ac lin 1 1meg 1meg

* Split the differential resistance into one gate
let rsw = -real(1 / i(vifp)) / 2

* Port impedance with the IF node held by the hybrid, from a 100 ohm RF source
let zmix = 2 * rsw + 100 * 2 * rsw / (100 + 2 * rsw)
let gm = (zmix - 100) / (zmix + 100)

echo "rsw_ohm = $&rsw"
echo "zmix_ohm = $&zmix"
echo "gamma_m = $&gm"
.endc
.end
