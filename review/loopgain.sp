* Pitra amplify-phase loop gain

.include circuits/pitra_core.spice
.include benches/fixture.spice

* pitra_core with the ring-amplifier outputs brought out
* The probe must sit in series between each ring amplifier and its output net, which
* pitra_core keeps inside. This copy differs from it only in the AMPP and AMPN ports,
* and review/run_review.sh refuses to run if any other line differs.
.subckt pitra_core_open VINP VINN VOUTP VOUTN AMPP AMPN VCM CLK PWR_EN AZ_HOLD VDDA VSSA

* clock phases
Xclk CLK PWR_EN AZ_HOLD P1 P1B P1E P1EB P2 P2B AZ AZB EN ENB HOLD HOLDB VDDA VSSA clkgen

* power switch, VCMB and power-down clamps
Xbias VDDA VDDR VCMB VOUTP VOUTN PWR_EN VSSA bias
Xdz DZBP DZBN PWR_EN VDDR VDDA VSSA dzbias

* input switches and bottom-plate short
Xsamp VINP VINN BOTP BOTN P1 P1B P2 P2B VDDA VSSA sampler

* positive half
Xcapp BOTP SUMP VOUTP VCM P1E P1EB VDDA VSSA capnet
Xrap SUMP AMPP TRIM DZBP DZBN AZ AZB EN ENB VDDR VDDA VSSA ringamp

* negative half
Xcapn BOTN SUMN VOUTN VCM P1E P1EB VDDA VSSA capnet
Xran SUMN AMPN TRIM DZBP DZBN AZ AZB EN ENB VDDR VDDA VSSA ringamp

* common-mode feedback
Xcm VOUTP VOUTN TRIM VCM VCMB P1 P1B P2 P2B HOLD HOLDB VDDA VSSA cmfb

* VDDR decoupling, 4 pF; it carries the stage-3 slewing charge
XCD1 VDDR VSSA cap_cmim w=25.8u l=25.8u
XCD2 VDDR VSSA cap_cmim w=25.8u l=25.8u
XCD3 VDDR VSSA cap_cmim w=25.8u l=25.8u
XCD4 VDDR VSSA cap_cmim w=25.8u l=25.8u

* wire loads, about 0.1 fF/um of route between the blocks
XWP1 P1 VSSA cparasitic c=15f
XWP1B P1B VSSA cparasitic c=15f
XWP2 P2 VSSA cparasitic c=15f
XWP2B P2B VSSA cparasitic c=15f
XWP1E P1E VSSA cparasitic c=10f
XWP1EB P1EB VSSA cparasitic c=10f
XWAZ AZ VSSA cparasitic c=8f
XWAZB AZB VSSA cparasitic c=8f
XWEN EN VSSA cparasitic c=8f
XWENB ENB VSSA cparasitic c=8f
XWTRIM TRIM VSSA cparasitic c=6f
XWDZP DZBP VSSA cparasitic c=6f
XWDZN DZBN VSSA cparasitic c=6f
XWOUTP VOUTP VSSA cparasitic c=10f
XWOUTN VOUTN VSSA cparasitic c=10f
XWBOTP BOTP VSSA cparasitic c=10f
XWBOTN BOTN VSSA cparasitic c=10f
.ends pitra_core_open

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* clock pin through the inverter, held by a DC level
* The source high gives CLK low (phase 1); clock_source is set to 0 for phase 2.
.param clock_source={vdd}
VCKS cks 0 {clock_source}
XCKD cks clk vdda vssa tb_clkdrv

* logic levels of an awake stage
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 0

* zero input at mid-supply
VINS vins 0 {vdd/2}
RINP vins vinp 50
RINN vins vinn 50

* device under test
XDUT vinp vinn voutp voutn ampp ampn vcm clk pwr_en az_hold vdda vssa pitra_core_open

* next-stage loads, sampling switch held closed
VLD ld 0 {vdd}
VLDB ldb 0 0
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

