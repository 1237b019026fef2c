* Mid-supply switch on-resistance at ss_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.08

.include /work/main/circuits/sampler.spice
.include /work/main/circuits/capnet.spice
.include /work/main/circuits/cmfb.spice

* supplies and static control levels
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VON ON 0 {vdd}
VOFF OFF 0 0

* swept node voltage
* Every switch has X on one side and X plus 1 mV on the other, so R = 1 mV / I.
VX X 0 0.5

* sampler input gates, phase 1
XSIN INP INN X X ON OFF OFF ON VDDA VSSA sampler
VINP INP X 1m
VINN INN X 1m

* bottom-plate short, phase 2
XSSH X X SHP X OFF ON ON OFF VDDA VSSA sampler
VSHORT SHP X 1m

* output reset, P1E
XCAP X X RSTOUT X ON OFF VDDA VSSA capnet
VRESET RSTOUT X 1m

* common-mode feedback switches
* The refresh nodes are internal, so they are driven by name from here.
XCM1 X X TRIM1 X X ON OFF OFF ON OFF ON VDDA VSSA cmfb
VC1TP XCM1.REFTP X 1m
VC1BP XCM1.REFBP X 1m
VC1TN XCM1.REFTN X 1m
VC1BN XCM1.REFBN X 1m
VTRIM1 TRIM1 X 0
XCM2 CM2P CM2N TRIM2 X X OFF ON ON OFF OFF ON VDDA VSSA cmfb
VC2TP XCM2.REFTP X 0
VC2BP XCM2.REFBP X 0
VC2TN XCM2.REFTN X 0
VC2BN XCM2.REFBN X 0
VC2OP CM2P X 1m
VC2ON CM2N X 1m
* both TRIM-side switches carry this current in parallel
VTRIM2 TRIM2 X 1m
XCM3 X X TRIM3 X X OFF ON OFF ON ON OFF VDDA VSSA cmfb
VHOLD TRIM3 X 1m

.control
set num_threads=1
set numdgt=4
echo "switch_ron: sweeping 0.2 V to 0.9 V at ss_cold"
dc VX 0.2 0.9 0.025
let v_node = v(x)
let r_in_p = 1m/abs(i(vinp))
let r_in_n = 1m/abs(i(vinn))
let r_short = 1m/abs(i(vshort))
let r_reset = 1m/abs(i(vreset))
let r_p1_vcm = 1m/abs(i(vc1tp))
let r_p1_vcmb = 1m/abs(i(vc1bp))
let r_p2_out = 1m/abs(i(vc2op))
let r_p2_trim = 2m/abs(i(vtrim2))
let r_hold = 1m/abs(i(vhold))

set outfile = /work/main/review/results/switch_ron_ss_cold.txt
echo "made by review/switch_ron.sp at ss_cold (mos_ss, res_wcs, cap_wcs, -40 C, vdd 1.08 V); on-resistance in ohm, 1 mV across each closed switch" > $outfile
echo "" >> $outfile
echo "node_v  in_p  in_n  short  reset  cmfb_p1_vcm  cmfb_p1_vcmb  cmfb_p2_out  cmfb_p2_trim  cmfb_hold" >> $outfile
let k = 0
while k < length(v_node)
  let c0 = v_node[k]
  let c1 = r_in_p[k]
  let c2 = r_in_n[k]
  let c3 = r_short[k]
  let c4 = r_reset[k]
  let c5 = r_p1_vcm[k]
  let c6 = r_p1_vcmb[k]
  let c7 = r_p2_out[k]
  let c8 = r_p2_trim[k]
  let c9 = r_hold[k]
  echo "$&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9" >> $outfile
  let k = k + 1
end

echo "switch_ron: worst over 0.35 V to 0.85 V"
echo "" >> $outfile
echo "worst over 0.35 V to 0.85 V" >> $outfile
let in_window = (v_node gt 0.349) * (v_node lt 0.851)
foreach name r_in_p r_in_n r_short r_reset r_p1_vcm r_p1_vcmb r_p2_out r_p2_trim r_hold
  let worst = vecmax($name * in_window)
  echo "$name $&worst"
  echo "$name $&worst" >> $outfile
end
echo "switch_ron: table written to $outfile"
.endc
.end
