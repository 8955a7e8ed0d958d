* keelmix receive noise, switches frozen
* .noise cannot follow a switching mixer, so the mixers are held in one
* phase (I and Q both on their lo_p side) and the figure is an estimate.
.param cml_high={vdd} cml_low={vdd-0.3}

* supply and bias
vdd vdd 0 {vdd}
iib_rx vdd ib_rx 100u
iib_tx vdd ib_tx 100u

* driver bias, as quad_div's reference gives it
iib_div vdd vbn 100u
xref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* CML inputs at rest
vci_p ci_p 0 {cml_high}
vci_n ci_n 0 {cml_low}
vcq_p cq_p 0 {cml_high}
vcq_n cq_n 0 {cml_low}

* LO lines held at the rails
* The drivers are AC-coupled and self-biased, so a DC input leaves their
* outputs at mid-rail. Sources on the four lines hold the switches instead.
vfreeze_ip xcore.lo_i_p 0 {vdd}
vfreeze_in xcore.lo_i_n 0 0
vfreeze_qp xcore.lo_q_p 0 {vdd}
vfreeze_qn xcore.lo_q_n 0 0

* RF source, 100 ohm differential, floating on V_MIX
* The source resistor is noiseless, so the input noise is the macro's alone
* and the noise factor is 1 + S_in / (4 k T0 R) with T0 = 290 K.
vrf rf_src rf_n dc 0 ac 1
rrf rf_src rf_p 100 noisy=0

* TX IF source impedance, RX IF load
rtxp txif_p 0 50
rtxn txif_n 0 50
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

* receive path as wired in keelmix
xcore ci_p ci_n cq_p cq_n vbn 0 0 0 0 0 0 0 0 0 0 0 0
+ rf_p rf_n ifi_p ifi_n ifq_p ifq_n vdd 0 lo_mix_core
xhyb p1_p p1_n ifi_p ifi_n ifq_p ifq_n p4_p p4_n 0 if_hybrid
xrx p4_p p4_n rxif_p rxif_n 0 ib_rx vdd 0 rx_amp
xtx txif_p txif_n p1_p p1_n 0 ib_tx vdd 0 tx_driver

.noise v(rxif_p, rxif_n) vrf lin 1 300e6 300e6

.control
run
setplot noise1
let source_psd = 4 * 1.380649e-23 * 290 * 100
let nf = 10 * log10(1 + inoise_spectrum ^ 2 / source_psd)
echo "nf_db = $&nf"
.endc
.end
