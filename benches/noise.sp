* Pitra noise bench: input-referred noise estimate at 125 C

* This is an estimate from .noise at two held operating points, because ngspice
* has no periodic noise analysis and its devices are silent in a transient.
* benches/noise.py integrates the spectra written here and prints the figures.

.include circuits/pitra_core.spice
.include benches/fixture.spice

* supplies and references
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VCMS vcms 0 {vdd/2}
RCM vcms vcm 50 noisy=0

* inputs at mid-supply
* Bench resistors are silent so that only the stage's own noise is counted.
VINPS vinps 0 dc {vdd/2} ac 1
VINNS vinns 0 {vdd/2}
RINP vinps vinp 50 noisy=0
RINN vinns vinn 50 noisy=0

* clock pin through the inverter, held by a DC level
* The source high gives CLK low (phase 1); it is altered to 0 for phase 2.
VCKS cks 0 {vdd}
XCKD cks clk vdda vssa tb_clkdrv

* logic levels of an awake stage
VPWR pwr_en 0 {vdd}
VAZH az_hold 0 0

* device under test
XDUT vinp vinn voutp voutn vcm clk pwr_en az_hold vdda vssa pitra_core

* next-stage loads, 0.5 pF a side, connected in phase 2 only
* The silent resistor stands in for the sampling switch, whose kT/C the script adds.
RLDP voutp holdp 1e12 noisy=0
RLDN voutn holdn 1e12 noisy=0
XCLP holdp vssa cap_cmim w=18.26u l=18.26u
XCLN holdn vssa cap_cmim w=18.26u l=18.26u

* DC paths for the floating nodes
* Each is a VCCS, which is noiseless, strong enough to beat the junction leakage
* at 125 C, and has its pole well below the integration band. The summing node is
* pulled toward its phase 1 charge balance through a noiseless reference, so the
* output is not loaded and phase 2 settles where the loop leaves it.
ERP1 rp1 0 xdut.botp vinp 0.8889
ERP2 rp2 rp1 voutp vcm 0.1111
VRP refp rp2 {vdd/2}
ERN1 rn1 0 xdut.botn vinn 0.8889
ERN2 rn2 rn1 voutn vcm 0.1111
VRN refn rn2 {vdd/2}
GSP xdut.sump refp xdut.sump refp 900n
GSN xdut.sumn refn xdut.sumn refn 900n
GBP xdut.botp vinp xdut.botp vinp 1u
GBN xdut.botn vinn xdut.botn vinn 1u
GTR xdut.trim xdut.vcmb xdut.trim xdut.vcmb 100n

* island charge referred to the input, one half each
* vq = (Cisl/Cs) v(sum) - v(bot) - (Cf/Cs) v(out), with gains set from the
* operating point before the noise run. The E sources are noiseless.
EQ1P q1p 0 xdut.sump 0 1
EQ2P q2p q1p 0 xdut.botp 1
EQ3P qp q2p voutp 0 -0.125
EQ1N q1n 0 xdut.sumn 0 1
EQ2N q2n q1n 0 xdut.botn 1
EQ3N qn q2n voutn 0 -0.125

.control
set num_threads=1
option method=gear reltol=1e-4

* phase 1 operating point
op
let vsum_p = v(xdut.sump)
let vsum_n = v(xdut.sumn)
let vout_p = v(voutp)
let vtrim = v(xdut.trim)
echo "phase 1: sump $&vsum_p sumn $&vsum_n voutp $&vout_p trim $&vtrim"
set trip_p = "$&vsum_p"
set trip_n = "$&vsum_n"

