* IF hybrid and port reflections at 300 MHz

.include $ROOT/cells/mixer.sp
.param txen=0 aport=0 amix=0

* Supplies and bias
vdd vdd 0 {vdd}
ven tx_en 0 {txen*vdd}
iib_rx vdd ib_rx 100u
iib_tx vdd ib_tx 100u

* Port 4, the RX amplifier, which sets V_MIX
* Each port block hangs on a 10 uH pair to vmix, which carries its DC only,
* and a 1 A drive reads its impedance straight off the pins.
l4_p q4_p vmix 10u
l4_n q4_n vmix 10u
i4 q4_n q4_p dc 0 ac {aport}
xrx q4_p q4_n rxif_p rxif_n tx_en ib_rx vdd 0 rx_amp
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

* Port 1, the TX driver, its input on a 100 ohm source at rest
l1_p q1_p vmix 10u
l1_n q1_n vmix 10u
i1 q1_n q1_p dc 0 ac {aport}
vtxs txs 0 0.6
rtx_p txs txif_p 50
rtx_n txs txif_n 50
xtx txif_p txif_n q1_p q1_n tx_en ib_tx vdd 0 tx_driver

* One mixer held in one LO phase on V_MIX
vlop lo_p 0 {vdd}
vlon lo_n 0 0
vmrfp mrf_p vmix 0
vmrfn mrf_n vmix 0
vmifp mif_p vmix dc 0 ac {amix/2}
vmifn mif_n vmix dc 0 ac {-amix/2}
xmix lo_p lo_n mrf_p mrf_n mif_p mif_n vdd 0 mixer

* Terminate every port with 100 ohm split about V_MIX
vs1p s1_p vmix dc 0 ac 0
vs1n s1_n vmix dc 0 ac 0
r1p s1_p p1_p 50
r1n s1_n p1_n 50
vs2p s2_p vmix dc 0 ac 0
vs2n s2_n vmix dc 0 ac 0
r2p s2_p p2_p 50
r2n s2_n p2_n 50
vs3p s3_p vmix dc 0 ac 0
vs3n s3_n vmix dc 0 ac 0
r3p s3_p p3_p 50
r3n s3_n p3_n 50
vs4p s4_p vmix dc 0 ac 0
vs4n s4_n vmix dc 0 ac 0
r4p s4_p p4_p 50
r4n s4_n p4_n 50

* Driven from port 1, port 2 (through) lags port 3 (coupled) by about 90 deg
xhyb p1_p p1_n p2_p p2_n p3_p p3_n p4_p p4_n 0 if_hybrid

.control
echo "hybrid: mixer IF port impedance at 1 MHz, at the RX amplifier's V_MIX"
op
let vmix_v = v(vmix)
echo "vmix_v = $&vmix_v"
alterparam amix = 1
reset
ac lin 1 1meg 1meg
let rsw = -real(1 / i(vmifp)) / 2
let zmix = 2 * rsw + 100 * 2 * rsw / (100 + 2 * rsw)
let gm = (zmix - 100) / (zmix + 100)
set zmix_value = "$&zmix"
set gm_value = "$&gm"
echo "zmix_ohm = $&zmix"
echo "gamma_m = $&gm"

* Read ports 1 and 4 in both modes, keep the larger reflections
alterparam amix = 0
alterparam aport = 1
set g1_value = 0
set g4_value = 0
foreach mode 0 1
  alterparam txen = $mode
  reset
  ac lin 1 300meg 300meg
  let g1 = mag((v(q1_p) - v(q1_n) - 100) / (v(q1_p) - v(q1_n) + 100))
  let g4 = mag((v(q4_p) - v(q4_n) - 100) / (v(q4_p) - v(q4_n) + 100))
  echo "gamma1_tx{$mode} = $&g1"
  echo "gamma4_tx{$mode} = $&g4"
  if $&g1 > $g1_value
    set g1_value = $&g1
  end
  if $&g4 > $g4_value
    set g4_value = $&g4
  end
end
alterparam aport = 0
alterparam txen = 0
reset
let term_g1 = db($g1_value * mag($gm_value))
let term_g4 = db($g4_value * mag($gm_value))
echo "gamma1_gamma_m_db = $&term_g1"
echo "gamma4_gamma_m_db = $&term_g4"

