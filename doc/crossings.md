# Crossings

Written by make crossings from the output of signoff sim, one bench of each block at each
crossing of crossings/crossings.toml, on the extracted layouts where a block is drawn.

## ss_hv_hot, rccr_ac range=0

    rccr_ac ss_hv_hot range=0.0: gain_error_pct=-7.0819e-05, vctrl_v=0.91897, phase_error_deg=0.058569

## ss_hv_hot, rccr_ac range=1

    rccr_ac ss_hv_hot range=1.0: gain_error_pct=-9.198e-05, vctrl_v=0.92709, phase_error_deg=0.043547

## ss_hv_hot, leveldet vin=0.02

    leveldet ss_hv_hot vin=0.02: out_lo=0.97073, out_mid=0.96348, out_hi=0.95587, out_max=0.964, out_min=0.96296, idd_mid=-8.0642e-06, d_mv=74.025, out_v=0.96348, ripple_mv=0.5198, idd_ua=8.0642

## ss_hv_hot, leveldet vin=0.1

    leveldet ss_hv_hot vin=0.1: out_lo=0.79274, out_mid=0.78154, out_hi=0.77114, out_max=0.78353, out_min=0.77949, idd_mid=-8.0632e-06, d_mv=107.68, out_v=0.78154, ripple_mv=2.0204, idd_ua=8.0632

## ss_hv_hot, erramp_ac 

    erramp_ac ss_hv_hot: ugb=62919, phase_ugb=-93.142, pm_deg=86.858, dc_gain_db=88.091, ugb_khz=62.919
    row erramp_phase_margin, met on the schematic: 86.8577 deg (at least 55) at ss_hv_hot
    row erramp_dc_gain, met on the schematic: 88.0913 dB (at least 80) at ss_hv_hot

## ss_hv_hot, startup 

    startup ss_hv_hot: fin_vmfip=1.023e-06, early_vmfip=1.023e-06, fin_vmfin=1.023e-06, early_vmfin=1.023e-06, fin_vmfqp=1.023e-06, early_vmfqp=1.023e-06, fin_vmfqn=1.023e-06, early_vmfqn=1.023e-06, fin_vmerr=1.0272e-06, early_vmerr=1.0272e-06, fin_vmdet=2.046e-06, early_vmdet=2.046e-06, start_us=0.19561
    row bias_startup, met on the schematic: 0.19561 us (at most 10) at ss_hv_hot

## ss_hv_hot, irr range=1 fin=2.4e6 vin=0.02

    irr ss_hv_hot fin=2400000.0 range=1.0 vin=0.02: irr_db=65.733, gain_error_pct=0.057707, phase_error_deg=-0.04914, idd_ua=47.192, vctrl_v=1.031, vctrl_ripple_mv=0.0024985, input_factor=0.71376, amp_ratio_pp_db=0.0040216
    row irr_range_a, met on the schematic: 65.7325 dB (at least 35) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 65.7325 dB (at least 35) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 65.7325 dB (at least 40) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 65.7325 dB (at least 40) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 47.1921 uA (at most 50) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 0.00402157 dB (at most 0.2) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 0.00402157 dB (at most 0.2) at ss_hv_hot fin=2400000.0 range=1.0 vin=0.02

## ss_hv_hot, irr range=0 fin=0.8e6 vin=0.1

    irr ss_hv_hot fin=800000.0 range=0.0 vin=0.1: irr_db=57.623, gain_error_pct=0.039485, phase_error_deg=-0.14896, idd_ua=47.196, vctrl_v=0.82115, vctrl_ripple_mv=0.08731, input_factor=0.6985, amp_ratio_pp_db=1.0586e-06
    row irr_range_a, met on the schematic: 57.6225 dB (at least 35) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 57.6225 dB (at least 35) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 57.6225 dB (at least 40) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 57.6225 dB (at least 40) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 47.1961 uA (at most 50) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.05857e-06 dB (at most 0.2) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.05857e-06 dB (at most 0.2) at ss_hv_hot fin=800000.0 range=0.0 vin=0.1