* sum the sampling units of each half
let cs_p = @c.xdut.xcapp.xcs1.c1[capacitance] + @c.xdut.xcapp.xcs2.c1[capacitance]
let cs_p = cs_p + @c.xdut.xcapp.xcs3.c1[capacitance] + @c.xdut.xcapp.xcs4.c1[capacitance]
let cs_p = cs_p + @c.xdut.xcapp.xcs5.c1[capacitance] + @c.xdut.xcapp.xcs6.c1[capacitance]
let cs_p = cs_p + @c.xdut.xcapp.xcs7.c1[capacitance] + @c.xdut.xcapp.xcs8.c1[capacitance]
let cs_n = @c.xdut.xcapn.xcs1.c1[capacitance] + @c.xdut.xcapn.xcs2.c1[capacitance]
let cs_n = cs_n + @c.xdut.xcapn.xcs3.c1[capacitance] + @c.xdut.xcapn.xcs4.c1[capacitance]
let cs_n = cs_n + @c.xdut.xcapn.xcs5.c1[capacitance] + @c.xdut.xcapn.xcs6.c1[capacitance]
let cs_n = cs_n + @c.xdut.xcapn.xcs7.c1[capacitance] + @c.xdut.xcapn.xcs8.c1[capacitance]
let cf_p = @c.xdut.xcapp.xcf.c1[capacitance]
let cf_n = @c.xdut.xcapn.xcf.c1[capacitance]

* add the stage-1 gates, the auto-zero switch and the wire
let cg_p = @n.xdut.xrap.xm1n.nsg13_lv_nmos[cgg] + @n.xdut.xrap.xm1p.nsg13_lv_pmos[cgg]
let cg_p = cg_p + @n.xdut.xrap.xmazn.nsg13_lv_nmos[cdd] + @n.xdut.xrap.xmazp.nsg13_lv_pmos[cdd]
let cg_p = cg_p + @c.xdut.xcapp.xwsum.c1[capacitance]
let cg_n = @n.xdut.xran.xm1n.nsg13_lv_nmos[cgg] + @n.xdut.xran.xm1p.nsg13_lv_pmos[cgg]
let cg_n = cg_n + @n.xdut.xran.xmazn.nsg13_lv_nmos[cdd] + @n.xdut.xran.xmazp.nsg13_lv_pmos[cdd]
let cg_n = cg_n + @c.xdut.xcapn.xwsum.c1[capacitance]
let cisl_p = cs_p + cf_p + cg_p
let cisl_n = cs_n + cf_n + cg_n
echo "island p: cs $&cs_p cf $&cf_p other $&cg_p total $&cisl_p"
echo "island n: cs $&cs_n cf $&cf_n other $&cg_n total $&cisl_n"
let cload = @c.xclp.c1[capacitance]
echo "cs $&cs_p $&cs_n" > noise_caps.txt
echo "cf $&cf_p $&cf_n" >> noise_caps.txt
echo "cisl $&cisl_p $&cisl_n" >> noise_caps.txt
echo "cload $&cload $&cload" >> noise_caps.txt

* set the charge gains of each half
let kisl_p = cisl_p/cs_p
let kisl_n = cisl_n/cs_n
let kf_p = -cf_p/cs_p
let kf_n = -cf_n/cs_n
alter eq1p gain = $&kisl_p
alter eq1n gain = $&kisl_n
alter eq3p gain = $&kf_p
alter eq3n gain = $&kf_n

* phase 1 noise of the island charge, differential
* Plots are named in order: noise1 and noise2 here, then noise3 to noise6.
noise v(qp,qn) vinps dec 20 1k 100g 1
setplot noise1
wrdata noise_p1.txt onoise_spectrum
setplot noise2
print all > noise_p1_parts.txt

* phase 1 noise of the summing node alone, for comparison
noise v(xdut.sump) vinps dec 20 1k 100g
setplot noise3
wrdata noise_p1sum.txt onoise_spectrum

* phase 2 at the settled point, load connected
alter vrp dc = $trip_p
alter vrn dc = $trip_n
alter vcks dc = 0
alter rldp resistance = 1
alter rldn resistance = 1
op
let vsum_p2 = v(xdut.sump)
let vout_p2 = v(voutp)
let vout_n2 = v(voutn)
let vtrim2 = v(xdut.trim)
echo "phase 2: sump $&vsum_p2 voutp $&vout_p2 voutn $&vout_n2 trim $&vtrim2"
noise v(voutp,voutn) vinps dec 20 1k 100g 1
setplot noise5
wrdata noise_p2.txt onoise_spectrum
setplot noise6
print all > noise_p2_parts.txt

* analysis CPU time, for the CI log
rusage time
.endc
.end
