# Crossings

Written by make crossings from the output of signoff sim, one bench of each block at each
crossing of crossings/crossings.toml, on the extracted layouts where a block is drawn.

## ss_hv_hot, rccr_ac range=0

    rccr_ac ss_hv_hot range=0.0: gain_error_pct=-7.0819e-05, vctrl_v=0.91897, phase_error_deg=0.058569

## ss_hv_hot, rccr_ac range=1

    rccr_ac ss_hv_hot range=1.0: gain_error_pct=-9.198e-05, vctrl_v=0.92709, phase_error_deg=0.043547

## ss_hv_hot, leveldet vin=0.02

    leveldet ss_hv_hot vin=0.02: out_lo=0.96995, out_mid=0.96236, out_hi=0.95443, out_max=0.96291, out_min=0.9618, idd_mid=-8.0646e-06, d_mv=77.317, out_v=0.96236, ripple_mv=0.557, idd_ua=8.0646
    row detector_slope, met on the schematic: 77.31672 mV (at least 30) at ss_hv_hot vin=0.02

## ss_hv_hot, leveldet vin=0.1

    leveldet ss_hv_hot vin=0.1: out_lo=0.79238, out_mid=0.78131, out_hi=0.77101, out_max=0.78309, out_min=0.77935, idd_mid=-8.0636e-06, d_mv=106.48, out_v=0.78131, ripple_mv=1.8707, idd_ua=8.0636
    row detector_slope, met on the schematic: 106.4799 mV (at least 30) at ss_hv_hot vin=0.1

## ss_hv_hot, erramp_ac 

    erramp_ac ss_hv_hot: ugb=62919, phase_ugb=-93.142, pm_deg=86.858, dc_gain_db=88.091, ugb_khz=62.919
    row erramp_phase_margin, met on the schematic: 86.8577 deg (at least 55) at ss_hv_hot
    row erramp_dc_gain, met on the schematic: 88.0913 dB (at least 80) at ss_hv_hot

## ss_hv_hot, startup 

    startup ss_hv_hot: fin_vmfip=1.023e-06, early_vmfip=1.023e-06, fin_vmfin=1.023e-06, early_vmfin=1.023e-06, fin_vmfqp=1.023e-06, early_vmfqp=1.023e-06, fin_vmfqn=1.023e-06, early_vmfqn=1.023e-06, fin_vmerr=1.0272e-06, early_vmerr=1.0272e-06, fin_vmdet=2.046e-06, early_vmdet=2.046e-06, start_us=0.19561
    row bias_startup, met on the schematic: 0.19561 us (at most 10) at ss_hv_hot

## ss_hv_hot, irr range=1 fin=2.4e6 vin=0.02

    irr ss_hv_hot fin=2400000.0 range=1.0 vin=0.02: irr_db=61.223, gain_error_pct=0.1508, phase_error_deg=-0.049426, idd_ua=47.193, vctrl_v=1.0304, vctrl_ripple_mv=0.0006396, input_factor=0.71347, amp_ratio_pp_db=0.011167
    row irr_range_a, met on the schematic: 61.2231 dB (at least 35) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 61.2231 dB (at least 35) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 61.2231 dB (at least 40) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 61.2231 dB (at least 40) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 47.1929 uA (at most 50) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 0.0111667 dB (at most 0.2) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 0.0111667 dB (at most 0.2) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02

## ss_hv_hot, irr range=0 fin=0.8e6 vin=0.1

    irr ss_hv_hot fin=800000.0 range=0.0 vin=0.1: irr_db=57.633, gain_error_pct=0.03667, phase_error_deg=-0.14902, idd_ua=47.197, vctrl_v=0.82116, vctrl_ripple_mv=0.085036, input_factor=0.6985, amp_ratio_pp_db=1.3088e-06
    row irr_range_a, met on the schematic: 57.6329 dB (at least 35) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 57.6329 dB (at least 35) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 57.6329 dB (at least 40) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 57.6329 dB (at least 40) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 47.1969 uA (at most 50) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.30876e-06 dB (at most 0.2) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.30876e-06 dB (at most 0.2) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1