* loop-break probes, series source and shunt injection at each output
* Stage 3 idles at a fraction of a uA into the capacitors, so neither side of the break is
* a low impedance. Middlebrook's double injection keeps the loading that a plain voltage
* break would lose.
VPRP ampp voutp dc 0 ac 0
VPRN ampn voutn dc 0 ac 0
IINP 0 voutp dc 0 ac 0
IINN 0 voutn dc 0 ac 0

* charge-balance references for the floating islands
* In amplify the summing nodes, the bottom plates and TRIM keep their phase-1 charge.
* Each reference is that balance: the phase-1 level plus the capacitor ratios times the
* moves of the facing plates. The gains and levels are set from the phase-1 point.
.param k_sum_bot=0.85 k_sum_out=0.1 k_bot_sum=0.5 k_trim_out=0.45
.param trip_p={vdd/2} trip_n={vdd/2} bot_level_p=0 bot_level_n=0
ESP1 esp1 0 xdut.botp vinp {k_sum_bot}
ESP2 esp2 esp1 voutp vcm {k_sum_out}
VSP refsp esp2 {trip_p}
ESN1 esn1 0 xdut.botn vinn {k_sum_bot}
ESN2 esn2 esn1 voutn vcm {k_sum_out}
VSN refsn esn2 {trip_n}
EBP1 ebp1 0 xdut.sump 0 {k_bot_sum}
EBP2 ebp2 ebp1 vinp 0 1
VBP refbp ebp2 {bot_level_p}
EBN1 ebn1 0 xdut.sumn 0 {k_bot_sum}
EBN2 ebn2 ebn1 vinn 0 1
VBN refbn ebn2 {bot_level_n}
ETR1 etr1 0 voutp vcm {k_trim_out}
ETR2 etr2 etr1 voutn vcm {k_trim_out}
ETR3 reftr etr2 xdut.vcmb 0 1

* DC paths to the references
* Each inductor is a short for .op and leaves less than 1e-15 S at 1 Hz, so the loop
* gain sees only the capacitors. The series resistors stay open (path_r) for the phase-1
* point, where the switches set the summing nodes and bottom plates themselves.
.param path_r=1e12
RSP xdut.sump lsp {path_r}
LSP lsp refsp 1e15
RSN xdut.sumn lsn {path_r}
LSN lsn refsn 1e15
RBP xdut.botp lbp {path_r}
LBP lbp refbp 1e15
RBN xdut.botn lbn {path_r}
LBN lbn refbn 1e15
RTR xdut.trim ltr 1
LTR ltr reftr 1e15

* starting point for the amplify .op, filled in from the phase-1 point
* Keep these in the order of the node list in the control section.
.param guess1={vdd/2} guess2={vdd/2} guess3={vdd/2} guess4={vdd/2} guess5={vdd/2} guess6={vdd/2} guess7={vdd/2}
.param guess8={vdd/2} guess9={vdd/2} guess10={vdd/2} guess11={vdd/2} guess12={vdd/2} guess13={vdd/2}
.param guess14={vdd/2} guess15={vdd/2} guess16={vdd/2} guess17={vdd/2} guess18={vdd/2} guess19={vdd/2}
.param guess20={vdd/2} guess21={vdd/2} guess22={vdd/2} guess23={vdd/2} guess24={vdd/2} guess25={vdd/2}
.param guess26={vdd/2} guess27={vdd/2} guess28={vdd/2} guess29={vdd/2} guess30={vdd/2} guess31={vdd/2}
.param guess32={vdd/2} guess33={vdd/2} guess34={vdd/2} guess35={vdd/2} guess36={vdd/2} guess37={vdd/2}
.param guess38={vdd/2} guess39={vdd/2}
.nodeset v(voutp)={guess1} v(voutn)={guess2} v(ampp)={guess3} v(ampn)={guess4}
.nodeset v(xdut.sump)={guess5} v(xdut.sumn)={guess6} v(xdut.botp)={guess7} v(xdut.botn)={guess8}
.nodeset v(xdut.trim)={guess9} v(xdut.vddr)={guess10} v(xdut.vcmb)={guess11}
.nodeset v(xdut.dzbp)={guess12} v(xdut.dzbn)={guess13}
.nodeset v(xdut.xrap.n1)={guess14} v(xdut.xrap.n2p)={guess15} v(xdut.xrap.n2n)={guess16}
.nodeset v(xdut.xrap.tp)={guess17} v(xdut.xrap.tn)={guess18} v(xdut.xrap.x2p)={guess19}
.nodeset v(xdut.xrap.x2n)={guess20} v(xdut.xrap.g3p)={guess21} v(xdut.xrap.g3n)={guess22}
.nodeset v(xdut.xrap.s4p)={guess23} v(xdut.xrap.s4n)={guess24}
.nodeset v(xdut.xran.n1)={guess25} v(xdut.xran.n2p)={guess26} v(xdut.xran.n2n)={guess27}
.nodeset v(xdut.xran.tp)={guess28} v(xdut.xran.tn)={guess29} v(xdut.xran.x2p)={guess30}
.nodeset v(xdut.xran.x2n)={guess31} v(xdut.xran.g3p)={guess32} v(xdut.xran.g3n)={guess33}
.nodeset v(xdut.xran.s4p)={guess34} v(xdut.xran.s4n)={guess35}
.nodeset v(xdut.xcm.reftp)={guess36} v(xdut.xcm.refbp)={guess37} v(xdut.xcm.reftn)={guess38}
.nodeset v(xdut.xcm.refbn)={guess39}

