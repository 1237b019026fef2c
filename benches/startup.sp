* Pitra start-up bench: supplies ramped from zero with reset held low

.include circuits/pitra_core.spice
.include build/sequencer/pitra_sequencer_cells.spice
.include circuits/pitra.spice
.include benches/fixture.spice

* supplies ramped from zero in 200 ns; VCM follows VDDA
VDDA vdda 0 pwl(0 0 200n {vdd})
VDDD vddd 0 pwl(0 0 200n {vddd})
VSSA vssa 0 0
VCMS vcms 0 pwl(0 0 200n {vdd/2})
RCM vcms vcm 50

* clock, low (sampling) first; its driver runs from the ramping supply
VCKS cks 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
XCKD cks clk vdda vssa tb_clkdrv

* reset held low through the ramp, power-down never requested
VRST rstin 0 pwl(0 0 200n 0 200.1n {vddd})
RRST rstin rst_n 50
VPD pdin 0 0
RPD pdin pd 50

* inputs: +0.8 and -0.8 of full scale on alternate cycles, so a wrong state shows
.param fs=0.0625 a={0.8*fs/2}
VSGN sgn 0 pulse(1 -1 26n 100p 100p 24.9n 50n)
BINP vinps 0 v=v(vcms) + {a}*v(sgn)
BINN vinns 0 v=v(vcms) - {a}*v(sgn)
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
save v(voutp) v(voutn) v(vcm) v(ready) v(clk) v(vddd) v(xdut.pwr_en) v(xdut.az_hold)
* Stop 26 CLK falls after RST_N rises. The outputs of each cycle are judged
* against cycles 25 and 26, six past the specification's limit of 20.
* A 200 ps step limit in place of the default 50 ps saves about a third of the
* run time and moves the sampled outputs by less than 0.04 mV at tt and ff_cold.
tran 50p 827n 0 200p

* stop unless the sequencer outputs sit at their reset levels at the end of the ramp
* A wrong or undecided state would otherwise only shift the cycle count.
meas tran ramp_supply find v(vddd) at=199n
meas tran ramp_pwr_en find v(xdut.pwr_en) at=199n
meas tran ramp_az_hold find v(xdut.az_hold) at=199n
meas tran ramp_ready find v(ready) at=199n
let reset_wrong = (ramp_pwr_en gt 0.1*ramp_supply) + (ramp_az_hold lt 0.9*ramp_supply) + (ramp_ready gt 0.1*ramp_supply)
echo "reset_wrong = $&reset_wrong"
if reset_wrong > 0
  echo "Error: the sequencer is not in reset at the end of the supply ramp"
end

* waveforms for benches/measure.py cycles
wrdata cycles_wave.txt v(voutp) v(voutn) v(vcm) v(ready) v(clk)

* analysis CPU time, for the CI log
rusage time
.endc
.end
