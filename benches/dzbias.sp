* Pitra dead-zone bias start-up bench

.include circuits/bias.spice

* supplies
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* power-down released at 20 ns, through the source impedance of a logic driver
VPWRS pwrs 0 pwl(0 0 20n 0 20.1n {vdd})
RPWR pwrs pwr_en 50

* power switch and VDDR decoupling of the stage
XBIAS vdda vddr vcmb outp outn pwr_en vssa bias
XCD vddr vssa cap_cmim w=51.6u l=51.6u
XCLP outp vssa cap_cmim w=18.26u l=18.26u
XCLN outn vssa cap_cmim w=18.26u l=18.26u

XDZ dzbp dzbn pwr_en vddr vdda vssa dzbias

* bias inputs of the two ring-amplifier halves
XLP1 x1 dzbp vddr vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLP2 x2 dzbp vddr vdda sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XLN1 y1 dzbn vssa vssa sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XLN2 y2 dzbn vssa vssa sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
RX1 x1 vssa 20k
RX2 x2 vssa 20k
RY1 vddr y1 20k
RY2 vddr y2 20k

.control
set num_threads=1
option method=gear reltol=1e-4
save v(dzbp) v(dzbn) v(vddr) v(pwr_en)
tran 100p 420n

* final bias, and the last entry of each line into a 1 % band around it
let vsg = v(vddr) - v(dzbp)
meas tran vsg_final avg vsg from=400n to=420n
meas tran vgs_final avg v(dzbn) from=400n to=420n
let excess_p = abs(vsg - vsg_final) - 0.01*vsg_final
let excess_n = abs(v(dzbn) - vgs_final) - 0.01*vgs_final
meas tran t_p when excess_p=0 cross=last
meas tran t_n when excess_n=0 cross=last

* time from the release of power-down
let start_ns = 1e9*(max(t_p, t_n) - 20n)
let vsg_mv = 1e3*vsg_final
let vgs_mv = 1e3*vgs_final
echo "start_ns = $&start_ns"
echo "vsg_mv = $&vsg_mv"
echo "vgs_mv = $&vgs_mv"

* analysis CPU time, for the CI log
rusage time
.endc
.end
