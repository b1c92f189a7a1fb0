* begam_clocks: delay, polarity and skew of every local phase
.include benches/phases.spice

Vddd vddd 0 {vddd}
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xdut p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd 0 begam_clocks

* switch gates in the modulator, 4.25 fF per um of gate at L = 0.3 um, counted from the cells
* p2dt also drives three nand3 inputs of the decoder, about 3 fF each.
Clp1t p1t 0 81f
Clp1b p1b 0 162f
Clp1dt p1dt 0 85f
Clp1db p1db 0 94f
Clp2t p2t 0 55f
Clp2b p2b 0 111f
Clp2dt p2dt 0 47f
Clp2db p2db 0 38f
Clp2rt p2rt 0 39f
Clp2rb p2rb 0 53f
Clclkc clkc 0 15f

.tran 0.02n 800n
.control
save v(vddd) v(p1) v(p1d) v(p2) v(p2d) v(p2r) v(p1t) v(p1b) v(p1dt) v(p1db) v(p2t) v(p2b) v(p2dt) v(p2db) v(p2rt) v(p2rb) v(clkc) vddd#branch
run
let half = 0.5*v(vddd)[0]

* input edges in the second clock
meas tran p1_in_rise when v(p1)=$&half rise=1 from=390.625n
meas tran p1_in_fall when v(p1)=$&half fall=1 from=390.625n
meas tran p1d_in_rise when v(p1d)=$&half rise=1 from=390.625n
meas tran p1d_in_fall when v(p1d)=$&half fall=1 from=390.625n
meas tran p2_in_rise when v(p2)=$&half rise=1 from=390.625n
meas tran p2_in_fall when v(p2)=$&half fall=1 from=390.625n
meas tran p2d_in_rise when v(p2d)=$&half rise=1 from=390.625n
meas tran p2d_in_fall when v(p2d)=$&half fall=1 from=390.625n
meas tran p2r_in_rise when v(p2r)=$&half rise=1 from=390.625n
meas tran p2r_in_fall when v(p2r)=$&half fall=1 from=390.625n

* delay_rise follows the rising edge of the input phase, whichever way the output goes

* p1t
meas tran p1t_after_rise when v(p1t)=$&half cross=1 from=$&p1_in_rise
meas tran p1t_after_fall when v(p1t)=$&half cross=1 from=$&p1_in_fall
meas tran p1t_high find v(p1t) at=468.8n
meas tran p1t_low find v(p1t) at=675.8n
let p1t_delay_rise_ns = 1e9*(p1t_after_rise - p1_in_rise)
let p1t_delay_fall_ns = 1e9*(p1t_after_fall - p1_in_fall)
let p1t_polarity = ((p1t_high gt half) and (p1t_low lt half)) - ((p1t_high lt half) and (p1t_low gt half))
print p1t_delay_rise_ns p1t_delay_fall_ns p1t_polarity

* p1b
meas tran p1b_after_rise when v(p1b)=$&half cross=1 from=$&p1_in_rise
meas tran p1b_after_fall when v(p1b)=$&half cross=1 from=$&p1_in_fall
meas tran p1b_high find v(p1b) at=468.8n
meas tran p1b_low find v(p1b) at=675.8n
let p1b_delay_rise_ns = 1e9*(p1b_after_rise - p1_in_rise)
let p1b_delay_fall_ns = 1e9*(p1b_after_fall - p1_in_fall)
let p1b_polarity = ((p1b_high gt half) and (p1b_low lt half)) - ((p1b_high lt half) and (p1b_low gt half))
print p1b_delay_rise_ns p1b_delay_fall_ns p1b_polarity

