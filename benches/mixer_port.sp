* Mixer switch resistance and IF port impedance

.include $ROOT/cells/mixer.sp

* Hold the LO in one phase
vdd vdd 0 {vdd}
vlop lo_p 0 {vdd}
vlon lo_n 0 0

* Hold the RF side at V_MIX
vmix vmix 0 0.3
vrfp rf_p vmix 0
vrfn rf_n vmix 0

* Drive across the IF pins
vifp if_p vmix dc 0 ac 0.5
vifn if_n vmix dc 0 ac -0.5

xmix lo_p lo_n rf_p rf_n if_p if_n vdd 0 mixer

.control
echo "mixer_port: one transmission gate per side, ac at 1 MHz, channel at 0.3 V"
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
