* keelmix bench fixture

.param flo=2.15e9 frf=2.45e9 fif=300e6
.param alo=0.632 irf=0.2m vtx=0.1
.param t_switch=40n t_edge=0.2n rf_on=1
.param ramp=0 t_rise=10n
.param bi0=0 bi1=0 bi2=0 bi3=0 bi4=0 bi5=0
.param bq0=0 bq1=0 bq2=0 bq3=0 bq4=0 bq5=0

* supply and bias, ramped from zero when ramp is 1
vdd vdd 0 pwl(0 {vdd*(1-ramp)} {t_rise} {vdd})
iib_div vdd ib_div pwl(0 {100u*(1-ramp)} {t_rise} 100u)
iib_rx vdd ib_rx pwl(0 {100u*(1-ramp)} {t_rise} 100u)
iib_tx vdd ib_tx pwl(0 {100u*(1-ramp)} {t_rise} 100u)

* 2xLO from 50 ohm
vlo lo2x_src 0 sin(0 {alo} {2*flo})
rlo lo2x_src lo2x 50

* Source envelopes, bench only
* Each is exactly 0 or 1 outside its edge, so a window that avoids the
* edges holds no switching tail.
brf_env rf_env 0 v={rf_on}*(1-min(1, max(0, (time-t_switch)/t_edge)))
btx_env tx_env 0 v=min(1, max(0, (time-t_switch)/t_edge))

* RF Norton source, 100 ohm differential, off at the mode change
brf rf_n rf_p i={irf}*sin(2*pi*frf*time)*v(rf_env)
rrf rf_p rf_n 100
brfref rf_available 0 v={irf*50}*sin(2*pi*frf*time)*v(rf_env)

* TX IF source, 100 ohm differential, on at the mode change
btxp tx_src_p 0 v={vtx/2}*sin(2*pi*fif*time)*v(tx_env)
btxn tx_src_n 0 v={-vtx/2}*sin(2*pi*fif*time)*v(tx_env)
rtxp tx_src_p txif_p 50
rtxn tx_src_n txif_n 50

* mode
vtx_en tx_en 0 pwl(0 0 {t_switch} 0 {t_switch+100p} {vdd})

* trim code pins
vti0 trim_i0 0 {bi0*vdd}
vti1 trim_i1 0 {bi1*vdd}
vti2 trim_i2 0 {bi2*vdd}
vti3 trim_i3 0 {bi3*vdd}
vti4 trim_i4 0 {bi4*vdd}
vti5 trim_i5 0 {bi5*vdd}
vtq0 trim_q0 0 {bq0*vdd}
vtq1 trim_q1 0 {bq1*vdd}
vtq2 trim_q2 0 {bq2*vdd}
vtq3 trim_q3 0 {bq3*vdd}
vtq4 trim_q4 0 {bq4*vdd}
vtq5 trim_q5 0 {bq5*vdd}

* RX IF load
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

xdut lo2x rf_p rf_n rxif_p rxif_n txif_p txif_n tx_en
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ ib_div ib_rx ib_tx vdd 0 keelmix