* p1dt
meas tran p1dt_after_rise when v(p1dt)=$&half cross=1 from=$&p1d_in_rise
meas tran p1dt_after_fall when v(p1dt)=$&half cross=1 from=$&p1d_in_fall
meas tran p1dt_high find v(p1dt) at=468.8n
meas tran p1dt_low find v(p1dt) at=675.8n
let p1dt_delay_rise_ns = 1e9*(p1dt_after_rise - p1d_in_rise)
let p1dt_delay_fall_ns = 1e9*(p1dt_after_fall - p1d_in_fall)
let p1dt_polarity = ((p1dt_high gt half) and (p1dt_low lt half)) - ((p1dt_high lt half) and (p1dt_low gt half))
print p1dt_delay_rise_ns p1dt_delay_fall_ns p1dt_polarity

* p1db
meas tran p1db_after_rise when v(p1db)=$&half cross=1 from=$&p1d_in_rise
meas tran p1db_after_fall when v(p1db)=$&half cross=1 from=$&p1d_in_fall
meas tran p1db_high find v(p1db) at=468.8n
meas tran p1db_low find v(p1db) at=675.8n
let p1db_delay_rise_ns = 1e9*(p1db_after_rise - p1d_in_rise)
let p1db_delay_fall_ns = 1e9*(p1db_after_fall - p1d_in_fall)
let p1db_polarity = ((p1db_high gt half) and (p1db_low lt half)) - ((p1db_high lt half) and (p1db_low gt half))
print p1db_delay_rise_ns p1db_delay_fall_ns p1db_polarity

* p2t
meas tran p2t_after_rise when v(p2t)=$&half cross=1 from=$&p2_in_rise
meas tran p2t_after_fall when v(p2t)=$&half cross=1 from=$&p2_in_fall
meas tran p2t_high find v(p2t) at=671.9n
meas tran p2t_low find v(p2t) at=468.8n
let p2t_delay_rise_ns = 1e9*(p2t_after_rise - p2_in_rise)
let p2t_delay_fall_ns = 1e9*(p2t_after_fall - p2_in_fall)
let p2t_polarity = ((p2t_high gt half) and (p2t_low lt half)) - ((p2t_high lt half) and (p2t_low gt half))
print p2t_delay_rise_ns p2t_delay_fall_ns p2t_polarity

* p2b
meas tran p2b_after_rise when v(p2b)=$&half cross=1 from=$&p2_in_rise
meas tran p2b_after_fall when v(p2b)=$&half cross=1 from=$&p2_in_fall
meas tran p2b_high find v(p2b) at=671.9n
meas tran p2b_low find v(p2b) at=468.8n
let p2b_delay_rise_ns = 1e9*(p2b_after_rise - p2_in_rise)
let p2b_delay_fall_ns = 1e9*(p2b_after_fall - p2_in_fall)
let p2b_polarity = ((p2b_high gt half) and (p2b_low lt half)) - ((p2b_high lt half) and (p2b_low gt half))
print p2b_delay_rise_ns p2b_delay_fall_ns p2b_polarity

* p2dt
meas tran p2dt_after_rise when v(p2dt)=$&half cross=1 from=$&p2d_in_rise
meas tran p2dt_after_fall when v(p2dt)=$&half cross=1 from=$&p2d_in_fall
meas tran p2dt_high find v(p2dt) at=671.9n
meas tran p2dt_low find v(p2dt) at=468.8n
let p2dt_delay_rise_ns = 1e9*(p2dt_after_rise - p2d_in_rise)
let p2dt_delay_fall_ns = 1e9*(p2dt_after_fall - p2d_in_fall)
let p2dt_polarity = ((p2dt_high gt half) and (p2dt_low lt half)) - ((p2dt_high lt half) and (p2dt_low gt half))
print p2dt_delay_rise_ns p2dt_delay_fall_ns p2dt_polarity

