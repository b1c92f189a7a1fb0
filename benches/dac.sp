* begam_decoder and begam_dac: plate settling, select overlap and supply current
.include benches/phases.spice

* supplies and common mode
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
Vcm  vcms 0 {vdd/2}
Rcm  vcms vcm 1k

* phases
Xphases p1 p1d p2 p2d p2r vddd 0 bench_phases
Xclocks p1 p1d p2 p2d p2r p1t p1b p1dt p1db p2t p2b p2dt p2db p2rt p2rb clkc vddd 0 begam_clocks

* comparator decisions, some of them late in p2
* Clocks 1 to 6 set DD, DN, DU, DN, DD, DU during p1. Clocks 7 to 10 and 12 keep the previous
* code into p2 and change it at 211.5 ns (DD, DU, DN, DD, DU), as a 40 ns decision does.
* Clock 11 holds the illegal a = b = 1.
Va as 0 pwl(0.000n {vddd} 470.625n {vddd} 471.625n 0 1251.875n 0 1252.875n {vddd} 1642.500n {vddd} 1643.500n 0 2423.750n 0 2424.750n {vddd} 2945.875n {vddd} 2946.875n 0 3336.500n 0 3337.500n {vddd} 3727.125n {vddd} 3728.125n 0 4376.875n 0 4377.875n {vddd} 4767.500n {vddd} 4768.500n 0 4899.000n 0 4900.000n {vddd})
Vb bs 0 pwl(0.000n 0 470.625n 0 471.625n {vddd} 861.250n {vddd} 862.250n 0 2033.125n 0 2034.125n {vddd} 2423.750n {vddd} 2424.750n 0 2945.875n 0 2946.875n {vddd} 3336.500n {vddd} 3337.500n 0 4117.750n 0 4118.750n {vddd} 4767.500n {vddd} 4768.500n 0)
Ra as ar 50
Rb bs br 50
Xba a ar vddd 0 sg13g2_buf_2
Xbb b br vddd 0 sg13g2_buf_2

* the decoder is gated by p2dt, as in the modulator
Xdecoder a b vddd vddd p2dt du dn dd dub dnb ddb code_du code_dd vddd 0 begam_decoder
Xdac botp botn du dn dd dub dnb ddb vcm vdd 0 begam_dac

* CS1 and wire on each plate
Xcsp botp 0 cap_cmim w=7.9u l=63.2u
Xcsn botn 0 cap_cmim w=7.9u l=63.2u
Xwp botp 0 cparasitic c=10f
Xwn botn 0 cparasitic c=10f

* loads of the other phase outputs
Cp1t p1t 0 40f
Cp1b p1b 0 40f
Cp2t p2t 0 40f
Cp2b p2b 0 40f

.tran 1n 5078.125n
.control
save v(vdd) v(vddd) v(p1d) v(vcm) v(botp) v(botn) v(du) v(dn) v(dd) v(dub) v(dnb) v(ddb) vdd#branch vcm#branch
run
let half = 0.5*v(vddd)[0]
let vdd_v = v(vdd)[0]
let vcm_v = 0.5*vdd_v

* overlap of two selects on one side, a device counts as on 0.3 V past its off rail
let on_von = 0.3
let on_vop = v(vddd)[0] - 0.3
let n_on = (v(dn) gt on_von) or (v(dnb) lt on_vop)
let pu_on = v(dub) lt on_vop
let pd_on = v(dd) gt on_von
let nu_on = v(du) gt on_von
let nd_on = v(ddb) lt on_vop
let p_overlap = (pu_on and n_on) or (pu_on and pd_on) or (n_on and pd_on)
let n_overlap = (nu_on and n_on) or (nu_on and nd_on) or (n_on and nd_on)
meas tran p_overlap_s integ p_overlap from=0 to=5078.125n
meas tran n_overlap_s integ n_overlap from=0 to=5078.125n
let overlap_botp_ns = 1e9*p_overlap_s
let overlap_botn_ns = 1e9*n_overlap_s
print overlap_botp_ns overlap_botn_ns
let any_on = pu_on or pd_on or nu_on or nd_on or n_on
let on_in_p1 = any_on and (v(p1d) gt half)
meas tran on_in_p1_s integ on_in_p1 from=0 to=5078.125n
let select_in_p1_ns = 1e9*on_in_p1_s
print select_in_p1_ns

