* oribias output ratio over the codes, one wake with the bypass closed at each code
.include $ROOT/netlist/oribias_core.spice
.include $ROOT/build/seq/stdcells.spice
.param loadnoise=1
.include $ROOT/benches/lna_loads.spice
.include $ROOT/benches/core_drive.spice

* SUPPLIES
vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vbias vlna 0 dc 1.0

* WAKE SOURCES
* pd falls at 0.5 us and the bypass stays closed, so vbn follows vbn_raw without R_F's delay.
vpd pd_src 0 pwl(0 {vccd} 0.5u {vccd} 0.501u 0)
vbyp byp_src 0 {vccd}

* SPAN
* ratio_span = 0 wakes at codes 3 and 0 alone, for the mismatch samples.
.param ratio_span=1
vspan span 0 {ratio_span}

.control
set num_threads=1
save v(xcore.vb) v(xcore.vbn) v(bias_ok) v(vccd) v(span) i(vs1) i(vs2) i(vs3) i(vs4)

* Results live in the constants plot, made before the first analysis, because every tran
* makes a plot of its own.
foreach k 1 2 3 4
  let cur$k = vector(8)
end
let offcur = vector(4)

* WAKES
* Each wake must end with the reference running and flagged and with vbn moved less than
* 20 uV over its last 1 us, about 0.02% of an output's current.
set good = 1
set span = 1
set codes = ( 3 0 1 2 4 5 6 7 )
foreach code $codes
  if ($good eq 1) and (($span eq 1) or ($code eq 3) or ($code eq 0))
    alterparam code=$code
    alterparam oe=1
    reset
    tran 20n 6u
    meas tran vb_end find v(xcore.vb) at=6u
    meas tran ok_end find v(bias_ok) at=6u
    meas tran vccd_end find v(vccd) at=6u
    meas tran vbn_end find v(xcore.vbn) at=6u
    meas tran vbn_before find v(xcore.vbn) at=5u
    let span_now = v(span)[0] gt 0.5
    set span = $&span_now
    let running = (vb_end gt 0.3) and (vb_end lt 0.8) and (ok_end gt 0.9*vccd_end)
    let settled = abs(vbn_end - vbn_before) lt 20e-6
    if running and settled
      foreach k 1 2 3 4
        meas tran i$k find i(vs$k) at=6u
        let cur{$k}[$code] = i{$k}
      end
    else
      echo "ratio: code $code did not settle running (vb $&vb_end V, bias_ok $&ok_end V)"
      set good = 0
    end
  end
end

* OUTPUTS OFF
if ($good eq 1) and ($span eq 1)
  alterparam code=7
  alterparam oe=0
  reset
  tran 20n 6u
  meas tran vb_end find v(xcore.vb) at=6u
  meas tran ok_end find v(bias_ok) at=6u
  meas tran vccd_end find v(vccd) at=6u
  let running = (vb_end gt 0.3) and (vb_end lt 0.8) and (ok_end gt 0.9*vccd_end)
  if running
    foreach k 1 2 3 4
      meas tran off$k find i(vs$k) at=6u
      let offcur[$k - 1] = off{$k}
    end
  else
    echo "ratio: reference not running with every output off (vb $&vb_end V)"
    set good = 0
  end
end

* FIGURES
* Only while every wake above ended running and settled.
if $good eq 1
  if $span eq 1
    let err = 0
    foreach k 1 2 3 4
      let ideal = cur{$k}[3]*(vector(8) + 1)/4
      let e = vecmax(abs(cur{$k}/ideal - 1))
      let err = (e gt err)*e + (e le err)*err
    end
    let err_pct = 100*err
    echo "ratio_err_pct = $&err_pct"
    let off_na = 1e9*vecmax(abs(offcur))
    echo "off_na = $&off_na"
    foreach code 0 1 2 3 4 5 6 7
      foreach k 1 2 3 4
        let ua = 1e6*cur{$k}[$code]
        echo "i{$code}_ua = $&ua"
      end
    end
  end
  foreach k 1 2 3 4
    let dev = 100*(4*cur{$k}[0]/cur{$k}[3] - 1)
    echo "code0_dev{$k}_pct = $&dev"
  end
end
.endc
.end
