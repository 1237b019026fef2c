* Pitra mid-supply switch on-resistance

.include circuits/sampler.spice
.include circuits/capnet.spice
.include circuits/cmfb.spice
.include circuits/ringamp.spice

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

* ring amplifier auto-zero, AZ closed and stage 3 held off
* N1 is held at X by name, so it also sinks the stage-1 current and IN carries only the switch current.
XRA AZIN X X VDDA VSSA ON OFF OFF ON VDDA VDDA VSSA ringamp
VAZN1 XRA.N1 X 0
VAZIN AZIN X 1m

.control
set num_threads=1
set numdgt=4

* shunt every node with 1 Tohm
* Without it a sweep point now and then settles on a wrong solution, with every switch
* about 17 % high. The shunt removes that and adds under 1e-4 of error.
option rshunt=1e12

save v(x) i(VINP) i(VINN) i(VSHORT) i(VRESET) i(VC1TP) i(VC1BP) i(VC2OP) i(VTRIM2) i(VHOLD) i(VAZIN)

echo "switch_ron: sweeping 0.2 V to 0.9 V"
dc VX 0.2 0.9 0.025
let v_node = v(x)
let r_in_p_ohm = 1m/abs(i(vinp))
let r_in_n_ohm = 1m/abs(i(vinn))
let r_short_ohm = 1m/abs(i(vshort))
let r_reset_ohm = 1m/abs(i(vreset))
let r_p1_vcm_ohm = 1m/abs(i(vc1tp))
let r_p1_vcmb_ohm = 1m/abs(i(vc1bp))
let r_p2_out_ohm = 1m/abs(i(vc2op))
let r_p2_trim_ohm = 2m/abs(i(vtrim2))
let r_hold_ohm = 1m/abs(i(vhold))
let r_az_ohm = 1m/abs(i(vazin))

* print the sweep as rows tagged "sweep"
echo "sweep node_v in_p in_n short reset cmfb_p1_vcm cmfb_p1_vcmb cmfb_p2_out cmfb_p2_trim cmfb_hold az"
let k = 0
while k < length(v_node)
  let c0 = v_node[k]
  let c1 = r_in_p_ohm[k]
  let c2 = r_in_n_ohm[k]
  let c3 = r_short_ohm[k]
  let c4 = r_reset_ohm[k]
  let c5 = r_p1_vcm_ohm[k]
  let c6 = r_p1_vcmb_ohm[k]
  let c7 = r_p2_out_ohm[k]
  let c8 = r_p2_trim_ohm[k]
  let c9 = r_hold_ohm[k]
  let c10 = r_az_ohm[k]
  echo "sweep $&c0 $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10"
  let k = k + 1
end

* print the worst of each switch over the output swing
echo "switch_ron: worst over 0.35 V to 0.85 V"
let in_window = (v_node gt 0.349) * (v_node lt 0.851)
foreach name r_in_p_ohm r_in_n_ohm r_short_ohm r_reset_ohm r_p1_vcm_ohm r_p1_vcmb_ohm r_p2_out_ohm r_p2_trim_ohm r_hold_ohm r_az_ohm
  let worst = vecmax($name * in_window)
  echo "$name = $&worst"
end
.endc
.end