.control
set num_threads=1

* Plain Newton fails on the whole stage, and the transient fallback cannot move the
* inductor currents, so step gmin from the start for the phase-1 point.
option noopiter gminsteps=50

echo "loopgain: phase-1 operating point, CLK held low"
op
let trip_p = v(xdut.sump)
let trip_n = v(xdut.sumn)
let vtrim_p1 = v(xdut.trim)
let vcmb_p1 = v(xdut.vcmb)
echo "loopgain: phase 1 sump $&trip_p sumn $&trip_n trim $&vtrim_p1 vcmb $&vcmb_p1"

* sum the capacitors on each island, half p
let cs = @c.xdut.xcapp.xcs1.c1[capacitance] + @c.xdut.xcapp.xcs2.c1[capacitance]
let cs = cs + @c.xdut.xcapp.xcs3.c1[capacitance] + @c.xdut.xcapp.xcs4.c1[capacitance]
let cs = cs + @c.xdut.xcapp.xcs5.c1[capacitance] + @c.xdut.xcapp.xcs6.c1[capacitance]
let cs = cs + @c.xdut.xcapp.xcs7.c1[capacitance] + @c.xdut.xcapp.xcs8.c1[capacitance]
let cf = @c.xdut.xcapp.xcf.c1[capacitance]
let csum = cs + cf + @c.xdut.xcapp.xwsum.c1[capacitance]
let csum = csum + @n.xdut.xrap.xm1n.nsg13_lv_nmos[cgg] + @n.xdut.xrap.xm1p.nsg13_lv_pmos[cgg]
let csum = csum + @n.xdut.xrap.xmazn.nsg13_lv_nmos[cdd] + @n.xdut.xrap.xmazp.nsg13_lv_pmos[cdd]
let cbot = cs + @c.xdut.xcapp.xcbp.c1[capacitance] + @c.xdut.xcapp.xwbot.c1[capacitance]
let cbot = cbot + @c.xdut.xwbotp.c1[capacitance]
let csense = @c.xdut.xcm.xcsp.c1[capacitance] + @c.xdut.xcm.xcrp.c1[capacitance]
let ctrim = 2*csense + @c.xdut.xcm.xwtrim.c1[capacitance] + @c.xdut.xwtrim.c1[capacitance]
let ctrim = ctrim + @n.xdut.xrap.xmtr.nsg13_lv_nmos[cgg] + @n.xdut.xran.xmtr.nsg13_lv_nmos[cgg]
echo "loopgain: cs $&cs cf $&cf summing node $&csum bottom plate $&cbot trim $&ctrim"

