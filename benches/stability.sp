* RX amplifier and TX driver loop stability

.param txen=0 dm=1
.csparam vddc={vdd}

* Supplies and bias
vdd vdd 0 {vdd}
ven tx_en 0 {txen*vdd}
iib vdd ib_rx 100u

* Port 4 source, 100 ohm differential
* The inductors join the inputs to a node that nothing else drives, which is
* the DC path the hybrid gives. They open the common mode at 300 MHz.
rsrc in_p in_n 100
lsrc_p in_p vmix 1u
lsrc_n in_n vmix 1u

* Amplifier broken at its feedback network and at its two bias loops
* The deck names only the parts of rx_amp, so it includes their file itself.
.include $ROOT/cells/rx_amp.sp
xcore in_p in_n fb_p fb_n rxif_p rxif_n tx_en ib_rx vdd 0
+ cgo cgi bso bsi rx_amp_core
xfb fbx_p fbx_n in_p in_n 0 rx_fb

* Double injection at the feedback break
* Differential when dm=1, common mode when dm=0. The voltage source sits in
* series, fb side to network side, and the current goes into the network side.
.param vinj=0 iinj=0
vz_p fbx_p fb_p dc 0 ac {vinj/2}
vz_n fbx_n fb_n dc 0 ac {(1-2*dm)*vinj/2}
iz_p 0 fbx_p dc 0 ac {iinj}
iz_n 0 fbx_n dc 0 ac {(1-2*dm)*iinj}

* Double injection at the bias breaks
* Driver side first, the gates it drives second, as at the feedback break.
.param vcg=0 icg=0 vbs=0 ibs=0
vz_cg cgi cgo dc 0 ac {vcg}
iz_cg 0 cgi dc 0 ac {icg}
vz_bs bsi bso dc 0 ac {vbs}
iz_bs 0 bsi dc 0 ac {ibs}

* Load
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

* TX driver broken at its drain level loop
* A second set of IF blocks, on its own bias pins. The driver's input sees a
* 100 ohm source and port 1 sees the hybrid, with both mixers held in one LO
* phase and a second RX amplifier on port 4, as in the macro. The deck names
* only the driver's core, so it includes the driver's and the mixer's files
* itself.
.include $ROOT/cells/tx_driver.sp
.include $ROOT/cells/mixer.sp
iibt_tx vdd ibt_tx 100u
iibt_rx vdd ibt_rx 100u
rtxs_p txin_p 0 50
rtxs_n txin_n 0 50
xtxd txin_p txin_n p1_p p1_n tx_en ibt_tx vdd 0 hdo hdi tx_driver_core
xhyb p1_p p1_n ifi_p ifi_n ifq_p ifq_n p4_p p4_n 0 if_hybrid
vlo_p lo_p 0 {vdd}
vlo_n lo_n 0 0
xmixi lo_p lo_n rf_p rf_n ifi_p ifi_n vdd 0 mixer
xmixq lo_p lo_n rf_p rf_n ifq_p ifq_n vdd 0 mixer
rrf rf_p rf_n 100
xcoret p4_p p4_n fbt_p fbt_n rxt_p rxt_n tx_en ibt_rx vdd 0
+ cgt cgt bst bst rx_amp_core
xfbt fbt_p fbt_n p4_p p4_n 0 rx_fb
rloadt rxt_p rxt_n 1k
cloadt rxt_p rxt_n 0.5p

* Double injection at the driver's break
.param vhd=0 ihd=0
vz_hd hdi hdo dc 0 ac {vhd}
iz_hd 0 hdi dc 0 ac {ihd}

.control
set worst = 180

