* RX amplifier loop stability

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

* Amplifier broken at its feedback network
* The deck names only the parts of rx_amp, so it includes their file itself.
.include $ROOT/cells/rx_amp.sp
xcore in_p in_n fb_p fb_n rxif_p rxif_n tx_en ib_rx vdd 0 rx_amp_core
xfb fbx_p fbx_n in_p in_n 0 rx_fb

* Double injection at the break
* Differential when dm=1, common mode when dm=0. The voltage source sits in
* series, fb side to network side, and the current goes into the network side.
.param vinj=1 iinj=0
vz_p fbx_p fb_p dc 0 ac {vinj/2}
vz_n fbx_n fb_n dc 0 ac {(1-2*dm)*vinj/2}
iz_p 0 fbx_p dc 0 ac {iinj}
iz_n 0 fbx_n dc 0 ac {(1-2*dm)*iinj}

* Load
rload rxif_p rxif_n 1k
cload rxif_p rxif_n 0.5p

.control
set worst = 180

* Step through both modes, differential then common mode
foreach mode 0 1
  foreach kind 1 0
    alterparam txen = $mode
    alterparam dm = $kind
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    if $kind = 1
      echo "stability: tx_en=$mode differential"
    else
      echo "stability: tx_en=$mode common mode"
    end

    * Run the voltage injection
    ac dec 40 1meg 20g
    let sign = 1 - 2*$kind
    let vx = (v(fbx_p) + sign*v(fbx_n))/2
    let vy = (v(fb_p) + sign*v(fb_n))/2
    let tv = -vy/vx
    set vplot = $curplot

    * Run the current injection
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 40 1meg 20g
    let sign = 1 - 2*$kind
    let tv_keep = {$vplot}.tv
    let is = -(i(vz_p) + sign*i(vz_n))/2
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
    if $kind = 1
      set loop = dm
    else
      set loop = cm
    end
    echo "pm_{$loop}_tx{$mode}_deg = $&margin"
    echo "fu_{$loop}_tx{$mode}_hz = $&fcross"
    echo "peak_{$loop}_tx{$mode}_db = $&peak_db"
    if $&margin < $worst
      set worst = $&margin
    end
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