* set the charge-balance gains and levels, close the DC paths and hold CLK high
let k_sum_bot = cs/csum
let k_sum_out = cf/csum
let k_bot_sum = cs/cbot
let k_trim_out = csense/ctrim
let bot_level_p = -k_bot_sum*trip_p
let bot_level_n = -k_bot_sum*trip_n
echo "loopgain: gains sum/bot $&k_sum_bot sum/out $&k_sum_out bot/sum $&k_bot_sum trim/out $&k_trim_out"
alterparam k_sum_bot = $&k_sum_bot
alterparam k_sum_out = $&k_sum_out
alterparam k_bot_sum = $&k_bot_sum
alterparam k_trim_out = $&k_trim_out
alterparam trip_p = $&trip_p
alterparam trip_n = $&trip_n
alterparam bot_level_p = $&bot_level_p
alterparam bot_level_n = $&bot_level_n
alterparam path_r = 1
alterparam clock_source = 0

* start the amplify .op from the phase-1 point
* From scratch it fails at ss_cold and, by chance, at other temperatures. Seeded with
* the phase-1 node voltages, plain Newton converges at every corner.
let index = 1
foreach node voutp voutn ampp ampn xdut.sump xdut.sumn xdut.botp xdut.botn xdut.trim xdut.vddr xdut.vcmb xdut.dzbp xdut.dzbn xdut.xrap.n1 xdut.xrap.n2p xdut.xrap.n2n xdut.xrap.tp xdut.xrap.tn xdut.xrap.x2p xdut.xrap.x2n xdut.xrap.g3p xdut.xrap.g3n xdut.xrap.s4p xdut.xrap.s4n xdut.xran.n1 xdut.xran.n2p xdut.xran.n2n xdut.xran.tp xdut.xran.tn xdut.xran.x2p xdut.xran.x2n xdut.xran.g3p xdut.xran.g3n xdut.xran.s4p xdut.xran.s4n xdut.xcm.reftp xdut.xcm.refbp xdut.xcm.reftn xdut.xcm.refbn
  let value = v($node)
  alterparam guess$&index = $&value
  let index = index + 1
end
reset

echo "loopgain: amplify operating point, CLK held high"
option noopiter=0
op

* check that the islands kept their charge, which a transient fallback would not
let charge_check_mv = 1000*abs(v(xdut.sump) - v(refsp))
let gap_mv = 1000*abs(v(xdut.botp) - v(refbp))
if gap_mv > charge_check_mv
  let charge_check_mv = gap_mv
end
let gap_mv = 1000*abs(v(xdut.trim) - v(reftr))
if gap_mv > charge_check_mv
  let charge_check_mv = gap_mv
end
echo "charge_check_mv = $&charge_check_mv"

* read the amplify point, half p
let en_v = v(xdut.en)
let az_v = v(xdut.az)
let vsum_v = v(xdut.sump)
let vtrim_v = v(xdut.trim)
let vout_cm_v = (v(voutp) + v(voutn))/2
let vout_diff_mv = 1000*(v(voutp) - v(voutn))
let v_dz_mv = 1000*(v(xdut.xrap.n2p) - v(xdut.xrap.n2n))
let i_stage3p_ua = 1e6*abs(@n.xdut.xrap.xm3p.nsg13_lv_pmos[ids])
let i_stage3n_ua = 1e6*abs(@n.xdut.xrap.xm3n.nsg13_lv_nmos[ids])
let i_tailp_ua = 1e6*abs(@n.xdut.xrap.xm4p.nsg13_lv_pmos[ids])
let i_tailn_ua = 1e6*abs(@n.xdut.xrap.xm4n.nsg13_lv_nmos[ids])
let i_stage3p_n_ua = 1e6*abs(@n.xdut.xran.xm3p.nsg13_lv_pmos[ids])
let i_stage3n_n_ua = 1e6*abs(@n.xdut.xran.xm3n.nsg13_lv_nmos[ids])
echo "en_v = $&en_v"
echo "az_v = $&az_v"
echo "vsum_v = $&vsum_v"
echo "vtrim_v = $&vtrim_v"
echo "vout_cm_v = $&vout_cm_v"
echo "vout_diff_mv = $&vout_diff_mv"
echo "v_dz_mv = $&v_dz_mv"
echo "i_stage3p_ua = $&i_stage3p_ua"
echo "i_stage3n_ua = $&i_stage3n_ua"
echo "i_tailp_ua = $&i_tailp_ua"
echo "i_tailn_ua = $&i_tailn_ua"
echo "loopgain: half n stage 3 $&i_stage3p_n_ua uA pMOS $&i_stage3n_n_ua uA nMOS"

