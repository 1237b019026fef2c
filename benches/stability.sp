* Pitra stability bench: ripple at the end of 40 ns amplify phases

.include circuits/pitra_core.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* CLK at the pin: one plain cycle, then four with the amplify phase held 40 ns,
* rising at 37.5, 90, 142.5 and 195 ns; the source is inverted by the driver
VCKS cks 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0 77.5n 0 77.6n {vdd}
+ 90n {vdd} 90.1n 0 130n 0 130.1n {vdd} 142.5n {vdd} 142.6n 0 182.5n 0 182.6n {vdd}
+ 195n {vdd} 195.1n 0 235n 0 235.1n {vdd})
XCKD cks clk vdda vssa tb_clkdrv

* an awake stage; the auto-zero hold of the sequencer ends at the first CLK fall
* The hold also ties TRIM to VCMB, which gives the operating point a DC path there.
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

* inputs: zero, a 1 mV output, full scale, then zero with the common mode 100 mV up
.param fs=0.0625 cmi={vdd/2} u={0.125m/2} a={0.95*fs/2} dc=0.1
VINPS vinps 0 pwl(0 {cmi} 78.5n {cmi} 78.6n {cmi+u} 131n {cmi+u} 131.1n {cmi+a} 183.5n {cmi+a} 183.6n {cmi+dc})
VINNS vinns 0 pwl(0 {cmi} 78.5n {cmi} 78.6n {cmi-u} 131n {cmi-u} 131.1n {cmi-a} 183.5n {cmi-a} 183.6n {cmi+dc})
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads: closed 0.6 ns after CLK rises, opened 0.1 ns before it falls
* The driver inverts the source and delays it by about 0.1 ns, so the closing
* edges lead by that much.
VLDS lds 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 24.8n 0 24.9n {vdd} 38n {vdd} 38.1n 0 77.3n 0 77.4n {vdd}
+ 90.5n {vdd} 90.6n 0 129.8n 0 129.9n {vdd} 143n {vdd} 143.1n 0 182.3n 0 182.4n {vdd}
+ 195.5n {vdd} 195.6n 0 235n 0)
XLDD lds ld ldb vdda vssa tb_lddrv
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(voutp) v(voutn)
tran 50p 236n
let vdiff = v(voutp) - v(voutn)
let vcmo = (v(voutp) + v(voutn))/2

* peak-to-peak over the last 5 ns of each held amplify phase
* The windows end 0.5 ns before CLK falls, ahead of the next-stage switch opening.
let tend = vector(4)
let tend[0] = 77n
let tend[1] = 129.5n
let tend[2] = 182n
let tend[3] = 234.5n
let worst = 0
let k = 0
while k < 4
  let t1 = tend[k]
  let tm = t1 - 5n
  meas tran ppd pp vdiff from=$&tm to=$&t1
  meas tran ppc pp vcmo from=$&tm to=$&t1
  let ppd_mv = 1000*ppd
  let ppc_mv = 1000*ppc
  echo "case $&k differential $&ppd_mv mV, common mode $&ppc_mv mV"
  if ppd_mv > worst
    let worst = ppd_mv
  end
  if ppc_mv > worst
    let worst = ppc_mv
  end
  let k = k + 1
end
let ripple_mv = worst
echo "ripple_mv = $&ripple_mv"

* analysis CPU time, for the CI log
rusage time
.endc
.end
