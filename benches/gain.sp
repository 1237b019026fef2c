* Pitra gain bench: plus and minus 0.9 of full scale on consecutive cycles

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

* inputs: -0.9, +0.9 and -0.9 of full scale in cycles 1 to 3
* Cycle 1 is not measured. It leaves the opposite output on the next-stage load
* ahead of cycle 2, as cycle 2 does ahead of cycle 3, because the outputs at the
* unsettled corners depend on what the load held.
.param fs=0.0625 cmi={vdd/2} a={0.9*fs/2}
VINPS vinps 0 pwl(0 {cmi} 26n {cmi} 26.1n {cmi-a} 51n {cmi-a} 51.1n {cmi+a} 76n {cmi+a} 76.1n {cmi-a})
VINNS vinns 0 pwl(0 {cmi} 26n {cmi} 26.1n {cmi+a} 51n {cmi+a} 51.1n {cmi-a} 76n {cmi-a} 76.1n {cmi+a})
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads
* The driver inverts the source and delays it by about 0.1 ns, so the switches
* close 0.6 ns after CLK rises and start to open just after 24.8 ns in each cycle.
VLDS lds 0 pulse({vdd} 0 13n 100p 100p 11.7n 25n)
XLDD lds ld ldb vdda vssa tb_lddrv
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(voutp) v(voutn) v(vcm) i(VDDA)
* A 50 ps step limit in place of the default 20 ps saves about 40 % of the run
* time and moves error_pct by less than 0.001 % at tt.
tran 20p 100n 0 50p
let vdiff = v(voutp) - v(voutn)

* outputs at the CLK falling edges of cycles 2 and 3
meas tran vpos find vdiff at=74.8n
meas tran vneg find vdiff at=99.8n
let gain = (vpos - vneg)/(2*0.9*0.0625)
let error_pct = 100*(gain/8 - 1)
echo "error_pct = $&error_pct"

* end of phase 1 in cycle 3: outputs held at VCM, stage 3 off
meas tran p1out find vdiff at=87.3n
meas tran p1cmp find v(voutp) at=87.3n
meas tran p1cmn find v(voutn) at=87.3n
meas tran p1vcm find v(vcm) at=87.3n
meas tran p1idd find i(VDDA) at=87.3n
let p1_out_mv = 1000*p1out
let p1_cm_mv = 1000*((p1cmp + p1cmn)/2 - p1vcm)
let p1_idd_ua = -1e6*p1idd
echo "p1_out_mv = $&p1_out_mv"
echo "p1_cm_mv = $&p1_cm_mv"
echo "p1_idd_ua = $&p1_idd_ua"

* analysis CPU time, for the CI log
rusage time
.endc
.end