* dead time and decoder delay after each late decision, from the source edge
let dead_min = 1
let late_max = 0
meas tran old_off_clock7 when v(dub)=$&on_vop rise=1 from=2945.875n
meas tran new_on_clock7 when v(dd)=$&on_von rise=1 from=2945.875n
let dead_min = min(dead_min, new_on_clock7 - old_off_clock7)
let late_max = max(late_max, new_on_clock7 - 2946.375e-9)
meas tran old_off_clock8 when v(ddb)=$&on_vop rise=1 from=3336.500n
meas tran new_on_clock8 when v(du)=$&on_von rise=1 from=3336.500n
let dead_min = min(dead_min, new_on_clock8 - old_off_clock8)
let late_max = max(late_max, new_on_clock8 - 3337.000e-9)
meas tran old_off_clock9 when v(dub)=$&on_vop rise=1 from=3727.125n
meas tran new_on_clock9 when v(dn)=$&on_von rise=1 from=3727.125n
let dead_min = min(dead_min, new_on_clock9 - old_off_clock9)
let late_max = max(late_max, new_on_clock9 - 3727.625e-9)
meas tran old_off_clock10 when v(dnb)=$&on_vop rise=1 from=4117.750n
meas tran new_on_clock10 when v(dd)=$&on_von rise=1 from=4117.750n
let dead_min = min(dead_min, new_on_clock10 - old_off_clock10)
let late_max = max(late_max, new_on_clock10 - 4118.250e-9)
meas tran old_off_clock12 when v(dnb)=$&on_vop rise=1 from=4899.000n
meas tran new_on_clock12 when v(du)=$&on_von rise=1 from=4899.000n
let dead_min = min(dead_min, new_on_clock12 - old_off_clock12)
let late_max = max(late_max, new_on_clock12 - 4899.500e-9)
let dead_time_min_ns = 1e9*dead_min
let decision_to_select_max_ns = 1e9*late_max
print dead_time_min_ns decision_to_select_max_ns

* illegal a = b = 1 turns every select off
meas tran illegal_du max v(du) from=4471.875n to=4681.875n
meas tran illegal_dn max v(dn) from=4471.875n to=4681.875n
meas tran illegal_dd max v(dd) from=4471.875n to=4681.875n
let illegal_select_max_v = max(max(illegal_du, illegal_dn), illegal_dd)
print illegal_select_max_v