* Repeat with ports 2 and 3 on 100 ohm, then on the mixer
foreach load 100 $zmix_value
  let half = $load / 2
  alter @r2p[resistance] = $&half
  alter @r2n[resistance] = $&half
  alter @r3p[resistance] = $&half
  alter @r3n[resistance] = $&half
  if $load = 100
    set tag = ""
  else
    set tag = "_mix"
  end
  echo "hybrid: ports 2 and 3 on $load ohm"

  * Drive port 1
  alter @vs1p[acmag] = 0.5
  alter @vs1n[acmag] = 0.5
  alter @vs1n[acphase] = 180
  ac lin 1 300meg 300meg
  let v1 = v(p1_p) - v(p1_n)
  let v2 = v(p2_p) - v(p2_n)
  let v3 = v(p3_p) - v(p3_n)
  let v4 = v(p4_p) - v(p4_n)
  let z1 = 100 * v1 / (1 - v1)
  let s11 = db((z1 - 100) / (z1 + 100))
  let amp = db(v2 / v3)
  let phase = 180 / pi * cph(v3 / v2) - 90
  let iso14 = -db(2 * v4)

  * Count as loss what misses ports 2 and 3 of the available power
  let delivered = (mag(v2) ^ 2 + mag(v3) ^ 2) / $load
  let loss = -10 * log10(delivered / (1 / 400))
  echo "amp_imbalance{$tag}_db = $&amp"
  echo "phase_error{$tag}_deg = $&phase"
  echo "s11{$tag}_db = $&s11"
  echo "iso_14{$tag}_db = $&iso14"
  echo "loss{$tag}_db = $&loss"
  alter @vs1p[acmag] = 0
  alter @vs1n[acmag] = 0

  * Drive port 4
  alter @vs4p[acmag] = 0.5
  alter @vs4n[acmag] = 0.5
  alter @vs4n[acphase] = 180
  ac lin 1 300meg 300meg
  let v2 = v(p2_p) - v(p2_n)
  let v3 = v(p3_p) - v(p3_n)
  let v4 = v(p4_p) - v(p4_n)
  let z4 = 100 * v4 / (1 - v4)
  let s44 = db((z4 - 100) / (z4 + 100))
  let amp4 = db(v3 / v2)
  let phase4 = 180 / pi * cph(v2 / v3) - 90
  echo "s44{$tag}_db = $&s44"
  echo "amp_imbalance4{$tag}_db = $&amp4"
  echo "phase_error4{$tag}_deg = $&phase4"
  alter @vs4p[acmag] = 0
  alter @vs4n[acmag] = 0

  * Drive port 2
  alter @vs2p[acmag] = 0.5
  alter @vs2n[acmag] = 0.5
  alter @vs2n[acphase] = 180
  ac lin 1 300meg 300meg
  let v3 = v(p3_p) - v(p3_n)
  let iso23 = -db(2 * v3)
  echo "iso_23{$tag}_db = $&iso23"
  if $load = 100
    let term_s23 = -iso23 + db(mag($gm_value))
    echo "s23_gamma_m_db = $&term_s23"
  end
  alter @vs2p[acmag] = 0
  alter @vs2n[acmag] = 0
end

echo "hybrid: TX balance with port 4 at the ends of its 10 % range"
alter @r2p[resistance] = 50
alter @r2n[resistance] = 50
alter @r3p[resistance] = 50
alter @r3n[resistance] = 50
alter @vs1p[acmag] = 0.5
alter @vs1n[acmag] = 0.5
alter @vs1n[acphase] = 180
foreach load 90 110
  let half = $load / 2
  alter @r4p[resistance] = $&half
  alter @r4n[resistance] = $&half
  ac lin 1 300meg 300meg
  let v2 = v(p2_p) - v(p2_n)
  let v3 = v(p3_p) - v(p3_n)
  let amp = db(v2 / v3)
  let phase = 180 / pi * cph(v3 / v2) - 90
  echo "amp_imbalance_p4_{$load}_db = $&amp"
  echo "phase_error_p4_{$load}_deg = $&phase"
end
alter @vs1p[acmag] = 0
alter @vs1n[acmag] = 0
alter @r4p[resistance] = 50
alter @r4n[resistance] = 50

echo "hybrid: port 2 impedance at 2xLO, other ports on 100 ohm"
alter @vs2p[acmag] = 0.5
alter @vs2n[acmag] = 0.5
alter @vs2n[acphase] = 180
ac lin 1 4.0g 4.0g
let v2 = v(p2_p) - v(p2_n)
let z2 = mag(100 * v2 / (1 - v2))
echo "zport2_4g0_ohm = $&z2"
ac lin 1 4.6g 4.6g
let v2 = v(p2_p) - v(p2_n)
let z2 = mag(100 * v2 / (1 - v2))
echo "zport2_4g6_ohm = $&z2"
.endc
.end
