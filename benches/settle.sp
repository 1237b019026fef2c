* Pitra settle bench: full- and quarter-scale steps from the opposite output

.include circuits/pitra_core.spice
.include circuits/ringamp.spice
.include circuits/dzbias.spice
.include circuits/capnet.spice
.include circuits/sampler.spice
.include circuits/cmfb.spice
.include circuits/bias.spice
.include circuits/clkgen.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* CLK at the pin: 25 ns cycles, with the amplify phase held 40 ns in the
* measured cycles 2, 3, 5 and 6 (rising at 62.5, 115, 192.5 and 245 ns)
* The source is inverted by the driver.
VCKS cks 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0 50n 0 50.1n {vdd}
+ 62.5n {vdd} 62.6n 0 102.5n 0 102.6n {vdd} 115n {vdd} 115.1n 0 155n 0 155.1n {vdd}
+ 167.5n {vdd} 167.6n 0 180n 0 180.1n {vdd} 192.5n {vdd} 192.6n 0 232.5n 0 232.6n {vdd}
+ 245n {vdd} 245.1n 0 285n 0 285.1n {vdd})
XCKD cks clk vdda vssa tb_clkdrv

* an awake stage; the auto-zero hold of the sequencer ends at the first CLK fall
* The hold also ties TRIM to VCMB, which gives the operating point a DC path there.
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

* inputs, changed 1 ns into each phase 1: -FS, +FS, -FS, -FS/4, +FS/4, -FS/4
.param fs=0.0625 cmi={vdd/2} a={fs/2} q={fs/8}
VINPS vinps 0 pwl(0 {cmi} 26n {cmi} 26.1n {cmi-a} 51n {cmi-a} 51.1n {cmi+a} 103.5n {cmi+a} 103.6n {cmi-a}
+ 156n {cmi-a} 156.1n {cmi-q} 181n {cmi-q} 181.1n {cmi+q} 233.5n {cmi+q} 233.6n {cmi-q})
VINNS vinns 0 pwl(0 {cmi} 26n {cmi} 26.1n {cmi+a} 51n {cmi+a} 51.1n {cmi-a} 103.5n {cmi-a} 103.6n {cmi+a}
+ 156n {cmi+a} 156.1n {cmi+q} 181n {cmi+q} 181.1n {cmi-q} 233.5n {cmi-q} 233.6n {cmi+q})
RINP vinps vinp 50
RINN vinns vinn 50

XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads: closed 0.6 ns after CLK rises, opened 0.1 ns before it falls
* The driver inverts the source and delays it by about 0.1 ns, so the closing
* edges lead by that much.
VLDS lds 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 24.8n 0 24.9n {vdd} 38n {vdd} 38.1n 0 49.8n 0 49.9n {vdd}
+ 63n {vdd} 63.1n 0 102.3n 0 102.4n {vdd} 115.5n {vdd} 115.6n 0 154.8n 0 154.9n {vdd}
+ 168n {vdd} 168.1n 0 179.8n 0 179.9n {vdd} 193n {vdd} 193.1n 0 232.3n 0 232.4n {vdd}
+ 245.5n {vdd} 245.6n 0 285n 0)
XLDD lds ld ldb vdda vssa tb_lddrv
XLP voutp ld ldb vdda vssa tb_load
XLN voutn ld ldb vdda vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(voutp) v(voutn) v(clk) v(xdut.p2)
tran 50p 286n

* waveforms for benches/measure.py settle
let vdiff = v(voutp) - v(voutn)
wrdata settle_wave.txt vdiff v(clk) v(xdut.p2)

* analysis CPU time, for the CI log
rusage time
.endc
.end
