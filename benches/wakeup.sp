* Pitra wake-up bench: PD released at a CLK edge, 26 cycles with the sequencer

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

* reset pulse at the start, power-down released at the CLK falling edge at 100 ns
VRST rstin 0 pwl(0 0 20n 0 20.1n {vddd})
RRST rstin rst_n 50
VPD pdin 0 pwl(0 {vddd} 100n {vddd} 100.1n 0)
RPD pdin pd 50

* inputs: +0.8 and -0.8 of full scale on alternate cycles, so a wrong state shows
.param fs=0.0625 cmi={vdd/2} a={0.8*fs/2}
VINPS vinps 0 pulse({cmi+a} {cmi-a} 26n 100p 100p 24.9n 50n)
VINNS vinns 0 pulse({cmi-a} {cmi+a} 26n 100p 100p 24.9n 50n)
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pd rst_n ready vdda vssa vddd 0 pitra
XCR ready 0 cap_cmim w=5u l=5u

* next-stage loads
* The driver inverts the source and delays it by about 0.1 ns, so the switches
* close 0.6 ns after CLK rises and start to open just after 24.8 ns in each cycle.
VLDS lds 0 pulse({vdd} 0 13n 100p 100p 11.7n 25n)
XLDD lds ld ldb vdda vssa tb_lddrv
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

.control
set num_threads=1
* KLU, because the sequencer's cells triple the device count
option method=gear reltol=1e-4 klu
save v(voutp) v(voutn) v(vcm) v(ready) v(clk)
* Stop 26 CLK falls after the release. The outputs of each cycle are judged
* against cycles 25 and 26, six past the specification's limit of 20.
* A 200 ps step limit in place of the default 50 ps saves about a third of the
* run time and moves the sampled outputs by less than 0.04 mV at tt and ff_cold.
tran 50p 727n 0 200p

* waveforms for benches/measure.py cycles
wrdata cycles_wave.txt v(voutp) v(voutn) v(vcm) v(ready) v(clk)

* analysis CPU time, for the CI log
rusage time
.endc
.end