## ff_lv_cold, rccr_ac range=0

    rccr_ac ff_lv_cold range=0.0: gain_error_pct=-2.3306e-05, vctrl_v=0.68725, phase_error_deg=0.042

## ff_lv_cold, rccr_ac range=1

    rccr_ac ff_lv_cold range=1.0: gain_error_pct=0.00025647, vctrl_v=0.69047, phase_error_deg=0.049506

## ff_lv_cold, leveldet vin=0.02

    leveldet ff_lv_cold vin=0.02: out_lo=0.53735, out_mid=0.52538, out_hi=0.51526, out_max=0.52694, out_min=0.52374, idd_mid=-7.9952e-06, d_mv=110.05, out_v=0.52538, ripple_mv=1.6029, idd_ua=7.9952

## ff_lv_cold, leveldet vin=0.1

    leveldet ff_lv_cold vin=0.1: out_lo=0.37682, out_mid=0.36374, out_hi=0.35217, out_max=0.36558, out_min=0.36142, idd_mid=-7.9951e-06, d_mv=122.83, out_v=0.36374, ripple_mv=2.0814, idd_ua=7.9951

## ff_lv_cold, erramp_ac 

    erramp_ac ff_lv_cold: ugb=80034, phase_ugb=-88.79, pm_deg=91.21, dc_gain_db=86.293, ugb_khz=80.034
    row erramp_phase_margin, met on the schematic: 91.21 deg (at least 55) at ff_lv_cold
    row erramp_dc_gain, met on the schematic: 86.2932 dB (at least 80) at ff_lv_cold

## ff_lv_cold, startup 

    startup ff_lv_cold: fin_vmfip=9.8981e-07, early_vmfip=9.8981e-07, fin_vmfin=9.8981e-07, early_vmfin=9.8981e-07, fin_vmfqp=9.8981e-07, early_vmfqp=9.8981e-07, fin_vmfqn=9.8981e-07, early_vmfqn=9.8981e-07, fin_vmerr=9.9459e-07, early_vmerr=9.9459e-07, fin_vmdet=1.969e-06, early_vmdet=1.969e-06, start_us=0.17814
    row bias_startup, met on the schematic: 0.178143 us (at most 10) at ff_lv_cold

## ff_lv_cold, irr range=1 fin=2.4e6 vin=0.02

    irr ff_lv_cold fin=2400000.0 range=1.0 vin=0.02: irr_db=64.778, gain_error_pct=-0.0048083, phase_error_deg=-0.066053, idd_ua=45.226, vctrl_v=0.73043, vctrl_ripple_mv=0.0052243, input_factor=0.71354, amp_ratio_pp_db=0.00010383
    row irr_range_a, met on the schematic: 64.7777 dB (at least 35) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 64.7777 dB (at least 35) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 64.7777 dB (at least 40) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 64.7777 dB (at least 40) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 45.2261 uA (at most 50) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 0.000103825 dB (at most 0.2) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 0.000103825 dB (at most 0.2) at ff_lv_cold fin=2400000.0 range=1.0 vin=0.02

## ff_lv_cold, irr range=0 fin=0.8e6 vin=0.1

    irr ff_lv_cold fin=800000.0 range=0.0 vin=0.1: irr_db=46.068, gain_error_pct=-0.0078972, phase_error_deg=-0.56984, idd_ua=45.23, vctrl_v=0.64857, vctrl_ripple_mv=0.1114, input_factor=0.69863, amp_ratio_pp_db=1.0916e-07
    row irr_range_a, met on the schematic: 46.0677 dB (at least 35) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 46.0677 dB (at least 35) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 46.0677 dB (at least 40) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 46.0677 dB (at least 40) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 45.2298 uA (at most 50) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.09156e-07 dB (at most 0.2) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.09156e-07 dB (at most 0.2) at ff_lv_cold fin=800000.0 range=0.0 vin=0.1

## ss_rc_low, rccr_ac range=0

    rccr_ac ss_rc_low range=0.0: gain_error_pct=5.1635e-06, vctrl_v=0.86069, phase_error_deg=0.038349

