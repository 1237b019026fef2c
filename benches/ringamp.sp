* Pitra ring amplifier bench: one half in closed loop, full- and quarter-scale steps

.include circuits/ringamp.spice
.include circuits/dzbias.spice
.include circuits/capnet.spice
.include circuits/sampler.spice
.include circuits/clkgen.spice
.include circuits/bias.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VDRV vdrv 0 {vdd}
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* CLK at the pin, as in the settle bench: amplify held 40 ns in the measured
* cycles, rising at 62.5, 115, 192.5 and 245 ns
VCKS cks 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 25n 0 25.1n {vdd} 37.5n {vdd} 37.6n 0 50n 0 50.1n {vdd}
+ 62.5n {vdd} 62.6n 0 102.5n 0 102.6n {vdd} 115n {vdd} 115.1n 0 155n 0 155.1n {vdd}
+ 167.5n {vdd} 167.6n 0 180n 0 180.1n {vdd} 192.5n {vdd} 192.6n 0 232.5n 0 232.6n {vdd}
+ 245n {vdd} 245.1n 0 285n 0 285.1n {vdd})
XCKD cks clk vdrv vssa tb_clkdrv

* an awake stage, held in auto-zero until the first CLK fall
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)

* phases, power switch, VCMB and dead-zone bias of the stage
Xclk clk pwr_en az_hold p1 p1b p1e p1eb p2 p2b az azb en enb hold holdb vdda vssa clkgen
Xbias vdda vddr vcmb vout vdum pwr_en vssa bias
Xdz dzbp dzbn pwr_en vddr vdda vssa dzbias
XCD1 vddr vssa cap_cmim w=25.8u l=25.8u
XCD2 vddr vssa cap_cmim w=25.8u l=25.8u

* inputs, as the settle bench: -FS, +FS, -FS, -FS/4, +FS/4, -FS/4
.param fs=0.0625 cmi={vdd/2} a={fs/2} q={fs/8}
VINPS vinps 0 pwl(0 {cmi} 26n {cmi} 26.1n {cmi-a} 51n {cmi-a} 51.1n {cmi+a} 103.5n {cmi+a} 103.6n {cmi-a}
+ 156n {cmi-a} 156.1n {cmi-q} 181n {cmi-q} 181.1n {cmi+q} 233.5n {cmi+q} 233.6n {cmi-q})
VINNS vinns 0 pwl(0 {cmi} 26n {cmi} 26.1n {cmi+a} 51n {cmi+a} 51.1n {cmi-a} 103.5n {cmi-a} 103.6n {cmi+a}
+ 156n {cmi+a} 156.1n {cmi+q} 181n {cmi+q} 181.1n {cmi-q} 233.5n {cmi-q} 233.6n {cmi+q})
RINP vinps vinp 50
RINN vinns vinn 50

* the half under test, with the real sampler and bottom-plate short
Xsamp vinp vinn botp botn p1 p1b p2 p2b vdda vssa sampler
Xcap botp sum vout vcm p1e p1eb vdda vssa capnet
Xra sum vout vcmb dzbp dzbn az azb en enb vddr_half vdda vssa ringamp
VHALF vddr vddr_half 0

* the other half's capacitors, its summing node held where its own loop holds it
* Its Cs, Cbp and their wiring must match this half's, or the bottom-plate
* short moves this half's plate by a different share of the input.
XCAPN botn sumn vcm vcm p1e p1eb vdda vssa capnet
VSUMN sumn 0 {vdd/2}

* next-stage load, its switch driven as in the settle bench
VLDS lds 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 24.8n 0 24.9n {vdd} 38n {vdd} 38.1n 0 49.8n 0 49.9n {vdd}
+ 63n {vdd} 63.1n 0 102.3n 0 102.4n {vdd} 115.5n {vdd} 115.6n 0 154.8n 0 154.9n {vdd}
+ 168n {vdd} 168.1n 0 179.8n 0 179.9n {vdd} 193n {vdd} 193.1n 0 232.3n 0 232.4n {vdd}
+ 245.5n {vdd} 245.6n 0 285n 0)
XLDD lds ld ldb vdrv vssa tb_lddrv
XL vout ld ldb vdrv vssa tb_load

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vout) v(vcm) v(clk) v(p2) i(VDDA) i(VHALF)
tran 50p 286n

* supply current over the first 40 MS/s cycle after the hold
meas tran vdda_avg avg i(VDDA) from=25n to=50n
meas tran half_avg avg i(VHALF) from=25n to=50n
let i_vdda = -vdda_avg
let i_half = half_avg
print i_vdda
print i_half

* twice the half's output, so the 1 mV band of the differential stage applies
let vdiff = 2*(v(vout) - v(vcm))
wrdata ringamp_wave.txt vdiff v(clk) v(p2)

* analysis CPU time, for the CI log
rusage time
.endc
.end