## ff_lv_cold, rccr_ac range=0

    rccr_ac ff_lv_cold range=0.0: gain_error_pct=-2.3306e-05, vctrl_v=0.68725, phase_error_deg=0.042

## ff_lv_cold, rccr_ac range=1

    rccr_ac ff_lv_cold range=1.0: gain_error_pct=0.00025647, vctrl_v=0.69047, phase_error_deg=0.049506

## ff_lv_cold, leveldet vin=0.02

    leveldet ff_lv_cold vin=0.02: out_lo=0.53383, out_mid=0.52244, out_hi=0.51287, out_max=0.524, out_min=0.52075, idd_mid=-7.9957e-06, d_mv=104.45, out_v=0.52244, ripple_mv=1.6248, idd_ua=7.9957
    row detector_slope, met on the schematic: 104.4532 mV (at least 30) at ff_lv_cold vin=0.02

## ff_lv_cold, leveldet vin=0.1

    leveldet ff_lv_cold vin=0.1: out_lo=0.37772, out_mid=0.36484, out_hi=0.35346, out_max=0.36647, out_min=0.36272, idd_mid=-7.9959e-06, d_mv=120.89, out_v=0.36484, ripple_mv=1.874, idd_ua=7.9959
    row detector_slope, met on the schematic: 120.8856 mV (at least 30) at ff_lv_cold vin=0.1

## ff_lv_cold, erramp_ac 

    erramp_ac ff_lv_cold: ugb=80034, phase_ugb=-88.79, pm_deg=91.21, dc_gain_db=86.293, ugb_khz=80.034
    row erramp_phase_margin, met on the schematic: 91.21 deg (at least 55) at ff_lv_cold
    row erramp_dc_gain, met on the schematic: 86.2932 dB (at least 80) at ff_lv_cold

## ff_lv_cold, startup 

    startup ff_lv_cold: fin_vmfip=9.8981e-07, early_vmfip=9.8981e-07, fin_vmfin=9.8981e-07, early_vmfin=9.8981e-07, fin_vmfqp=9.8981e-07, early_vmfqp=9.8981e-07, fin_vmfqn=9.8981e-07, early_vmfqn=9.8981e-07, fin_vmerr=9.9459e-07, early_vmerr=9.9459e-07, fin_vmdet=1.969e-06, early_vmdet=1.969e-06, start_us=0.17814
    row bias_startup, met on the schematic: 0.178143 us (at most 10) at ff_lv_cold

## ff_lv_cold, irr range=1 fin=2.4e6 vin=0.02

    irr ff_lv_cold fin=2400000.0 range=1.0 vin=0.02: irr_db=64.749, gain_error_pct=-0.010221, phase_error_deg=-0.066073, idd_ua=45.226, vctrl_v=0.73045, vctrl_ripple_mv=0.0050372, input_factor=0.71365, amp_ratio_pp_db=8.982e-05
    row irr_range_a, met on the schematic: 64.7486 dB (at least 35) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 64.7486 dB (at least 35) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 64.7486 dB (at least 40) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 64.7486 dB (at least 40) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 45.2264 uA (at most 50) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 8.98196e-05 dB (at most 0.2) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 8.98196e-05 dB (at most 0.2) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02

## ff_lv_cold, irr range=0 fin=0.8e6 vin=0.1

    irr ff_lv_cold fin=800000.0 range=0.0 vin=0.1: irr_db=46.051, gain_error_pct=-0.0095307, phase_error_deg=-0.57096, idd_ua=45.231, vctrl_v=0.64857, vctrl_ripple_mv=0.1054, input_factor=0.69868, amp_ratio_pp_db=3.568e-09
    row irr_range_a, met on the schematic: 46.0506 dB (at least 35) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 46.0506 dB (at least 35) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 46.0506 dB (at least 40) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 46.0506 dB (at least 40) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 45.2308 uA (at most 50) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 3.568e-09 dB (at most 0.2) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 3.568e-09 dB (at most 0.2) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1

