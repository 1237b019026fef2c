* Pitra clkgen block testbench

* Select the corner (swap these five lines for the others)
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../circuits/clkgen.spice
* Skip the plain Newton start of the operating point. At ss_cold it fails and
* then takes the transient down with it, while gmin stepping alone converges.
.options method=gear reltol=1e-4 noopiter

* Supply the bench drivers separately, so VDDA carries clkgen alone
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VBENCH vbench 0 {vdd}

* Drive CLK through a modest inverter, rising at 12.5 ns + k x 25 ns
VCLKIN clkin 0 PULSE({vdd} 0 12.5n 100p 100p 12.4n 25n)
XBCN clk clkin vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XBCP clk clkin vbench vbench sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Raise PWR_EN just after a CLK rise, as the sequencer does, and drop it in phase 2
VPENIN penin 0 PWL(0 {vdd} 562.8n {vdd} 562.9n 0 840.5n 0 840.6n {vdd})
XBPN pwr_en penin vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBPP pwr_en penin vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Release AZ_HOLD just after a CLK fall, and raise it again in phase 2
VAZHIN azhin 0 PWL(0 0 625.3n 0 625.4n {vdd} 815.5n {vdd} 815.6n 0)
XBAN az_hold azhin vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBAP az_hold azhin vbench vbench sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

XDUT clk pwr_en az_hold p1 p1b p1e p1eb p2 p2b az azb en enb hold holdb vdda vssa clkgen

* Load the lines like the switches
XLP1 p1 vssa cparasitic c=250f
XLP1B p1b vssa cparasitic c=250f
XLP1E p1e vssa cparasitic c=60f
XLP1EB p1eb vssa cparasitic c=60f
XLAZ az vssa cparasitic c=20f
XLAZB azb vssa cparasitic c=20f
XLP2 p2 vssa cparasitic c=150f
XLP2B p2b vssa cparasitic c=150f
XLEN en vssa cparasitic c=40f
XLENB enb vssa cparasitic c=40f
XLHOLD hold vssa cparasitic c=20f
XLHOLDB holdb vssa cparasitic c=20f

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(az) v(azb) v(p2) v(p2b) v(en) v(enb) v(hold) v(holdb) v(vdda) i(vdda)
echo "clkgen_tb: running the transient"
tran 5p 870n 0 20p

* Take thresholds from the supply in use
meas tran vsup find v(vdda) at=1n
let half = vsup/2
let low = vsup*0.1
let high = vsup*0.9
let fails = 0

* Find the edge times around the CLK rise at 737.5 ns and fall at 750 ns
echo "clkgen_tb: timing"
set actives = ( p1 p1e az p2b enb )
set complements = ( p1b p1eb azb p2 en )
foreach sig $actives
  let at_fall_$sig = -1
  let at_rise_$sig = -1
  meas tran at_fall_$sig when v($sig)=$&half fall=1 td=735n
  meas tran at_rise_$sig when v($sig)=$&half rise=1 td=745n
end
foreach sig $complements
  let at_rise_$sig = -1
  let at_fall_$sig = -1
  meas tran at_rise_$sig when v($sig)=$&half rise=1 td=735n
  meas tran at_fall_$sig when v($sig)=$&half fall=1 td=745n
end
let at_clk_rise = -1
let at_clk_fall = -1
meas tran at_clk_rise when v(clk)=$&half rise=1 td=735n
meas tran at_clk_fall when v(clk)=$&half fall=1 td=745n

let missing = 0
foreach sig $actives $complements
  if at_rise_$sig < 0
    let missing = missing + 1
  end
  if at_fall_$sig < 0
    let missing = missing + 1
  end
end
if missing > 0 or at_clk_rise < 0 or at_clk_fall < 0
  echo "FAIL: $&missing edge times not found"
  let fails = fails + 1
end

* Report the phase delays
let clk_p2 = (at_rise_p2 - at_clk_rise)*1e9
let clk_en = (at_rise_en - at_clk_rise)*1e9
let clk_p1e = (at_fall_p1e - at_clk_rise)*1e9
let p1e_p1 = (at_fall_p1 - at_fall_p1e)*1e9
let p1_p2 = (at_rise_p2 - at_fall_p1)*1e9
let clkf_p2 = (at_fall_p2 - at_clk_fall)*1e9
let p2_p1 = (at_rise_p1 - at_fall_p2)*1e9
echo "clk_p2 = $&clk_p2"
echo "clk_en = $&clk_en"
echo "clk_p1e = $&clk_p1e"
echo "p1e_p1 = $&p1e_p1"
echo "p1_p2 = $&p1_p2"
echo "clkf_p2 = $&clkf_p2"
echo "p2_p1 = $&p2_p1"