## ss_rc_low, rccr_ac range=1

    rccr_ac ss_rc_low range=1.0: gain_error_pct=-0.00011225, vctrl_v=0.86842, phase_error_deg=0.00027653

## ss_rc_low, leveldet vin=0.02

    leveldet ss_rc_low vin=0.02: out_lo=0.70792, out_mid=0.70452, out_hi=0.70085, out_max=0.70478, out_min=0.70426, idd_mid=-8.0382e-06, d_mv=35.247, out_v=0.70452, ripple_mv=0.26015, idd_ua=8.0382

## ss_rc_low, leveldet vin=0.1

    leveldet ss_rc_low vin=0.1: out_lo=0.5725, out_mid=0.56185, out_hi=0.5524, out_max=0.56344, out_min=0.56018, idd_mid=-8.0375e-06, d_mv=100.14, out_v=0.56185, ripple_mv=1.6322, idd_ua=8.0375

## ss_rc_low, erramp_ac 

    erramp_ac ss_rc_low: ugb=67811, phase_ugb=-98.093, pm_deg=81.906, dc_gain_db=87.156, ugb_khz=67.811
    row erramp_phase_margin, met on the schematic: 81.9065 deg (at least 55) at ss_rc_low
    row erramp_dc_gain, met on the schematic: 87.1562 dB (at least 80) at ss_rc_low

## ss_rc_low, startup 

    startup ss_rc_low: fin_vmfip=1.0033e-06, early_vmfip=1.0033e-06, fin_vmfin=1.0033e-06, early_vmfin=1.0033e-06, fin_vmfqp=1.0033e-06, early_vmfqp=1.0033e-06, fin_vmfqn=1.0033e-06, early_vmfqn=1.0033e-06, fin_vmerr=1.0082e-06, early_vmerr=1.0082e-06, fin_vmdet=1.9971e-06, early_vmdet=1.9971e-06, start_us=0.1935
    row bias_startup, met on the schematic: 0.193503 us (at most 10) at ss_rc_low

## ss_rc_low, irr range=1 fin=2.4e6 vin=0.02

    irr ss_rc_low fin=2400000.0 range=1.0 vin=0.02: irr_db=52.141, gain_error_pct=0.49419, phase_error_deg=-0.0063577, idd_ua=46.048, vctrl_v=0.95574, vctrl_ripple_mv=0.00073918, input_factor=0.72413, amp_ratio_pp_db=0.016593
    row irr_range_a, met on the schematic: 52.1405 dB (at least 35) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 52.1405 dB (at least 35) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 52.1405 dB (at least 40) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 52.1405 dB (at least 40) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 46.0476 uA (at most 50) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 0.0165931 dB (at most 0.2) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 0.0165931 dB (at most 0.2) at ss_rc_low fin=2400000.0 range=1.0 vin=0.02

## ss_rc_low, irr range=0 fin=0.8e6 vin=0.1

    irr ss_rc_low fin=800000.0 range=0.0 vin=0.1: irr_db=57.013, gain_error_pct=0.0037616, phase_error_deg=-0.1616, idd_ua=46.053, vctrl_v=0.77589, vctrl_ripple_mv=0.094303, input_factor=0.7018, amp_ratio_pp_db=1.0486e-06
    row irr_range_a, met on the schematic: 57.0132 dB (at least 35) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 57.0132 dB (at least 35) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 57.0132 dB (at least 40) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 57.0132 dB (at least 40) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 46.0535 uA (at most 50) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.04864e-06 dB (at most 0.2) at ss_rc_low fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.04864e-06 dB (at most 0.2) at ss_rc_low fin=800000.0 range=0.0 vin=0.1

## ff_rc_high, rccr_ac range=0

    rccr_ac ff_rc_high range=0.0: gain_error_pct=0.00018935, vctrl_v=0.71199, phase_error_deg=0.06361