* p2db
meas tran p2db_after_rise when v(p2db)=$&half cross=1 from=$&p2d_in_rise
meas tran p2db_after_fall when v(p2db)=$&half cross=1 from=$&p2d_in_fall
meas tran p2db_high find v(p2db) at=671.9n
meas tran p2db_low find v(p2db) at=468.8n
let p2db_delay_rise_ns = 1e9*(p2db_after_rise - p2d_in_rise)
let p2db_delay_fall_ns = 1e9*(p2db_after_fall - p2d_in_fall)
let p2db_polarity = ((p2db_high gt half) and (p2db_low lt half)) - ((p2db_high lt half) and (p2db_low gt half))
print p2db_delay_rise_ns p2db_delay_fall_ns p2db_polarity

* p2rt
meas tran p2rt_after_rise when v(p2rt)=$&half cross=1 from=$&p2r_in_rise
meas tran p2rt_after_fall when v(p2rt)=$&half cross=1 from=$&p2r_in_fall
meas tran p2rt_high find v(p2rt) at=691.4n
meas tran p2rt_low find v(p2rt) at=468.8n
let p2rt_delay_rise_ns = 1e9*(p2rt_after_rise - p2r_in_rise)
let p2rt_delay_fall_ns = 1e9*(p2rt_after_fall - p2r_in_fall)
let p2rt_polarity = ((p2rt_high gt half) and (p2rt_low lt half)) - ((p2rt_high lt half) and (p2rt_low gt half))
print p2rt_delay_rise_ns p2rt_delay_fall_ns p2rt_polarity

* p2rb
meas tran p2rb_after_rise when v(p2rb)=$&half cross=1 from=$&p2r_in_rise
meas tran p2rb_after_fall when v(p2rb)=$&half cross=1 from=$&p2r_in_fall
meas tran p2rb_high find v(p2rb) at=691.4n
meas tran p2rb_low find v(p2rb) at=468.8n
let p2rb_delay_rise_ns = 1e9*(p2rb_after_rise - p2r_in_rise)
let p2rb_delay_fall_ns = 1e9*(p2rb_after_fall - p2r_in_fall)
let p2rb_polarity = ((p2rb_high gt half) and (p2rb_low lt half)) - ((p2rb_high lt half) and (p2rb_low gt half))
print p2rb_delay_rise_ns p2rb_delay_fall_ns p2rb_polarity

* clkc
meas tran clkc_after_rise when v(clkc)=$&half cross=1 from=$&p1d_in_rise
meas tran clkc_after_fall when v(clkc)=$&half cross=1 from=$&p1d_in_fall
meas tran clkc_high find v(clkc) at=468.8n
meas tran clkc_low find v(clkc) at=675.8n
let clkc_delay_rise_ns = 1e9*(clkc_after_rise - p1d_in_rise)
let clkc_delay_fall_ns = 1e9*(clkc_after_fall - p1d_in_fall)
let clkc_polarity = ((clkc_high gt half) and (clkc_low lt half)) - ((clkc_high lt half) and (clkc_low gt half))
print clkc_delay_rise_ns clkc_delay_fall_ns clkc_polarity

