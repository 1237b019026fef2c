* Pitra power bench: 8 cycles of a full-scale sequence after 4 cycles of start

.include circuits/pitra_core.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* clock, low (sampling) first
VCKS cks 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
XCKD cks clk vdda vssa tb_clkdrv

* an awake stage; the auto-zero hold of the sequencer ends at the first CLK fall
* The hold also ties TRIM to VCMB, which gives the operating point a DC path there.
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

* inputs: full scale, alternating sign every cycle from cycle 1
.param fs=0.0625 cmi={vdd/2} a={0.95*fs/2}
VINPS vinps 0 pulse({cmi-a} {cmi+a} 26n 100p 100p 24.9n 50n)
VINNS vinns 0 pulse({cmi+a} {cmi-a} 26n 100p 100p 24.9n 50n)
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads
* Their clock driver runs from its own bench supply, so its power is not counted.
VLDP ldp 0 {vdd}
* The driver inverts the source and delays it by about 0.1 ns, so the switches
* close 0.6 ns after CLK rises and start to open just after 24.8 ns in each cycle.
VLDS lds 0 pulse({vdd} 0 13n 100p 100p 11.7n 25n)
XLDD lds ld ldb ldp vssa tb_lddrv
XLP voutp ld ldb ldp vssa tb_load
XLN voutn ld ldb ldp vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4
save i(VDDA) i(VCMS) v(vcms) v(vdda)
tran 50p 300n
let pvdda = -v(vdda)*i(VDDA)
let pvcm = -v(vcms)*i(VCMS)

* The sequencer's supply is left out: it runs as RTL here.
meas tran pa avg pvdda from=100n to=300n
meas tran pcm avg pvcm from=100n to=300n
let p_mw = 1000*(pa + pcm)
let p_vcm_uw = 1e6*pcm
echo "p_vcm_uw = $&p_vcm_uw"
echo "p_mw = $&p_mw"

* analysis CPU time, for the CI log
rusage time
.endc
.end