* plate error 150 ns after each select turns on, in % of its step
let err_botp = 0
let err_botn = 0
meas tran t_clock1 when v(dd)=$&half rise=1 from=560.625n
let t_start_clock1 = t_clock1 - 0.5n
let t_end_clock1 = t_clock1 + 150n
meas tran botp_start_clock1 find v(botp) at=$&t_start_clock1
meas tran botp_end_clock1 find v(botp) at=$&t_end_clock1
let err_botp = max(err_botp, 100*abs(botp_end_clock1 - 0)/abs(botp_start_clock1 - 0))
meas tran botn_start_clock1 find v(botn) at=$&t_start_clock1
meas tran botn_end_clock1 find v(botn) at=$&t_end_clock1
let err_botn = max(err_botn, 100*abs(botn_end_clock1 - vdd_v)/abs(botn_start_clock1 - vdd_v))
meas tran t_clock2 when v(dn)=$&half rise=1 from=951.250n
let t_start_clock2 = t_clock2 - 0.5n
let t_end_clock2 = t_clock2 + 150n
meas tran botp_start_clock2 find v(botp) at=$&t_start_clock2
meas tran botp_end_clock2 find v(botp) at=$&t_end_clock2
let err_botp = max(err_botp, 100*abs(botp_end_clock2 - vcm_v)/abs(botp_start_clock2 - vcm_v))
meas tran botn_start_clock2 find v(botn) at=$&t_start_clock2
meas tran botn_end_clock2 find v(botn) at=$&t_end_clock2
let err_botn = max(err_botn, 100*abs(botn_end_clock2 - vcm_v)/abs(botn_start_clock2 - vcm_v))
meas tran t_clock3 when v(du)=$&half rise=1 from=1341.875n
let t_start_clock3 = t_clock3 - 0.5n
let t_end_clock3 = t_clock3 + 150n
meas tran botp_start_clock3 find v(botp) at=$&t_start_clock3
meas tran botp_end_clock3 find v(botp) at=$&t_end_clock3
let err_botp = max(err_botp, 100*abs(botp_end_clock3 - vdd_v)/abs(botp_start_clock3 - vdd_v))
meas tran botn_start_clock3 find v(botn) at=$&t_start_clock3
meas tran botn_end_clock3 find v(botn) at=$&t_end_clock3
let err_botn = max(err_botn, 100*abs(botn_end_clock3 - 0)/abs(botn_start_clock3 - 0))
meas tran t_clock4 when v(dn)=$&half rise=1 from=1732.500n
let t_start_clock4 = t_clock4 - 0.5n
let t_end_clock4 = t_clock4 + 150n
meas tran botp_start_clock4 find v(botp) at=$&t_start_clock4
meas tran botp_end_clock4 find v(botp) at=$&t_end_clock4
let err_botp = max(err_botp, 100*abs(botp_end_clock4 - vcm_v)/abs(botp_start_clock4 - vcm_v))
meas tran botn_start_clock4 find v(botn) at=$&t_start_clock4
meas tran botn_end_clock4 find v(botn) at=$&t_end_clock4
let err_botn = max(err_botn, 100*abs(botn_end_clock4 - vcm_v)/abs(botn_start_clock4 - vcm_v))
meas tran t_clock5 when v(dd)=$&half rise=1 from=2123.125n
let t_start_clock5 = t_clock5 - 0.5n
let t_end_clock5 = t_clock5 + 150n
meas tran botp_start_clock5 find v(botp) at=$&t_start_clock5
meas tran botp_end_clock5 find v(botp) at=$&t_end_clock5
let err_botp = max(err_botp, 100*abs(botp_end_clock5 - 0)/abs(botp_start_clock5 - 0))
meas tran botn_start_clock5 find v(botn) at=$&t_start_clock5
meas tran botn_end_clock5 find v(botn) at=$&t_end_clock5
let err_botn = max(err_botn, 100*abs(botn_end_clock5 - vdd_v)/abs(botn_start_clock5 - vdd_v))
meas tran t_clock6 when v(du)=$&half rise=1 from=2513.750n
let t_start_clock6 = t_clock6 - 0.5n
let t_end_clock6 = t_clock6 + 150n
meas tran botp_start_clock6 find v(botp) at=$&t_start_clock6
meas tran botp_end_clock6 find v(botp) at=$&t_end_clock6
let err_botp = max(err_botp, 100*abs(botp_end_clock6 - vdd_v)/abs(botp_start_clock6 - vdd_v))
meas tran botn_start_clock6 find v(botn) at=$&t_start_clock6
meas tran botn_end_clock6 find v(botn) at=$&t_end_clock6
let err_botn = max(err_botn, 100*abs(botn_end_clock6 - 0)/abs(botn_start_clock6 - 0))
meas tran t_clock7 when v(dd)=$&half rise=1 from=2945.875n
let t_start_clock7 = t_clock7 - 0.5n
let t_end_clock7 = t_clock7 + 150n
meas tran botp_start_clock7 find v(botp) at=$&t_start_clock7
meas tran botp_end_clock7 find v(botp) at=$&t_end_clock7
let err_botp = max(err_botp, 100*abs(botp_end_clock7 - 0)/abs(botp_start_clock7 - 0))
meas tran botn_start_clock7 find v(botn) at=$&t_start_clock7
meas tran botn_end_clock7 find v(botn) at=$&t_end_clock7
let err_botn = max(err_botn, 100*abs(botn_end_clock7 - vdd_v)/abs(botn_start_clock7 - vdd_v))
meas tran t_clock8 when v(du)=$&half rise=1 from=3336.500n
let t_start_clock8 = t_clock8 - 0.5n
let t_end_clock8 = t_clock8 + 150n
meas tran botp_start_clock8 find v(botp) at=$&t_start_clock8
meas tran botp_end_clock8 find v(botp) at=$&t_end_clock8
let err_botp = max(err_botp, 100*abs(botp_end_clock8 - vdd_v)/abs(botp_start_clock8 - vdd_v))
meas tran botn_start_clock8 find v(botn) at=$&t_start_clock8
meas tran botn_end_clock8 find v(botn) at=$&t_end_clock8
let err_botn = max(err_botn, 100*abs(botn_end_clock8 - 0)/abs(botn_start_clock8 - 0))
meas tran t_clock9 when v(dn)=$&half rise=1 from=3727.125n
let t_start_clock9 = t_clock9 - 0.5n
let t_end_clock9 = t_clock9 + 150n
meas tran botp_start_clock9 find v(botp) at=$&t_start_clock9
meas tran botp_end_clock9 find v(botp) at=$&t_end_clock9
let err_botp = max(err_botp, 100*abs(botp_end_clock9 - vcm_v)/abs(botp_start_clock9 - vcm_v))
meas tran botn_start_clock9 find v(botn) at=$&t_start_clock9
meas tran botn_end_clock9 find v(botn) at=$&t_end_clock9
let err_botn = max(err_botn, 100*abs(botn_end_clock9 - vcm_v)/abs(botn_start_clock9 - vcm_v))
meas tran t_clock10 when v(dd)=$&half rise=1 from=4117.750n
let t_start_clock10 = t_clock10 - 0.5n
let t_end_clock10 = t_clock10 + 150n
meas tran botp_start_clock10 find v(botp) at=$&t_start_clock10
meas tran botp_end_clock10 find v(botp) at=$&t_end_clock10
let err_botp = max(err_botp, 100*abs(botp_end_clock10 - 0)/abs(botp_start_clock10 - 0))
meas tran botn_start_clock10 find v(botn) at=$&t_start_clock10
meas tran botn_end_clock10 find v(botn) at=$&t_end_clock10
let err_botn = max(err_botn, 100*abs(botn_end_clock10 - vdd_v)/abs(botn_start_clock10 - vdd_v))
meas tran t_clock12 when v(du)=$&half rise=1 from=4899.000n
let t_start_clock12 = t_clock12 - 0.5n
let t_end_clock12 = t_clock12 + 150n
meas tran botp_start_clock12 find v(botp) at=$&t_start_clock12
meas tran botp_end_clock12 find v(botp) at=$&t_end_clock12
let err_botp = max(err_botp, 100*abs(botp_end_clock12 - vdd_v)/abs(botp_start_clock12 - vdd_v))
meas tran botn_start_clock12 find v(botn) at=$&t_start_clock12
meas tran botn_end_clock12 find v(botn) at=$&t_end_clock12
let err_botn = max(err_botn, 100*abs(botn_end_clock12 - 0)/abs(botn_start_clock12 - 0))
let settling_error_botp_pct = err_botp
let settling_error_botn_pct = err_botn
print settling_error_botp_pct settling_error_botn_pct

