* Load-clock driver testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../benches/fixture.spice

* supply and a mid-supply output
VDDA VDDA 0 {vdd}
VOUT OUT 0 {vdd/2}

* bench source, as in the decks
VLDS LDS 0 PULSE({vdd} 0 13n 100p 100p 11.7n 25n)

* driver and both next-stage loads
XLDD LDS LD LDB VDDA 0 tb_lddrv
XLP OUT LD LDB VDDA 0 tb_load
XLN OUT LD LDB VDDA 0 tb_load

.options method=gear reltol=1e-4
.tran 2p 55n

.control
set num_threads=1
save v(vdda) v(lds) v(ld) v(ldb)
echo "lddrv_tb: running transient"
run

let half = 0.5*v(vdda)[0]
let low = 0.1*v(vdda)[0]
let high = 0.9*v(vdda)[0]

echo "lddrv_tb: delay from the source, second cycle"
meas tran src_fall when v(lds)=$&half fall=2
meas tran src_rise when v(lds)=$&half rise=2
meas tran ld_rise when v(ld)=$&half rise=2
meas tran ld_fall when v(ld)=$&half fall=2
meas tran ldb_fall when v(ldb)=$&half fall=2
meas tran ldb_rise when v(ldb)=$&half rise=2
let close_ns = 1e9*(ld_rise - src_fall)
let open_ns = 1e9*(ld_fall - src_rise)
let skew_close_ps = 1e12*(ldb_fall - ld_rise)
let skew_open_ps = 1e12*(ldb_rise - ld_fall)

echo "lddrv_tb: 10 to 90 % edges"
meas tran ld_tr trig v(ld) val=$&low rise=2 targ v(ld) val=$&high rise=2
meas tran ld_tf trig v(ld) val=$&high fall=2 targ v(ld) val=$&low fall=2
meas tran ldb_tr trig v(ldb) val=$&low rise=2 targ v(ldb) val=$&high rise=2
meas tran ldb_tf trig v(ldb) val=$&high fall=2 targ v(ldb) val=$&low fall=2
let edge_min_ps = 1e12*min(min(ld_tr, ld_tf), min(ldb_tr, ldb_tf))
let edge_max_ps = 1e12*max(max(ld_tr, ld_tf), max(ldb_tr, ldb_tf))

echo "lddrv_tb: levels inside the phases"
meas tran ld_on find v(ld) at=45n
meas tran ldb_on find v(ldb) at=45n
meas tran ld_off find v(ld) at=35n
meas tran ldb_off find v(ldb) at=35n
let level_mv = 1000*max(max(abs(ld_on - v(vdda)[0]), abs(ldb_on)), max(abs(ld_off), abs(ldb_off - v(vdda)[0])))

echo "close_ns       $&close_ns"
echo "open_ns        $&open_ns"
echo "skew_close_ps  $&skew_close_ps"
echo "skew_open_ps   $&skew_open_ps"
echo "edge_min_ps    $&edge_min_ps"
echo "edge_max_ps    $&edge_max_ps"
echo "level_mv       $&level_mv"
if close_ns > 0.05 and close_ns < 0.15 and open_ns > 0.05 and open_ns < 0.15 and abs(skew_close_ps) < 60 and abs(skew_open_ps) < 60 and edge_min_ps > 60 and edge_max_ps < 200 and level_mv < 10
  echo "lddrv_tb: PASS"
else
  echo "lddrv_tb: FAIL"
end
.endc
.end
