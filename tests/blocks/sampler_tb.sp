* Sampler and capacitor network testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../circuits/sampler.spice
.include ../../circuits/capnet.spice

.param vcm={vdd/2} fs=62.5m cmstep=100m

* supplies and references
VDDA VDDA 0 {vdd}
VSSA VSSA 0 0
VREF VCM 0 {vcm}

* phases, 25 ns cycle
VP1 P1 0 PULSE(0 {vdd} 1.5n 0.1n 0.1n 10.9n 25n)
VP1B P1B 0 PULSE({vdd} 0 1.5n 0.1n 0.1n 10.9n 25n)
VP1E P1E 0 PULSE(0 {vdd} 1.5n 0.1n 0.1n 10.65n 25n)
VP1EB P1EB 0 PULSE({vdd} 0 1.5n 0.1n 0.1n 10.65n 25n)
VP2 P2 0 PULSE(0 {vdd} 13n 0.1n 0.1n 11.9n 25n)
VP2B P2B 0 PULSE({vdd} 0 13n 0.1n 0.1n 11.9n 25n)

* input, opposite full scale and common mode in turn, through 50 ohm
VSRCP SRCP 0 PWL(0 {vcm-cmstep-fs/2} 26.5n {vcm-cmstep-fs/2} 26.6n {vcm+cmstep+fs/2} 51.5n {vcm+cmstep+fs/2} 51.6n {vcm-cmstep-fs/2})
VSRCN SRCN 0 PWL(0 {vcm-cmstep+fs/2} 26.5n {vcm-cmstep+fs/2} 26.6n {vcm+cmstep-fs/2} 51.5n {vcm+cmstep-fs/2} 51.6n {vcm-cmstep+fs/2})
RSP SRCP VINP 50
RSN SRCN VINN 50

XSAMPLER VINP VINN BOTP BOTN P1 P1B P2 P2B VDDA VSSA sampler

* both halves, summing nodes held by the bench in phase 1 only
* The summing node is held through 10 ohm while P1E is high, so only the sampler sets the tracking.
* In phase 2 it floats on Cf against the driven output, as at the start of amplification.
XCAPP BOTP SUMP OUTP VCM P1E P1EB VDDA VSSA capnet
XCAPN BOTN SUMN OUTN VCM P1E P1EB VDDA VSSA capnet
VSUM VSUM 0 {vcm}
SSUMP SUMP VSUM P1E 0 SWSUM
SSUMN SUMN VSUM P1E 0 SWSUM
.model SWSUM SW vt=0.5 vh=0.05 ron=10 roff=1e12

* output load, Cf aside, and a full-scale output in phase 2
CLOADP OUTP 0 200f
CLOADN OUTN 0 200f
VDRVP DRVP 0 PWL(0 {vcm} 13n {vcm} 13.1n {vcm+0.25} 37.5n {vcm+0.25} 37.6n {vcm-0.25} 62.5n {vcm-0.25} 62.6n {vcm+0.25})
VDRVN DRVN 0 PWL(0 {vcm} 13n {vcm} 13.1n {vcm-0.25} 37.5n {vcm-0.25} 37.6n {vcm+0.25} 62.5n {vcm+0.25} 62.6n {vcm-0.25})
SDRVP DRVP OUTP P2 0 SWDRV
SDRVN DRVN OUTN P2 0 SWDRV
.model SWDRV SW vt=0.5 vh=0.05 ron=500 roff=1e12

.options method=gear reltol=1e-4
.tran 5p 63n

.control
set num_threads=1
save v(botp) v(botn) v(srcp) v(srcn) v(outp) v(outn) v(vcm)
echo "sampler_tb: running transient"
run

let errp = v(botp) - v(srcp)
let errn = v(botn) - v(srcn)
let diff = v(botp) - v(botn)
let rstp = v(outp) - v(vcm)
let rstn = v(outn) - v(vcm)

echo "sampler_tb: tracking error at the end of phase 1"
meas tran err1p find errp at=37.2n
meas tran err1n find errn at=37.2n
meas tran err2p find errp at=62.2n
meas tran err2n find errn at=62.2n
let track_uv = 1e6*max(abs(err1p), max(abs(err1n), max(abs(err2p), abs(err2n))))

echo "sampler_tb: bottom-plate short in phase 2"
meas tran d0 find diff at=38.0n
let th1 = d0*exp(-1)
let th2 = 1m*d0/abs(d0)
meas tran tau_at when diff=$&th1 td=38.0n
meas tran t1mv_at when diff=$&th2 td=38.0n
let tau_short_ns = 1e9*(tau_at - 38.0n)
let t1mv_short_ns = 1e9*(t1mv_at - 38.0n)

echo "sampler_tb: output reset to VCM"
meas tran rst1p find rstp at=37.2n
meas tran rst1n find rstn at=37.2n
meas tran rst2p find rstp at=62.2n
let reset_uv = 1e6*max(abs(rst1p), max(abs(rst1n), abs(rst2p)))

echo "track_uv       $&track_uv"
echo "tau_short_ns   $&tau_short_ns"
echo "t1mv_short_ns  $&t1mv_short_ns"
echo "reset_uv       $&reset_uv"
if track_uv < 100 and tau_short_ns < 0.3 and reset_uv < 100
  echo "sampler_tb: PASS"
else
  echo "sampler_tb: FAIL"
end
.endc
.end
