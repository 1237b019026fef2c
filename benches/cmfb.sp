* Pitra common-mode feedback sensing bench

.include circuits/clkgen.spice
.include circuits/bias.spice
.include benches/fixture.spice

* Supply the cell and its references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50
VPWR pwr_en 0 {vdd}

* Take VCMB from the bias cell, with the VDDR decoupling and a load
XBIAS vdda vddr vcmb outp outn pwr_en vssa bias
XCDEC vddr vssa cap_cmim w=51.6u l=51.6u
RLOAD vddr vssa 2k

* Drive the phases from the clock generator: held for 4 cycles, then 27 cycles of 25 ns, amplifying while CLK is high
* The source is inverted by the driver.
VCKS cks 0 pulse({vdd} 0 12.5n 0.1n 0.1n 12.4n 25n)
XCKD cks clk vdda vssa tb_clkdrv
VAZH az_hold 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
XCLK clk pwr_en az_hold p1 p1b p1e p1eb p2 p2b az azb en enb hold holdb vdda vssa clkgen

* Drive the outputs: a full-scale differential that changes sign at each amplify phase,
* and a common mode that steps to +30 mV at 262.5 ns and to -30 mV at 512.5 ns
VOCM ocm vcm pwl(0 0 262.5n 0 262.6n 30m 512.5n 30m 512.6n -30m)
VDIFP outps ocm pulse(-0.25 0.25 12.5n 0.1n 0.1n 24.9n 50n)
VDIFN outns ocm pulse(0.25 -0.25 12.5n 0.1n 0.1n 24.9n 50n)
ROUTP outps outp 100
ROUTN outns outn 100

* Load TRIM with the trim nMOS gates of the two ring amplifier halves
XMTP vssa trim vssa vssa sg13_lv_nmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMTN vssa trim vssa vssa sg13_lv_nmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u

XDUT outp outn trim vcm vcmb p1 p1b p2 p2b hold holdb vdda vssa cmfb

.control
set num_threads=1
option method=gear reltol=1e-4
save v(trim) v(vcmb) v(outp) v(outn) v(vcm)
tran 50p 775n

* Take the sensing error: TRIM against VCMB, less the output common mode against VCM
let err = 1000*((v(trim) - v(vcmb)) - ((v(outp) + v(outn))/2 - v(vcm)))

* Sample it 0.3 ns before each amplify phase ends, from the first one after the hold
let worst = 0
let k = 4
while k < 31
  let t = 25n*k + 24.7n
  meas tran e find err at=$&t
  echo "cycle $&k sensing error $&e mV"
  if abs(e) > worst
    let worst = abs(e)
  end
  let k = k + 1
end
let cm_error_mv = worst
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