## ss_rc_low, rccr_ac range=0

    rccr_ac ss_rc_low range=0.0: gain_error_pct=5.1635e-06, vctrl_v=0.86069, phase_error_deg=0.038349

## ss_rc_low, rccr_ac range=1

    rccr_ac ss_rc_low range=1.0: gain_error_pct=-0.00011225, vctrl_v=0.86842, phase_error_deg=0.00027653

## ss_rc_low, leveldet vin=0.02

    leveldet ss_rc_low vin=0.02: out_lo=0.70816, out_mid=0.70459, out_hi=0.70075, out_max=0.70487, out_min=0.70431, idd_mid=-8.039e-06, d_mv=36.924, out_v=0.70459, ripple_mv=0.2783, idd_ua=8.039
    row detector_slope, met on the schematic: 36.92418 mV (at least 30) at ss_rc_low vin=0.02

## ss_rc_low, leveldet vin=0.1

    leveldet ss_rc_low vin=0.1: out_lo=0.57176, out_mid=0.56132, out_hi=0.55204, out_max=0.56284, out_min=0.55966, idd_mid=-8.0383e-06, d_mv=98.249, out_v=0.56132, ripple_mv=1.5928, idd_ua=8.0383
    row detector_slope, met on the schematic: 98.24853 mV (at least 30) at ss_rc_low vin=0.1

## ss_rc_low, erramp_ac 

    erramp_ac ss_rc_low: ugb=67811, phase_ugb=-98.093, pm_deg=81.906, dc_gain_db=87.156, ugb_khz=67.811
    row erramp_phase_margin, met on the schematic: 81.9065 deg (at least 55) at ss_rc_low
    row erramp_dc_gain, met on the schematic: 87.1561 dB (at least 80) at ss_rc_low

## ss_rc_low, startup 

    startup ss_rc_low: fin_vmfip=1.0033e-06, early_vmfip=1.0033e-06, fin_vmfin=1.0033e-06, early_vmfin=1.0033e-06, fin_vmfqp=1.0033e-06, early_vmfqp=1.0033e-06, fin_vmfqn=1.0033e-06, early_vmfqn=1.0033e-06, fin_vmerr=1.0082e-06, early_vmerr=1.0082e-06, fin_vmdet=1.9971e-06, early_vmdet=1.9971e-06, start_us=0.1935
    row bias_startup, met on the schematic: 0.193503 us (at most 10) at ss_rc_low

## ss_rc_low, irr range=1 fin=2.4e6 vin=0.02

    irr ss_rc_low fin=2400000.0 range=1.0 vin=0.02: the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row irr_range_a, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row irr_range_b, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row irr_centre_a_typical, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row irr_centre_b_typical, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row supply_current, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row amp_ratio_range_a, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log
    row amp_ratio_range_b, not measured: 1 of 1 runs gave no value: at ss_rc_low fin=2400000.0 range=1.0 vin=0.02, the post of bench irr exited with 1: irr_post: error vectors of the window halves differ by 0.310 % (IRR 42.357 dB, 44.329 dB), not settled; see build/crossings/ss_rc_low.irr.range-1_fin-2.4e6_vin-0.02/spec/irr/ss_rc_low_fin_2400000.0_range_1.0_vin_0.02/post.log

## ss_rc_low, irr range=0 fin=0.8e6 vin=0.1

    irr ss_rc_low fin=800000.0 range=0.0 vin=0.1: irr_db=57.033, gain_error_pct=0.0027885, phase_error_deg=-0.16124, idd_ua=46.055, vctrl_v=0.77589, vctrl_ripple_mv=0.096471, input_factor=0.7018, amp_ratio_pp_db=1.2113e-06
    row irr_range_a, met on the schematic: 57.0329 dB (at least 35) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 57.0329 dB (at least 35) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 57.0329 dB (at least 40) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 57.0329 dB (at least 40) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 46.0551 uA (at most 50) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.21127e-06 dB (at most 0.2) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.21127e-06 dB (at most 0.2) at ss_rc_low fin=800000.0 range=0.0 vin=0.1

