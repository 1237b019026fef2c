* Pitra function bench: 12 samples across full scale at 40 MS/s

.include circuits/pitra_core.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* clock, low (sampling) first; the pin is driven through an inverter
VCKS cks 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
XCKD cks clk vdda vssa tb_clkdrv

* an awake stage; the auto-zero hold of the sequencer ends at the first CLK fall
* The hold also ties TRIM to VCMB, which gives the operating point a DC path there.
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

* inputs: cycles 0-2 idle, 3 zero, 4-15 across full scale, changed 1 ns into phase 1
.param fs=0.0625 cmi={vdd/2}
.param d4=-0.95 d5=0.77 d6=-0.60 d7=0.43 d8=-0.26 d9=0.09 d10=-0.09 d11=0.26 d12=-0.43 d13=0.60 d14=-0.77 d15=0.95
VINPS vinps 0 pwl(0 {cmi}
+ 101n {cmi} 101.1n {cmi+d4*fs/2} 126n {cmi+d4*fs/2} 126.1n {cmi+d5*fs/2} 151n {cmi+d5*fs/2} 151.1n {cmi+d6*fs/2}
+ 176n {cmi+d6*fs/2} 176.1n {cmi+d7*fs/2} 201n {cmi+d7*fs/2} 201.1n {cmi+d8*fs/2} 226n {cmi+d8*fs/2} 226.1n {cmi+d9*fs/2}
+ 251n {cmi+d9*fs/2} 251.1n {cmi+d10*fs/2} 276n {cmi+d10*fs/2} 276.1n {cmi+d11*fs/2} 301n {cmi+d11*fs/2} 301.1n {cmi+d12*fs/2}
+ 326n {cmi+d12*fs/2} 326.1n {cmi+d13*fs/2} 351n {cmi+d13*fs/2} 351.1n {cmi+d14*fs/2} 376n {cmi+d14*fs/2} 376.1n {cmi+d15*fs/2})
VINNS vinns 0 pwl(0 {cmi}
+ 101n {cmi} 101.1n {cmi-d4*fs/2} 126n {cmi-d4*fs/2} 126.1n {cmi-d5*fs/2} 151n {cmi-d5*fs/2} 151.1n {cmi-d6*fs/2}
+ 176n {cmi-d6*fs/2} 176.1n {cmi-d7*fs/2} 201n {cmi-d7*fs/2} 201.1n {cmi-d8*fs/2} 226n {cmi-d8*fs/2} 226.1n {cmi-d9*fs/2}
+ 251n {cmi-d9*fs/2} 251.1n {cmi-d10*fs/2} 276n {cmi-d10*fs/2} 276.1n {cmi-d11*fs/2} 301n {cmi-d11*fs/2} 301.1n {cmi-d12*fs/2}
+ 326n {cmi-d12*fs/2} 326.1n {cmi-d13*fs/2} 351n {cmi-d13*fs/2} 351.1n {cmi-d14*fs/2} 376n {cmi-d14*fs/2} 376.1n {cmi-d15*fs/2})
RINP vinps vinp 50
RINN vinns vinn 50

* device under test
XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads, sampling in phase 2 until just before CLK falls
* The driver inverts the source and delays it by about 0.1 ns, so the switches
* close 0.6 ns after CLK rises and start to open just after 24.8 ns in each cycle.
VLDS lds 0 pulse({vdd} 0 13n 100p 100p 11.7n 25n)
XLDD lds ld ldb vdda vssa tb_lddrv
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(voutp) v(voutn) v(vcm) i(VDDA) i(VCMS) v(clk)
tran 50p 400n
let vdiff = v(voutp) - v(voutn)

* offset from the zero-input sample of cycle 3
meas tran off find vdiff at=99.8n
let worst = 0
let cmworst = 0
let k = 4
while k < 16
  let tk = 25n*k + 24.8n
  let dk = 0
  if k = 4
    let dk = -0.95
  end
  if k = 5
    let dk = 0.77
  end
  if k = 6
    let dk = -0.60
  end
  if k = 7
    let dk = 0.43
  end
  if k = 8
    let dk = -0.26
  end
  if k = 9
    let dk = 0.09
  end
  if k = 10
    let dk = -0.09
  end
  if k = 11
    let dk = 0.26
  end
  if k = 12
    let dk = -0.43
  end
  if k = 13
    let dk = 0.60
  end
  if k = 14
    let dk = -0.77
  end
  if k = 15
    let dk = 0.95
  end
  meas tran vo find vdiff at=$&tk
  meas tran vc find v(voutp) at=$&tk
  meas tran vn find v(voutn) at=$&tk
  meas tran vr find v(vcm) at=$&tk
  let err = abs(vo - off - 8*dk*0.0625)
  let cme = abs((vc + vn)/2 - vr)
  echo "sample $&k input $&dk error_v $&err cm_error_v $&cme"
  if err > worst
    let worst = err
  end
  if cme > cmworst
    let cmworst = cme
  end
  let k = k + 1
end
let error_mv = worst*1000
let cm_error_mv = cmworst*1000
echo "error_mv = $&error_mv"
echo "cm_error_mv = $&cm_error_mv"

* end of phase 1: output held near VCM, stage 3 off (cycle 8, before CLK rises)
meas tran p1out find vdiff at=212.3n
meas tran p1cm find v(voutp) at=212.3n
meas tran p1idd find i(VDDA) at=212.3n
let p1_out_mv = p1out*1000
let p1_idd_ua = -p1idd*1e6
echo "p1_out_mv = $&p1_out_mv"
echo "p1_idd_ua = $&p1_idd_ua"

* analysis CPU time, for the CI log
rusage time
.endc
.end
