* Common-mode feedback testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../circuits/cmfb.spice
.include ../../circuits/bias.spice

.param vcm={vdd/2} cmstep=20m

* supplies and references
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VREF VCM 0 {vcm}
VPWR PWR_EN 0 PWL(0 0 1n 0 1.1n {vdd})

* bias cell for VCMB, with the VDDR decoupling and load
XBIAS VDDA VDDR VCMB OUTP OUTN PWR_EN VSSA bias
XCDEC VDDR VSSA cap_cmim w=51.6u l=51.6u
RLOAD VDDR VSSA 2k

* raw phases, 25 ns cycle
VP1R P1R 0 PULSE(0 {vdd} 1.5n 0.1n 0.1n 10.9n 25n)
VP2R P2R 0 PULSE(0 {vdd} 13n 0.1n 0.1n 11.9n 25n)

* hold, then release, then hold again from the middle of a phase 2
VHOLD HOLD 0 PWL(0 {vdd} 110n {vdd} 110.1n 0 492n 0 492.1n {vdd})
BHOLDB HOLDB 0 V = {vdd} - v(hold)

* forced phase 1 while held
BP1 P1 0 V = max(v(p1r), v(hold))
BP1B P1B 0 V = {vdd} - v(p1)
BP2 P2 0 V = min(v(p2r), {vdd} - v(hold))
BP2B P2B 0 V = {vdd} - v(p2)

* ideal outputs: VCM in phase 1, common-mode steps and full-scale differential in phase 2
VCMS CMS 0 PWL(0 0 200n 0 200.1n {cmstep} 350n {cmstep} 350.1n {-cmstep})
VDIF DIF 0 PULSE(-0.5 0.5 0 0.1n 0.1n 24.9n 50n)
BOUTP OUTPS 0 V = {vcm} + v(p2)/{vdd}*(v(cms) + v(dif)/2)
BOUTN OUTNS 0 V = {vcm} + v(p2)/{vdd}*(v(cms) - v(dif)/2)
ROUTP OUTPS OUTP 100
ROUTN OUTNS OUTN 100

* trim gate load
CTRIM TRIM VSSA 5f

XCMFB OUTP OUTN TRIM VCM VCMB P1 P1B P2 P2B HOLD HOLDB VDDA VSSA cmfb

.options method=gear reltol=1e-4
.tran 10p 560n

.control
set num_threads=1
save v(trim) v(vcmb) v(outp) v(outn)
echo "cmfb_tb: running transient"
run
let dtrim = 1000*(v(trim) - v(vcmb))

echo "cmfb_tb: TRIM against VCMB at the end of phase 2"
meas tran trim_wake_mv find dtrim at=124.9n
meas tran trim_zero_mv find dtrim at=199.9n
meas tran trim_up_mv find dtrim at=349.9n
meas tran trim_down_mv find dtrim at=474.9n
meas tran trim_p1_mv find dtrim at=187.4n
echo "cmfb_tb: TRIM against VCMB while held"
meas tran trim_hold_mv find dtrim at=559n
meas tran vcmb_v find v(vcmb) at=559n

let cmstep_mv = 20
let gain_up = (trim_up_mv - trim_zero_mv)/cmstep_mv
let gain_down = (trim_zero_mv - trim_down_mv)/cmstep_mv
echo "gain_up        $&gain_up"
echo "gain_down      $&gain_down"
if abs(trim_wake_mv) < 2 and abs(trim_zero_mv) < 2 and gain_up > 0.7 and gain_up < 1.1 and gain_down > 0.7 and gain_down < 1.1 and abs(trim_hold_mv) < 0.1
  echo "cmfb_tb: PASS"
else
  echo "cmfb_tb: FAIL"
end
.endc
.end