* differential, voltage then current injection
echo "loopgain: differential injection"
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 20 1 100g
set dm_voltage = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iinp acmag = 1
alter iinn acmag = 1
alter iinn acphase = 180
ac dec 20 1 100g
set dm_current = $curplot

* common mode, voltage then current injection
echo "loopgain: common-mode injection"
alter iinp acmag = 0
alter iinn acmag = 0
alter iinn acphase = 0
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 0
ac dec 20 1 100g
set cm_voltage = $curplot
alter vprp acmag = 0
alter vprn acmag = 0
alter iinp acmag = 1
alter iinn acmag = 1
ac dec 20 1 100g
set cm_current = $curplot

* combine the injections, Middlebrook
let tv_dm = -({$dm_voltage}.v(ampp) - {$dm_voltage}.v(ampn))/({$dm_voltage}.v(voutp) - {$dm_voltage}.v(voutn))
let ia_dm = ({$dm_current}.i(vprp) - {$dm_current}.i(vprn))/2
let ti_dm = -ia_dm/(ia_dm + 1)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -({$cm_voltage}.v(ampp) + {$cm_voltage}.v(ampn))/({$cm_voltage}.v(voutp) + {$cm_voltage}.v(voutn))
let ia_cm = ({$cm_current}.i(vprp) + {$cm_current}.i(vprn))/2
let ti_cm = -ia_cm/(ia_cm + 1)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let dm_db = db(t_dm)
let dm_deg = 180/pi*cph(t_dm)
let cm_db = db(t_cm)
let cm_deg = 180/pi*cph(t_cm)
wrdata loopgain_dm.txt dm_db dm_deg
wrdata loopgain_cm.txt cm_db cm_deg

* The low-frequency figure is the peak of |T|. Below that peak the leakage of the summing
* node takes the loop gain down again, most at 125 C.
* read the differential loop
meas ac dm_t0_db max dm_db
meas ac dm_ugf_hz when dm_db=0 fall=last
meas ac dm_ugf_deg find dm_deg at=$&dm_ugf_hz
meas ac dm_f180_hz when dm_deg=-180 fall=1
meas ac dm_f180_db find dm_db at=$&dm_f180_hz
let dm_ugf_mhz = dm_ugf_hz/1e6
let dm_pm_deg = 180 + dm_ugf_deg
let dm_gm_db = -dm_f180_db
let dm_f180_mhz = dm_f180_hz/1e6
echo "dm_ugf_mhz = $&dm_ugf_mhz"
echo "dm_pm_deg = $&dm_pm_deg"
echo "dm_gm_db = $&dm_gm_db"
echo "dm_f180_mhz = $&dm_f180_mhz"

* read the common-mode loop
meas ac cm_t0_db max cm_db
meas ac cm_ugf_hz when cm_db=0 fall=last
meas ac cm_ugf_deg find cm_deg at=$&cm_ugf_hz
meas ac cm_f180_hz when cm_deg=-180 fall=1
meas ac cm_f180_db find cm_db at=$&cm_f180_hz
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_pm_deg = 180 + cm_ugf_deg
let cm_gm_db = -cm_f180_db
let cm_f180_mhz = cm_f180_hz/1e6
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_gm_db = $&cm_gm_db"
echo "cm_f180_mhz = $&cm_f180_mhz"

echo "loopgain: done"
.endc
.end
