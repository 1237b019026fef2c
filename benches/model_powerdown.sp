* Pitra model: core current in power-down

.include circuits/pitra_core.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50

* clock from its own supply, so its driver is not counted
VCKP vckp 0 {vdd}
VCKS cks 0 pulse({vdd} 0 12.5n 100p 100p 12.4n 25n)
XCKD cks clk vckp vssa tb_clkdrv

* core held in power-down
VPWR pwr_en 0 0
VAZH az_hold 0 {vdd}

* inputs at mid-supply
VINPS vinp 0 {vdd/2}
VINNS vinn 0 {vdd/2}

XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core
XCLP voutp vssa cap_cmim w=18.26u l=18.26u
XCLN voutn vssa cap_cmim w=18.26u l=18.26u

.control
set num_threads=1
option method=gear reltol=1e-4
save i(VDDA) i(VCMS) i(VINPS) i(VINNS)
tran 100p 100n

* two cycles after the clock generator has settled
meas tran ia avg i(VDDA) from=50n to=100n
meas tran ic avg i(VCMS) from=50n to=100n
meas tran ip avg i(VINPS) from=50n to=100n
meas tran in avg i(VINNS) from=50n to=100n
let i_powerdown = abs(ia) + abs(ic) + abs(ip) + abs(in)
print i_powerdown
.endc
.end
