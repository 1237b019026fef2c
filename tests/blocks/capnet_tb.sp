* Capacitor network testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../circuits/capnet.spice

.param vcm={vdd/2}

* supplies and references
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VREF VCM 0 {vcm}
VOFF OFF 0 0
VON ON 0 {vdd}

* capacitor values from the currents at 1 MHz
* The summing node is held at VCM by a 0 V source whose current gives the capacitance.
XCS BOTS SUMS OUTS VCM OFF ON VDDA VSSA capnet
VBOTS BOTS VCM DC 0 AC 1
VSUMS SUMS VCM 0
VOUTS OUTS VCM 0
XCF BOTF SUMF OUTF VCM OFF ON VDDA VSSA capnet
VBOTF BOTF VCM 0
VSUMF SUMF VCM 0
VOUTF OUTF VCM DC 0 AC 1

* output reset from full scale in both directions
VP1E P1E 0 PULSE(0 {vdd} 1.5n 0.1n 0.1n 10.65n 25n)
VP1EB P1EB 0 PULSE({vdd} 0 1.5n 0.1n 0.1n 10.65n 25n)
VP2 P2 0 PULSE(0 {vdd} 13n 0.1n 0.1n 11.9n 25n)
VBOTR BOTR 0 {vcm}
XRESET BOTR SUMR OUTR VCM P1E P1EB VDDA VSSA capnet
SSUMR SUMR VCM P1E 0 SWBENCH
CLOADR OUTR 0 200f
VDRV DRV 0 PWL(0 {vcm} 13n {vcm} 13.1n {vcm+0.25} 37.5n {vcm+0.25} 37.6n {vcm-0.25})
SDRV DRV OUTR P2 0 SWBENCH
.model SWBENCH SW vt=0.5 vh=0.05 ron=10 roff=1e12

.options method=gear reltol=1e-4

.control
set num_threads=1
echo "capnet_tb: capacitor values"
ac lin 1 1meg 1meg
let cs_ff = 1e15*abs(i(vsums))/(2*pi*1e6)
let cbp_ff = 1e15*abs(i(vbots))/(2*pi*1e6) - cs_ff
let cf_ff = 1e15*abs(i(vsumf))/(2*pi*1e6)
let ratio = cs_ff/cf_ff
print cs_ff cf_ff cbp_ff ratio
let ratio_ok = (ratio gt 7.96) * (ratio lt 8.04)

echo "capnet_tb: output reset from full scale"
tran 5p 63n
let rst = v(outr) - v(vcm)
meas tran reset_down find rst at=37.2n
meas tran reset_up find rst at=62.2n
let reset_uv = 1e6*max(abs(reset_down), abs(reset_up))
echo "reset_uv       $&reset_uv"

if ac1.ratio_ok > 0 and reset_uv < 100
  echo "capnet_tb: PASS"
else
  echo "capnet_tb: FAIL"
end
.endc
.end