* 10 to 90% edges
let lo = 0.1*v(vddd)[0]
let hi = 0.9*v(vddd)[0]
let edge_max = 0
meas tran p1t_rise_s trig v(p1t) val=$&lo rise=1 td=390.625n targ v(p1t) val=$&hi rise=1 td=390.625n
meas tran p1t_fall_s trig v(p1t) val=$&hi fall=1 td=390.625n targ v(p1t) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p1t_rise_s, p1t_fall_s))
meas tran p1b_rise_s trig v(p1b) val=$&lo rise=1 td=390.625n targ v(p1b) val=$&hi rise=1 td=390.625n
meas tran p1b_fall_s trig v(p1b) val=$&hi fall=1 td=390.625n targ v(p1b) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p1b_rise_s, p1b_fall_s))
meas tran p1dt_rise_s trig v(p1dt) val=$&lo rise=1 td=390.625n targ v(p1dt) val=$&hi rise=1 td=390.625n
meas tran p1dt_fall_s trig v(p1dt) val=$&hi fall=1 td=390.625n targ v(p1dt) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p1dt_rise_s, p1dt_fall_s))
meas tran p1db_rise_s trig v(p1db) val=$&lo rise=1 td=390.625n targ v(p1db) val=$&hi rise=1 td=390.625n
meas tran p1db_fall_s trig v(p1db) val=$&hi fall=1 td=390.625n targ v(p1db) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p1db_rise_s, p1db_fall_s))
meas tran p2t_rise_s trig v(p2t) val=$&lo rise=1 td=390.625n targ v(p2t) val=$&hi rise=1 td=390.625n
meas tran p2t_fall_s trig v(p2t) val=$&hi fall=1 td=390.625n targ v(p2t) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p2t_rise_s, p2t_fall_s))
meas tran p2b_rise_s trig v(p2b) val=$&lo rise=1 td=390.625n targ v(p2b) val=$&hi rise=1 td=390.625n
meas tran p2b_fall_s trig v(p2b) val=$&hi fall=1 td=390.625n targ v(p2b) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p2b_rise_s, p2b_fall_s))
meas tran p2dt_rise_s trig v(p2dt) val=$&lo rise=1 td=390.625n targ v(p2dt) val=$&hi rise=1 td=390.625n
meas tran p2dt_fall_s trig v(p2dt) val=$&hi fall=1 td=390.625n targ v(p2dt) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p2dt_rise_s, p2dt_fall_s))
meas tran p2db_rise_s trig v(p2db) val=$&lo rise=1 td=390.625n targ v(p2db) val=$&hi rise=1 td=390.625n
meas tran p2db_fall_s trig v(p2db) val=$&hi fall=1 td=390.625n targ v(p2db) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p2db_rise_s, p2db_fall_s))
meas tran p2rt_rise_s trig v(p2rt) val=$&lo rise=1 td=390.625n targ v(p2rt) val=$&hi rise=1 td=390.625n
meas tran p2rt_fall_s trig v(p2rt) val=$&hi fall=1 td=390.625n targ v(p2rt) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p2rt_rise_s, p2rt_fall_s))
meas tran p2rb_rise_s trig v(p2rb) val=$&lo rise=1 td=390.625n targ v(p2rb) val=$&hi rise=1 td=390.625n
meas tran p2rb_fall_s trig v(p2rb) val=$&hi fall=1 td=390.625n targ v(p2rb) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(p2rb_rise_s, p2rb_fall_s))
meas tran clkc_rise_s trig v(clkc) val=$&lo rise=1 td=390.625n targ v(clkc) val=$&hi rise=1 td=390.625n
meas tran clkc_fall_s trig v(clkc) val=$&hi fall=1 td=390.625n targ v(clkc) val=$&lo fall=1 td=390.625n
let edge_max = max(edge_max, max(clkc_rise_s, clkc_fall_s))
let worst_edge_ns = 1e9*edge_max
print worst_edge_ns

* true against complement
let p1_skew_ns = 1e9*max(abs(p1t_after_rise - p1b_after_rise), abs(p1t_after_fall - p1b_after_fall))
print p1_skew_ns
let p1d_skew_ns = 1e9*max(abs(p1dt_after_rise - p1db_after_rise), abs(p1dt_after_fall - p1db_after_fall))
print p1d_skew_ns
let p2_skew_ns = 1e9*max(abs(p2t_after_rise - p2b_after_rise), abs(p2t_after_fall - p2b_after_fall))
print p2_skew_ns
let p2d_skew_ns = 1e9*max(abs(p2dt_after_rise - p2db_after_rise), abs(p2dt_after_fall - p2db_after_fall))
print p2d_skew_ns
let p2r_skew_ns = 1e9*max(abs(p2rt_after_rise - p2rb_after_rise), abs(p2rt_after_fall - p2rb_after_fall))
print p2r_skew_ns
let worst_skew_ns = max(max(max(p1_skew_ns, p1d_skew_ns), max(p2_skew_ns, p2d_skew_ns)), p2r_skew_ns)
print worst_skew_ns
.endc
.end