* Step through both modes and every loop
* Loops 1 and 2 are the signal loop (differential, common mode), 3 the
* switch replica servo and 4 the sink regulator. The bias loops start at
* 1 kHz, where their gain is highest. Loop 5 is the TX driver's drain level
* loop, which runs in transmit mode only.
foreach mode 0 1
  foreach loop 1 2 3 4 5
    if $loop = 5
      if $mode = 0
        continue
      end
    end
    alterparam txen = $mode
    alterparam dm = 1
    set sgn = -1
    if $loop = 2
      alterparam dm = 0
      set sgn = 1
    end
    if $loop = 1
      set name = dm
    end
    if $loop = 2
      set name = cm
    end
    if $loop = 3
      set name = vmix
    end
    if $loop = 4
      set name = sink
    end
    if $loop = 5
      set name = hold
    end
    echo "stability: tx_en=$mode loop $name"
    set fstart = 1k
    if $loop < 3
      set fstart = 1meg
    end

    * Run the voltage injection
    alterparam vinj = 0
    alterparam iinj = 0
    alterparam vcg = 0
    alterparam icg = 0
    alterparam vbs = 0
    alterparam ibs = 0
    alterparam vhd = 0
    alterparam ihd = 0
    if $loop < 3
      alterparam vinj = 1
    end
    if $loop = 5
      alterparam vhd = 1
    end
    if $loop = 3
      alterparam vcg = 1
    end
    if $loop = 4
      alterparam vbs = 1
    end
    reset
    ac dec 40 $fstart 20g
    if $loop < 3
      let sign = $sgn
      let vx = (v(fbx_p) + sign*v(fbx_n))/2
      let vy = (v(fb_p) + sign*v(fb_n))/2
    end
    if $loop = 3
      let vx = v(cgi)
      let vy = v(cgo)
    end
    if $loop = 4
      let vx = v(bsi)
      let vy = v(bso)
    end
    if $loop = 5
      let vx = v(hdi)
      let vy = v(hdo)
    end
    let tv = -vy/vx
    set vplot = $curplot

    * Run the current injection
    alterparam vinj = 0
    alterparam vcg = 0
    alterparam vbs = 0
    alterparam vhd = 0
    if $loop < 3
      alterparam iinj = 1
    end
    if $loop = 5
      alterparam ihd = 1
    end
    if $loop = 3
      alterparam icg = 1
    end
    if $loop = 4
      alterparam ibs = 1
    end
    reset
    ac dec 40 $fstart 20g
    let tv_keep = {$vplot}.tv
    if $loop < 3
      let sign = $sgn
      let is = -(i(vz_p) + sign*i(vz_n))/2
    end
    if $loop = 3
      let is = -i(vz_cg)
    end
    if $loop = 4
      let is = -i(vz_bs)
    end
    if $loop = 5
      let is = -i(vz_hd)
    end
    let il = is + 1
    let ti = -is/il

    * Combine into the loop gain
    let tloop = (tv_keep*ti - 1)/(tv_keep + ti + 2)
    let tmag = mag(tloop)
    let tph = 180/pi*cph(tloop)
    let npts = length(tmag)

    * Find every unity crossing and its margin
    * A loop that stays below unity has no crossing and keeps 180 degrees.
    let margin = 180
    let fcross = 0
    let peak = vecmax(tmag)
    let k = 1
    while k < npts
      let a = tmag[k-1]
      let b = tmag[k]
      if (a - 1)*(b - 1) <= 0
        let p = tph[k]
        let pw = p - 360*floor((p + 180)/360)
        let m = 180 - abs(pw)
        if m < margin
          let margin = m
          let fcross = frequency[k]
        end
      end
      let k = k + 1
    end
    let peak_db = 20*log10(peak)
    let dc_db = 20*log10(tmag[0])
    echo "pm_{$name}_tx{$mode}_deg = $&margin"
    echo "fu_{$name}_tx{$mode}_hz = $&fcross"
    echo "peak_{$name}_tx{$mode}_db = $&peak_db"
    echo "dc_{$name}_tx{$mode}_db = $&dc_db"
    if $&margin < $worst
      set worst = $&margin
    end
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