* time to 0.05% on the mid-rail level, the slowest one
let settle_max = 0
let band_botp_clock2 = vcm_v + 0.0005*(botp_start_clock2 - vcm_v)
meas tran in_band_botp_clock2 when v(botp)=$&band_botp_clock2 cross=1 from=$&t_clock2
let settle_max = max(settle_max, in_band_botp_clock2 - t_clock2)
let band_botn_clock2 = vcm_v + 0.0005*(botn_start_clock2 - vcm_v)
meas tran in_band_botn_clock2 when v(botn)=$&band_botn_clock2 cross=1 from=$&t_clock2
let settle_max = max(settle_max, in_band_botn_clock2 - t_clock2)
let band_botp_clock4 = vcm_v + 0.0005*(botp_start_clock4 - vcm_v)
meas tran in_band_botp_clock4 when v(botp)=$&band_botp_clock4 cross=1 from=$&t_clock4
let settle_max = max(settle_max, in_band_botp_clock4 - t_clock4)
let band_botn_clock4 = vcm_v + 0.0005*(botn_start_clock4 - vcm_v)
meas tran in_band_botn_clock4 when v(botn)=$&band_botn_clock4 cross=1 from=$&t_clock4
let settle_max = max(settle_max, in_band_botn_clock4 - t_clock4)
let mid_level_settle_ns = 1e9*settle_max
print mid_level_settle_ns

* supply and common-mode current
meas tran idd_avg avg vdd#branch from=390.625n to=5078.125n
meas tran icm_avg avg vcm#branch from=390.625n to=5078.125n
let idd_ua = -1e6*idd_avg
let icm_ua = -1e6*icm_avg
print idd_ua icm_ua
.endc
.end
