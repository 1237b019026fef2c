* Pitra power bench: 8 cycles of a full-scale sequence once the sequencer is ready

.include circuits/pitra_core.spice
.include build/sequencer/pitra_sequencer_cells.spice
.include circuits/pitra.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* clock, low (sampling) first
VCKS cks 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
XCKD cks clk vdda vssa tb_clkdrv

* power-down released before the first CLK rise, so READY is high from 337.5 ns
* The operating point is taken in power-down, where the auto-zero hold ties
* TRIM to VCMB and gives it a DC path.
VPD pdin 0 pwl(0 {vddd} 1n {vddd} 1.1n 0)
RPD pdin pd 50
VRST rstin 0 {vddd}
RRST rstin rst_n 50

* inputs: full scale, alternating sign every cycle from cycle 1
.param fs=0.0625 cmi={vdd/2} a={0.95*fs/2}
VINPS vinps 0 pulse({cmi-a} {cmi+a} 26n 100p 100p 24.9n 50n)
VINNS vinns 0 pulse({cmi+a} {cmi-a} 26n 100p 100p 24.9n 50n)
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pd rst_n ready vdda vssa vddd 0 pitra
XCR ready 0 cap_cmim w=5u l=5u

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
* KLU, because the sequencer's cells triple the device count
option method=gear reltol=1e-4 klu
save i(VDDA) i(VDDD) i(VCMS) v(vcms) v(vdda) v(vddd) v(ready)
tran 50p 575n
let pvdda = -v(vdda)*i(VDDA)
let pvddd = -v(vddd)*i(VDDD)
let pvcm = -v(vcms)*i(VCMS)

* stop if READY is not high over the window
meas tran supply avg v(vddd) from=375n to=575n
meas tran ready_low min v(ready) from=375n to=575n
if ready_low < 0.9*supply
  echo "Error: READY is low in the power window"
end

* 8 cycles from the CLK fall at 375 ns
meas tran pa avg pvdda from=375n to=575n
meas tran pdig avg pvddd from=375n to=575n
meas tran pcm avg pvcm from=375n to=575n
let p_mw = 1000*(pa + pdig + pcm)
let p_vddd_uw = 1e6*pdig
let p_vcm_uw = 1e6*pcm
echo "p_vddd_uw = $&p_vddd_uw"
echo "p_vcm_uw = $&p_vcm_uw"
echo "p_mw = $&p_mw"

* analysis CPU time, for the CI log
rusage time
.endc
.end