* Measure the gap from the last line of one phase off to the first of the next on
let off1 = at_fall_p1
foreach t_off at_rise_p1b at_fall_p1e at_rise_p1eb at_fall_az at_rise_azb
  let off1 = off1 + ($t_off - off1 + abs($t_off - off1))/2
end
let on2 = at_rise_p2
foreach t_on at_fall_p2b at_rise_en at_fall_enb
  let on2 = on2 - (on2 - $t_on + abs(on2 - $t_on))/2
end
let nonoverlap_12 = (on2 - off1)*1e9
let off2 = at_fall_p2
foreach t_off at_rise_p2b at_fall_en at_rise_enb
  let off2 = off2 + ($t_off - off2 + abs($t_off - off2))/2
end
let on1 = at_rise_p1
foreach t_on at_fall_p1b at_rise_p1e at_fall_p1eb at_rise_az at_fall_azb
  let on1 = on1 - (on1 - $t_on + abs(on1 - $t_on))/2
end
let nonoverlap_21 = (on1 - off2)*1e9
echo "nonoverlap_12 = $&nonoverlap_12"
echo "nonoverlap_21 = $&nonoverlap_21"
let delays_ok = clk_p2 <= 1.2 and clk_en <= 1.2
if delays_ok = 0
  echo "FAIL: CLK to P2 or EN over 1.2 ns"
  let fails = fails + 1
end
foreach gap p1_p2 p2_p1 nonoverlap_12 nonoverlap_21
  if $gap < 0.15
    echo "FAIL: $gap under 0.15 ns"
    let fails = fails + 1
  end
end

* Time the forced phase 1 that AZ_HOLD starts in the middle of phase 2
let at_hold_p2 = -1
let at_hold_p1 = -1
meas tran at_hold_p2 when v(p2)=$&half fall=1 td=815n
meas tran at_hold_p1 when v(p1)=$&half rise=1 td=815n
let p2_p1_hold = (at_hold_p1 - at_hold_p2)*1e9
echo "p2_p1_hold = $&p2_p1_hold"
if at_hold_p2 < 0 or at_hold_p1 < 0 or p2_p1_hold < 0.15
  echo "FAIL: phase gap at the AZ_HOLD rise"
  let fails = fails + 1
end

* Look for overlap of the two phases over the whole run
let phase1_on = v(p1) gt half or v(p1b) lt half or v(p1e) gt half or v(p1eb) lt half or v(az) gt half or v(azb) lt half
let phase2_on = v(p2) gt half or v(p2b) lt half or v(en) gt half or v(enb) lt half
let both_on = phase1_on and phase2_on
let overlap = 1
meas tran overlap max both_on from=1n to=870n
echo "overlap = $&overlap"
if overlap > 0
  echo "FAIL: phases overlap"
  let fails = fails + 1
end

* Measure 10-90% edges at the loads
echo "clkgen_tb: edges"
let edge_max = 0
foreach sig p1 p1b p1e p1eb az azb p2 p2b en enb
  let tr = -1
  let tf = -1
  meas tran tr trig v($sig) val=$&low rise=1 td=735n targ v($sig) val=$&high rise=1 td=735n
  meas tran tf trig v($sig) val=$&high fall=1 td=735n targ v($sig) val=$&low fall=1 td=735n
  let tr_ns = tr*1e9
  let tf_ns = tf*1e9
  echo "rise_time_$sig = $&tr_ns"
  echo "fall_time_$sig = $&tf_ns"
  if tr < 0 or tf < 0
    echo "FAIL: edge of $sig not found"
    let fails = fails + 1
  end
  let edge_max = edge_max + (tr_ns - edge_max + abs(tr_ns - edge_max))/2
  let edge_max = edge_max + (tf_ns - edge_max + abs(tf_ns - edge_max))/2
end
echo "edge_max = $&edge_max"
if edge_max > 0.3
  echo "FAIL: edge over 0.3 ns"
  let fails = fails + 1
end

