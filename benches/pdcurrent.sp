* Pitra power-down current bench: every pin but the grounds, CLK running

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

* clock from its own bench supply, so its driver is not counted
VCKP vckp 0 {vdd}
VCKS cks 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
XCKD cks clk vckp vssa tb_clkdrv

* power-down requested, sequencer out of reset
VPD pdin 0 {vddd}
RPD pdin pd 50
VRST rstin 0 {vddd}
RRST rstin rst_n 50

* inputs at mid-supply
.param cmi={vdd/2}
VINPS vinps 0 {cmi}
VINNS vinns 0 {cmi}
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pd rst_n ready vdda vssa vddd 0 pitra
XCR ready 0 cap_cmim w=5u l=5u

* next-stage loads, still sampling
* The driver inverts the source and delays it by about 0.1 ns, so the switches
* close 0.6 ns after CLK rises and start to open just after 24.8 ns in each cycle.
VLDS lds 0 pulse({vdd} 0 13n 100p 100p 11.7n 25n)
XLDD lds ld ldb vckp vssa tb_lddrv
XLP voutp ld ldb vckp vssa tb_load
XLN voutn ld ldb vckp vssa tb_load

.control
set num_threads=1
* KLU, because the sequencer's cells triple the device count
option method=gear reltol=1e-4 klu
save i(VDDA) i(VDDD) i(VCMS) i(VINPS) i(VINNS)
tran 50p 550n

* 10 cycles after 300 ns; VDDD carries the sequencer's cells and buffers
meas tran ia avg i(VDDA) from=300n to=550n
meas tran id avg i(VDDD) from=300n to=550n
meas tran ic avg i(VCMS) from=300n to=550n
meas tran ip avg i(VINPS) from=300n to=550n
meas tran in avg i(VINNS) from=300n to=550n
let vdda_ua = -1e6*ia
let vddd_ua = -1e6*id
let vcm_ua = -1e6*ic
let vinp_ua = -1e6*ip
let vinn_ua = -1e6*in
* a pin that returns current still counts against the limit
let i_ua = abs(vdda_ua) + abs(vddd_ua) + abs(vcm_ua) + abs(vinp_ua) + abs(vinn_ua)
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "vcm_ua = $&vcm_ua"
echo "vinp_ua = $&vinp_ua"
echo "vinn_ua = $&vinn_ua"
echo "i_ua = $&i_ua"

* analysis CPU time, for the CI log
rusage time
.endc
.end