## ff_rc_high, rccr_ac range=0

    rccr_ac ff_rc_high range=0.0: gain_error_pct=0.00018935, vctrl_v=0.71199, phase_error_deg=0.06361

## ff_rc_high, rccr_ac range=1

    rccr_ac ff_rc_high range=1.0: gain_error_pct=-0.00021905, vctrl_v=0.71529, phase_error_deg=0.089795

## ff_rc_high, leveldet vin=0.02

    leveldet ff_rc_high vin=0.02: out_lo=0.7678, out_mid=0.75764, out_hi=0.74903, out_max=0.75934, out_min=0.75578, idd_mid=-8.0305e-06, d_mv=93.546, out_v=0.75764, ripple_mv=1.7806, idd_ua=8.0305
    row detector_slope, met on the schematic: 93.54629 mV (at least 30) at ff_rc_high vin=0.02

## ff_rc_high, leveldet vin=0.1

    leveldet ff_rc_high vin=0.1: out_lo=0.59335, out_mid=0.57892, out_hi=0.56666, out_max=0.5809, out_min=0.57639, idd_mid=-8.0296e-06, d_mv=133.01, out_v=0.57892, ripple_mv=2.2558, idd_ua=8.0296
    row detector_slope, met on the schematic: 133.0144 mV (at least 30) at ff_rc_high vin=0.1

## ff_rc_high, erramp_ac 

    erramp_ac ff_rc_high: ugb=77966, phase_ugb=-83.887, pm_deg=96.113, dc_gain_db=86.947, ugb_khz=77.966
    row erramp_phase_margin, met on the schematic: 96.1128 deg (at least 55) at ff_rc_high
    row erramp_dc_gain, met on the schematic: 86.9467 dB (at least 80) at ff_rc_high

## ff_rc_high, startup 

    startup ff_rc_high: fin_vmfip=1.0165e-06, early_vmfip=1.0165e-06, fin_vmfin=1.0165e-06, early_vmfin=1.0165e-06, fin_vmfqp=1.0165e-06, early_vmfqp=1.0165e-06, fin_vmfqn=1.0165e-06, early_vmfqn=1.0165e-06, fin_vmerr=1.0205e-06, early_vmerr=1.0205e-06, fin_vmdet=2.0312e-06, early_vmdet=2.0312e-06, start_us=0.17669
    row bias_startup, met on the schematic: 0.176691 us (at most 10) at ff_rc_high

## ff_rc_high, irr range=1 fin=2.4e6 vin=0.02

    irr ff_rc_high fin=2400000.0 range=1.0 vin=0.02: irr_db=60.822, gain_error_pct=-0.014392, phase_error_deg=-0.10392, idd_ua=46.729, vctrl_v=0.76014, vctrl_ripple_mv=0.0050332, input_factor=0.70169, amp_ratio_pp_db=9.5179e-05
    row irr_range_a, met on the schematic: 60.8221 dB (at least 35) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 60.8221 dB (at least 35) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 60.8221 dB (at least 40) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 60.8221 dB (at least 40) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 46.7293 uA (at most 50) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 9.51793e-05 dB (at most 0.2) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 9.51793e-05 dB (at most 0.2) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02

## ff_rc_high, irr range=0 fin=0.8e6 vin=0.1

    irr ff_rc_high fin=800000.0 range=0.0 vin=0.1: irr_db=47.492, gain_error_pct=0.013713, phase_error_deg=-0.4836, idd_ua=46.732, vctrl_v=0.66864, vctrl_ripple_mv=0.094978, input_factor=0.69353, amp_ratio_pp_db=1.3816e-07
    row irr_range_a, met on the schematic: 47.4922 dB (at least 35) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 47.4922 dB (at least 35) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 47.4922 dB (at least 40) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 47.4922 dB (at least 40) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 46.7318 uA (at most 50) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.38157e-07 dB (at most 0.2) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.38157e-07 dB (at most 0.2) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