* Average the supply current, running and powered down
echo "clkgen_tb: current"
let irun = 0
let ipd = 0
meas tran irun avg i(vdda) from=687.5n to=787.5n
meas tran ipd avg i(vdda) from=300n to=550n
let idd_run = -irun*1e6
let idd_pd = -ipd*1e6
echo "idd_run = $&idd_run"
echo "idd_pd = $&idd_pd"
if idd_pd > 1
  echo "FAIL: power-down current over 1 uA"
  let fails = fails + 1
end

* Check the states at chosen times
echo "clkgen_tb: states"
let state_errors = 0

* Check power-down
foreach t 543.5n 556n 845n 856n
  foreach sig p1b p1eb azb p2b enb hold
    meas tran level find v($sig) at=$t
    if level < high
      echo "FAIL: $sig low at $t (power-down)"
      let state_errors = state_errors + 1
    end
  end
  foreach sig p1 p1e az p2 en holdb
    meas tran level find v($sig) at=$t
    if level > low
      echo "FAIL: $sig high at $t (power-down)"
      let state_errors = state_errors + 1
    end
  end
end

* Check forced phase 1
foreach t 593.5n 606n 818n
  foreach sig p1 p1e az p2b enb hold
    meas tran level find v($sig) at=$t
    if level < high
      echo "FAIL: $sig low at $t (forced phase 1)"
      let state_errors = state_errors + 1
    end
  end
  foreach sig p1b p1eb azb p2 en holdb
    meas tran level find v($sig) at=$t
    if level > low
      echo "FAIL: $sig high at $t (forced phase 1)"
      let state_errors = state_errors + 1
    end
  end
end

* Check phase 2
foreach t 743.5n
  foreach sig p2 en p1b p1eb azb holdb
    meas tran level find v($sig) at=$t
    if level < high
      echo "FAIL: $sig low at $t (phase 2)"
      let state_errors = state_errors + 1
    end
  end
  foreach sig p2b enb p1 p1e az hold
    meas tran level find v($sig) at=$t
    if level > low
      echo "FAIL: $sig high at $t (phase 2)"
      let state_errors = state_errors + 1
    end
  end
end

* Check phase 1
foreach t 756n
  foreach sig p1 p1e az p2b enb holdb
    meas tran level find v($sig) at=$t
    if level < high
      echo "FAIL: $sig low at $t (phase 1)"
      let state_errors = state_errors + 1
    end
  end
  foreach sig p1b p1eb azb p2 en hold
    meas tran level find v($sig) at=$t
    if level > low
      echo "FAIL: $sig high at $t (phase 1)"
      let state_errors = state_errors + 1
    end
  end
end

* Look for glitches over whole intervals
foreach sig p1b p1eb azb p2b enb hold
  meas tran level min v($sig) from=5n to=562n
  if level < high
    echo "FAIL: $sig dips between 5n and 562n (power-down)"
    let state_errors = state_errors + 1
  end
end
foreach sig p1 p1e az p2 en holdb
  meas tran level max v($sig) from=5n to=562n
  if level > low
    echo "FAIL: $sig rises between 5n and 562n (power-down)"
    let state_errors = state_errors + 1
  end
end
foreach sig p1b p1eb azb p2b enb hold
  meas tran level min v($sig) from=845n to=870n
  if level < high
    echo "FAIL: $sig dips between 845n and 870n (power-down)"
    let state_errors = state_errors + 1
  end
end
foreach sig p1 p1e az p2 en holdb
  meas tran level max v($sig) from=845n to=870n
  if level > low
    echo "FAIL: $sig rises between 845n and 870n (power-down)"
    let state_errors = state_errors + 1
  end
end
foreach sig p1 p1e az p2b enb hold
  meas tran level min v($sig) from=566n to=624n
  if level < high
    echo "FAIL: $sig dips between 566n and 637n (forced phase 1)"
    let state_errors = state_errors + 1
  end
end
foreach sig p1b p1eb azb p2 en holdb
  meas tran level max v($sig) from=566n to=624n
  if level > low
    echo "FAIL: $sig rises between 566n and 637n (forced phase 1)"
    let state_errors = state_errors + 1
  end
end
echo "state_errors = $&state_errors"
let fails = fails + state_errors

* Report the result
echo "fails = $&fails"
if fails = 0
  echo "clkgen_tb: PASS"
else
  echo "clkgen_tb: FAIL"
end
.endc

.end