## ff_rc_high, rccr_ac range=1

    rccr_ac ff_rc_high range=1.0: gain_error_pct=-0.00021905, vctrl_v=0.71529, phase_error_deg=0.089795

## ff_rc_high, leveldet vin=0.02

    leveldet ff_rc_high vin=0.02: out_lo=0.77044, out_mid=0.75961, out_hi=0.75048, out_max=0.76141, out_min=0.75773, idd_mid=-8.0304e-06, d_mv=99.449, out_v=0.75961, ripple_mv=1.8372, idd_ua=8.0304

## ff_rc_high, leveldet vin=0.1

    leveldet ff_rc_high vin=0.1: out_lo=0.59205, out_mid=0.57732, out_hi=0.56476, out_max=0.57959, out_min=0.57446, idd_mid=-8.0293e-06, d_mv=135.96, out_v=0.57732, ripple_mv=2.5697, idd_ua=8.0293

## ff_rc_high, erramp_ac 

    erramp_ac ff_rc_high: ugb=77966, phase_ugb=-83.887, pm_deg=96.113, dc_gain_db=86.947, ugb_khz=77.966
    row erramp_phase_margin, met on the schematic: 96.1128 deg (at least 55) at ff_rc_high
    row erramp_dc_gain, met on the schematic: 86.9467 dB (at least 80) at ff_rc_high

## ff_rc_high, startup 

    startup ff_rc_high: fin_vmfip=1.0165e-06, early_vmfip=1.0165e-06, fin_vmfin=1.0165e-06, early_vmfin=1.0165e-06, fin_vmfqp=1.0165e-06, early_vmfqp=1.0165e-06, fin_vmfqn=1.0165e-06, early_vmfqn=1.0165e-06, fin_vmerr=1.0205e-06, early_vmerr=1.0205e-06, fin_vmdet=2.0312e-06, early_vmdet=2.0312e-06, start_us=0.17669
    row bias_startup, met on the schematic: 0.176691 us (at most 10) at ff_rc_high

## ff_rc_high, irr range=1 fin=2.4e6 vin=0.02

    irr ff_rc_high fin=2400000.0 range=1.0 vin=0.02: irr_db=60.839, gain_error_pct=-0.0076954, phase_error_deg=-0.10395, idd_ua=46.729, vctrl_v=0.76013, vctrl_ripple_mv=0.005428, input_factor=0.70162, amp_ratio_pp_db=0.0001073
    row irr_range_a, met on the schematic: 60.839 dB (at least 35) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row irr_range_b, met on the schematic: 60.839 dB (at least 35) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_a_typical, met on the schematic: 60.839 dB (at least 40) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row irr_centre_b_typical, met on the schematic: 60.839 dB (at least 40) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row supply_current, met on the schematic: 46.7293 uA (at most 50) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_a, met on the schematic: 0.000107299 dB (at most 0.2) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02
    row amp_ratio_range_b, met on the schematic: 0.000107299 dB (at most 0.2) at ff_rc_high fin=2400000.0 range=1.0 vin=0.02

## ff_rc_high, irr range=0 fin=0.8e6 vin=0.1

    irr ff_rc_high fin=800000.0 range=0.0 vin=0.1: irr_db=47.49, gain_error_pct=0.049263, phase_error_deg=-0.48296, idd_ua=46.731, vctrl_v=0.66858, vctrl_ripple_mv=0.1023, input_factor=0.69357, amp_ratio_pp_db=1.7945e-07
    row irr_range_a, met on the schematic: 47.49 dB (at least 35) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row irr_range_b, met on the schematic: 47.49 dB (at least 35) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row irr_centre_a_typical, met on the schematic: 47.49 dB (at least 40) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row irr_centre_b_typical, met on the schematic: 47.49 dB (at least 40) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row supply_current, met on the schematic: 46.7313 uA (at most 50) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_a, met on the schematic: 1.79454e-07 dB (at most 0.2) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
    row amp_ratio_range_b, met on the schematic: 1.79454e-07 dB (at most 0.2) at ff_rc_high fin=800000.0 range=0.0 vin=0.1
